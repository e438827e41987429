# ============================================================================
# test_plots.py : datasheet plots from a small synthetic run
# ============================================================================

import struct
import sys
from pathlib import Path

import numpy as np
import pytest

from lovaq import codes

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

LSB = codes.LSB
PNGS = [plots.TRANSFER_PNG, plots.LINEARITY_PNG, plots.KICKBACK_PNG, plots.DECISION_PNG]
RUN_NAME = "synthetic run"
MODEL_ERROR = 0.05


# ----------------------------------------------------------------------------
# Synthetic run folder
# ----------------------------------------------------------------------------

def write_raw(path, vectors):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    lines = ["Title: * synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
              for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\n").encode() + b"Binary:\n" + table.tobytes())


def ramp_folder(folder, shift_lsb=0.0, with_model=True):
    folder.mkdir(parents=True)
    source = codes.VREFN - 0.15 * LSB + 0.1 * LSB * np.arange(163)
    code = codes.ideal_code(source - shift_lsb * LSB)
    rows = ["sample,edge_ns,source_v,code,ideal_code"]
    rows += [f"{n},{4.0 * n:.4f},{v:.6f},{c},{i}"
             for n, (v, c, i) in enumerate(zip(source, code, codes.ideal_code(source)))]
    (folder / "vin_tap_error.csv").write_text("\n".join(rows) + "\n")
    log = ["ramp: 163 conversions at corner tt", "missing_codes = 0"]
    for k, level in enumerate(codes.transition_levels(code, source), start=1):
        log.append(f"transition_{k}_v = {level:.5f}")
        if with_model:
            log.append(f"model_transition_{k}_error_lsb = {MODEL_ERROR:.3f}")
    (folder / "command.log").write_text("\n".join(log) + "\n")


def kickback_folder(folder, peak_mv, truncated=False):
    folder.mkdir(parents=True)
    time = np.arange(0, 14e-9, 10e-12)
    phase = np.mod(time - 1e-9, 4e-9)
    clk = np.where((time >= 1e-9) & (phase < 2e-9), 1.2, 0.0)
    kick = 1e-3 * peak_mv * np.exp(-phase / 0.3e-9) * (time >= 1e-9)
    path = folder / "kickback.raw"
    write_raw(path, {"time": time, "v(clk)": clk, "v(inp)": 0.605 + kick, "v(inn)": 0.595 + kick,
                     "v(srcp)": np.full(time.shape, 0.605), "v(srcn)": np.full(time.shape, 0.595),
                     "v(vdd)": np.full(time.shape, 1.2)})
    if truncated:
        path.write_bytes(path.read_bytes()[:-4000])
    (folder / "post.log").write_text(f"kickback_inp_mv = {peak_mv}\nkickback_mv = {peak_mv}\n")


def decision_folder(folder, slow_ns, fast_ns):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"t_decision_ns = {slow_ns}\nt_decision_min_ns = {fast_ns}\n")


@pytest.fixture
def run(tmp_path):
    root = tmp_path / "run"
    (root / "netlists").mkdir(parents=True)
    (root / "netlists" / "lovaq_comparator.spice").write_text("* lovaq_comparator, extracted by Magic\n")
    ramp_folder(root / "spec" / "adc_ramp" / "tt")
    ramp_folder(root / "spec" / "adc_ramp" / "ss_cold", shift_lsb=0.2)
    kickback_folder(root / "spec" / "kickback" / "tt_vcm_0.6", 40.0)
    kickback_folder(root / "spec" / "kickback" / "ss_cold_vcm_0.8625", 120.0)
    decision_folder(root / "spec" / "decision" / "tt_vcm_0.6", 0.9, 0.6)
    decision_folder(root / "spec" / "decision" / "ss_cold_vcm_0.3375", 1.4, 0.9)
    return root


def make(root, out, *extra):
    return plots.main([str(root), "--run-name", RUN_NAME, "--out", str(out), *extra])


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def test_every_png_is_written(run, tmp_path, capsys):
    out = tmp_path / "doc"
    assert make(run, out) == 0
    for name in PNGS:
        assert png_size(out / name) == (plots.WIDTH, plots.HEIGHT)
        assert (out / name).stat().st_size < 100_000
    assert "kickback plot: ss_cold at 0.8625 V, 120.000 mV" in capsys.readouterr().out


@pytest.mark.parametrize("first, second", [(40.0, 120.0), (120.0, 40.0)])
def test_worst_kick_in_both_orders(tmp_path, first, second):
    root = tmp_path / "run"
    kickback_folder(root / "spec" / "kickback" / "tt_vcm_0.3375", first)
    kickback_folder(root / "spec" / "kickback" / "tt_vcm_0.8625", second)
    kick = plots.worst_kick(root)
    assert kick.peak_mv == 120.0
    assert kick.vcm == (0.3375 if first > second else 0.8625)
    assert kick.time_ns[-1] - kick.time_ns[0] == pytest.approx(4.0, abs=0.02)


def test_overdrive_sweep_is_read(run, tmp_path):
    sweep = tmp_path / "overdrive"
    decision_folder(sweep / "spec" / "decision" / "tt_vcm_0.6_vdiff_0.0005", 0.95, 0.6)
    decision_folder(sweep / "spec" / "decision" / "tt_vcm_0.6_vdiff_0.01", 0.7, 0.6)
    points = plots.decisions(sweep, swept=True)
    assert [(point.vdiff, point.time_ns) for point in points] == [(0.0005, 0.95), (0.01, 0.7)]
    assert make(run, tmp_path / "doc", "--overdrive", str(sweep)) == 1
    assert make(run, tmp_path / "doc", "--overdrive", str(sweep), "--overdrive-name", "sweep") == 0


@pytest.mark.parametrize("order", [1, -1])
def test_thresholds_of_one_corner_share_a_dot(order):
    points = [plots.Decision(corner, vcm, 1e-3, 1.0)
              for corner in ("tt", "ss_cold", "ff_cold") for vcm in (0.3375, 0.6, 0.8625)]
    points += [plots.Decision("ss_cold", vcm, 1e-3, 1.2) for vcm in (0.375, 0.45, 0.525)]
    shapes = plots.threshold_markers(points[::order])
    assert [shapes[vcm] for vcm in (0.3375, 0.6, 0.8625)] == plots.THRESHOLD_MARKERS[:3]
    assert {shapes[vcm] for vcm in (0.375, 0.45, 0.525)} == {plots.OTHER_MARKER}


def test_decision_plot_with_every_threshold_at_one_corner(run, tmp_path):
    for k, vcm in enumerate(codes.THRESHOLDS, start=1):
        folder = run / "spec" / "decision" / f"ss_cold_vcm_{vcm:g}"
        if not folder.exists():
            decision_folder(folder, 1.0 + 0.01 * k, 0.7)
    assert make(run, tmp_path / "doc") == 0
    assert png_size(tmp_path / "doc" / plots.DECISION_PNG) == (plots.WIDTH, plots.HEIGHT)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_linearity_known_answer():
    levels = codes.THRESHOLDS.copy()
    levels[6] += 0.3 * LSB
    dnl, inl = plots.linearity(levels)
    assert dnl[5] == pytest.approx(0.3) and dnl[6] == pytest.approx(-0.3)
    assert np.count_nonzero(np.abs(dnl) > 1e-9) == 2
    assert inl[6] == pytest.approx(0.3) and np.count_nonzero(np.abs(inl) > 1e-9) == 1


def test_model_levels_from_the_transistor_levels(run):
    ramp = plots.ramps(run, with_model=True)[0]
    assert ramp.corner == "tt"
    assert np.allclose(ramp.model - ramp.levels, MODEL_ERROR * LSB)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_model_line_fails(run, tmp_path, capsys):
    log = run / "spec" / "adc_ramp" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("model_transition_7_error_lsb", "model_transition_x"))
    out = tmp_path / "doc"
    assert make(run, out) == 1
    assert "no model_transition_7_error_lsb line" in capsys.readouterr().err
    assert not out.exists()


def test_without_model_draws_the_transistors_alone(run, tmp_path):
    for log in (run / "spec" / "adc_ramp").glob("*/command.log"):
        log.write_text("".join(line for line in log.read_text().splitlines(True)
                               if not line.startswith("model_")))
    assert make(run, tmp_path / "doc") == 1
    assert make(run, tmp_path / "doc", "--without-model") == 0


def yield_folder(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_failed_yield_run_draws_no_bars(run, tmp_path, capsys):
    sigmas = "".join(f"sigma_{k}_mv = {1.0 + 0.1 * k}\n" for k in range(1, 16))
    yield_folder(run / "spec" / "yield" / "ss_cold_sample_1", sigmas)
    yield_folder(run / "spec" / "yield" / "ss_hot_sample_1",
                 "yield failed: unit 1 slice 1: every decision says the input is below the threshold\n")
    found, failed = plots.yield_sigmas(run)
    assert list(found) == ["ss_cold"] and failed == ["ss_hot_sample_1"]
    assert found["ss_cold"][0] == pytest.approx(1.1e-3 / LSB)
    assert make(run, tmp_path / "doc") == 0
    assert "no sigma bars from the failed yield runs ss_hot_sample_1" in capsys.readouterr().out


def test_yield_log_without_sigmas_fails(run, tmp_path, capsys):
    yield_folder(run / "spec" / "yield" / "ss_cold_sample_1", "yield: 20 rows of 15 slices\n")
    assert make(run, tmp_path / "doc") == 1
    assert "no sigma_1_mv line" in capsys.readouterr().err


def test_missing_transition_fails(run, tmp_path, capsys):
    log = run / "spec" / "adc_ramp" / "tt" / "command.log"
    log.write_text(log.read_text().replace("transition_15_v", "transition 15 never reached #"))
    assert make(run, tmp_path / "doc") == 1
    assert "no transition_15_v line" in capsys.readouterr().err


def test_garbled_table_fails(run, tmp_path, capsys):
    table = run / "spec" / "adc_ramp" / "tt" / "vin_tap_error.csv"
    lines = table.read_text().splitlines()
    lines[40] = "39,156.0,0.44,x,3"
    table.write_text("\n".join(lines) + "\n")
    assert make(run, tmp_path / "doc") == 1
    assert "garbled row" in capsys.readouterr().err


def test_garbled_figure_fails(run, tmp_path, capsys):
    (run / "spec" / "decision" / "tt_vcm_0.6" / "post.log").write_text("t_decision_ns = 0.9ns\n")
    assert make(run, tmp_path / "doc") == 1
    assert "garbled figure line" in capsys.readouterr().err


def test_truncated_raw_fails(run, tmp_path, capsys):
    folder = run / "spec" / "kickback" / "ss_cold_vcm_0.8625"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    kickback_folder(folder, 120.0, truncated=True)
    assert make(run, tmp_path / "doc") == 1
    assert "cut short" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["adc_ramp", "kickback", "decision"])
def test_missing_bench_fails(run, tmp_path, capsys, bench):
    parent = run / "spec" / bench
    for path in sorted(parent.rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    assert make(run, tmp_path / "doc") == 1
    assert f"no run folders of the {bench} bench" in capsys.readouterr().err


def test_run_without_comparator_netlist_fails(run, tmp_path, capsys):
    (run / "netlists" / "lovaq_comparator.spice").unlink()
    assert make(run, tmp_path / "doc") == 1
    assert "no comparator netlist" in capsys.readouterr().err


def test_run_without_spec_folder_fails(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    assert make(tmp_path / "empty", tmp_path / "doc") == 1
    assert "not the root of a sign-off run" in capsys.readouterr().err
