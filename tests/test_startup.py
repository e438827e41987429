# ============================================================================
# test_startup.py : known-answer tests of the start-up figures
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from lovaq import startup
from lovaq.comparator import ComparatorError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
RAMP = 1e-6
STEP = 0.1e-9
TAIL_N = 34e-6
TAIL_P = 30e-6


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def write_raw(path, vectors, sweep=False):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    axis = "v(v-sweep)" if sweep else "time"
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") else "voltage" for name in names]
    plot = "DC transfer characteristic" if sweep else "Transient Analysis"
    lines = ["Title: * known answer", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name if name != axis else name}\t{kind}"
              for index, (name, kind) in enumerate(zip(names, kinds))]
    path.write_bytes(("\n".join(lines) + "\n").encode() + b"Binary:\n" + table.tobytes())


def settling(time, start, final, delay, ripple=0.0):
    """Current that jumps to final at start and leaves the 5 % band delay later."""
    wave = np.zeros(time.shape)
    after = time >= start
    elapsed = time[after] - start
    # linear approach that crosses the 5 % band exactly at delay
    wave[after] = final * np.minimum(1.0, 0.5 + 0.45 * elapsed / delay) if delay > 0 else final
    wave += ripple * final * np.sin(2 * np.pi * time / 4e-9)
    return -wave


def transient(tmp_path, delay_n, delay_p, ramp=RAMP, final_n=TAIL_N, final_p=TAIL_P, stop=2.1e-6):
    time = np.arange(0, stop + STEP / 2, STEP)
    vdd = VDD * np.minimum(1.0, time / ramp) if ramp > 0 else np.full(time.shape, VDD)
    write_raw(tmp_path / startup.TRANSIENT_RAW, {
        "time": time, "v(vdd)": vdd, "v(clk)": np.zeros(time.shape),
        "i(vsn)": settling(time, ramp, final_n, delay_n, ripple=0.02),
        "i(vsp)": settling(time, ramp, final_p, delay_p, ripple=0.02)})


def sweep(tmp_path, end_n=TAIL_N, end_p=TAIL_P):
    vdd = np.linspace(0, VDD, 241)
    scale = np.clip((vdd - 0.5) / 0.4, 0, 1)
    write_raw(tmp_path / startup.SWEEP_RAW, {
        "v(v-sweep)": vdd, "v(vdd)": vdd, "i(vsn)": -end_n * scale, "i(vsp)": end_p * scale}, sweep=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_settling_time_from_the_end_of_the_ramp(tmp_path):
    transient(tmp_path, 200e-9, 80e-9)
    sweep(tmp_path)
    figures = startup.measure(tmp_path)
    assert figures["settle_n_ns"] == pytest.approx(200, abs=4.5)
    assert figures["settle_p_ns"] == pytest.approx(80, abs=4.5)
    assert figures["settle_ns"] == pytest.approx(200, abs=4.5)
    assert figures["tail_n_ua"] == pytest.approx(34, rel=0.01)
    assert figures["tail_p_ua"] == pytest.approx(30, rel=0.01)


def test_worst_tail_in_either_order(tmp_path):
    transient(tmp_path, 60e-9, 300e-9)
    sweep(tmp_path)
    assert startup.measure(tmp_path)["settle_ns"] == pytest.approx(300, abs=4.5)


def test_start_at_full_supply_counts_from_time_zero(tmp_path):
    transient(tmp_path, 52e-9, 48e-9, ramp=0, stop=1.1e-6)
    sweep(tmp_path)
    assert startup.measure(tmp_path)["settle_ns"] == pytest.approx(52, abs=4.5)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_bias_that_stays_off_gives_no_figure(tmp_path):
    transient(tmp_path, 100e-9, 100e-9, final_n=0.05e-6)
    sweep(tmp_path)
    with pytest.raises(ComparatorError, match="stays off"):
        startup.measure(tmp_path)


def test_current_still_moving_at_the_end_fails(tmp_path):
    transient(tmp_path, 1.09e-6, 100e-9)
    sweep(tmp_path)
    with pytest.raises(ComparatorError, match="not settled"):
        startup.measure(tmp_path)


def test_sweep_that_ends_off_fails(tmp_path):
    transient(tmp_path, 100e-9, 100e-9)
    sweep(tmp_path, end_p=0.0)
    with pytest.raises(ComparatorError, match="DC sweep"):
        startup.measure(tmp_path)


def test_truncated_and_missing_runs_fail(tmp_path):
    transient(tmp_path, 100e-9, 100e-9)
    raw = tmp_path / startup.TRANSIENT_RAW
    raw.write_bytes(raw.read_bytes()[:-1000])
    sweep(tmp_path)
    with pytest.raises(ComparatorError):
        startup.measure(tmp_path)
    raw.unlink()
    with pytest.raises(ComparatorError, match="no such raw file"):
        startup.measure(tmp_path)


# ----------------------------------------------------------------------------
# Bench against the netlist
# ----------------------------------------------------------------------------

def instance_sizes(text, name):
    line = re.search(rf"^{name}\s.*$", text, re.M | re.I).group(0)
    return {key: value for key, value in re.findall(r"(\w+)=(\S+)", line) if key in ("w", "l", "ng")}, line.split()


def test_replicas_match_the_tails():
    netlist = (ROOT / "spice" / "lovaq_comparator.spice").read_text()
    deck = (ROOT / "benches" / "startup.spice").read_text()
    for tail, replica in (("XMN3", "Xtailn"), ("XMP13", "Xtailp")):
        tail_sizes, tail_nodes = instance_sizes(netlist, tail)
        replica_sizes, replica_nodes = instance_sizes(deck, replica)
        assert tail_sizes == replica_sizes
        assert tail_nodes[5] == replica_nodes[5]
    # the sense copies the tails' own gate and drain nets
    assert re.search(r"^Edn\s+\S+\s+0\s+xdut\.tn\s", deck, re.M)
    assert re.search(r"^Edp\s+\S+\s+0\s+xdut\.tp\s", deck, re.M)
    assert instance_sizes(netlist, "XMN3")[1][1:3] == ["tn", "vbn"]
    assert instance_sizes(netlist, "XMP13")[1][1:3] == ["tp", "vbp"]
