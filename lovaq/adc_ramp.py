# ============================================================================
# adc_ramp.py : whole-converter ramp with the encoder in d_cosim
# ============================================================================

import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from lovaq import codes, segments, thresholds
from lovaq.bench import SOLVER, Clocking, mos_sections, parallel_runs, run_batch
from lovaq.encoder_power import EncoderPowerError, encoder_power_mw
from lovaq.model import ModelError, model_codes, write_params
from lovaq.raw import RawError, read

ROOT    = Path(__file__).resolve().parents[1]
TOP     = ROOT / "spice" / "lovaq_adc.spice"
ENCODER = ROOT / "build" / "rtl" / "lovaq_encoder.vvp"
RTL     = ROOT / "rtl" / "lovaq_encoder.sv"

# ----------------------------------------------------------------------------
# Bench plan
# ----------------------------------------------------------------------------
SLICES        = 15
LSB           = codes.LSB
RAMP_STEP     = 0.1 * LSB
RAMP_START    = codes.VREFN - 0.15 * LSB
SAMPLES       = 163
SOURCE_OHM    = 250
REFERENCE_OHM = 10
CLOCK_OHM     = 200
CLOCK_EDGE    = 100e-12
BRIDGE_DELAY  = 10e-12
WIRE_LOAD     = "5f"
RESET_EDGES   = 2
TIME_STEP     = 10e-12
MAX_STEP      = 50e-12
READ_GUARD    = 5e-12
SETTLED_LEAD  = 0.1
RUN_NAME      = "ramp_{index}"
TABLE_NAME    = "vin_tap_error.csv"
VVP_LINK      = "lovaq_encoder.vvp"
TAP_NODE      = "xadc.tap{k}"
TIMEOUT       = 3600
MODEL_PARAMS  = "model_params.txt"

# The encoder's power comes from its routed netlist at the typical Liberty
# corner (1.2 V), so it is added to the analog power at this corner alone.
POWER_CORNER  = "tt"

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# The ramp runs as overlapping segments and the model's thresholds as short
# sequences, all of them whole converters, in at most PROCESSES ngspice runs
# at once.
SEGMENTS        = 4
OVERLAP         = 3
THRESHOLD_DECKS = 3
PROCESSES       = 4

class RampError(RuntimeError):
    pass


@dataclass(frozen=True)
class Plan(Clocking):
    samples: int = SAMPLES
    offset: int = 0

    def part(self, segment):
        """The plan of a run that simulates one segment of the ramp."""
        return replace(self, samples=segment.samples, offset=segment.start)

    @property
    def shift(self):
        """Time of this run's start on the time axis of the whole ramp."""
        return self.offset * self.period

    @property
    def release(self):
        """rst_n rises midway between clk_in edges RESET_EDGES and RESET_EDGES + 1."""
        return self.first_edge + (RESET_EDGES - 0.5) * self.period

    @property
    def stop(self):
        """Past the edge that follows the last read, whatever the driver's delay."""
        return self.first_edge + (RESET_EDGES + self.samples + 0.75) * self.period

    def ramp(self, instant):
        """Source voltage, near RAMP_START + n RAMP_STEP at conversion n of the
        whole ramp, which is conversion n - offset of this run."""
        first_sample = self.first_edge + (RESET_EDGES - 1) * self.period
        return RAMP_START + RAMP_STEP * (self.offset + (instant - first_sample) / self.period)


@dataclass(frozen=True)
class Settings:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    plan: Plan


def settings_from_environment(environment=os.environ):
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
             "SIGNOFF_CORNER", "SIGNOFF_VREFP", "SIGNOFF_VREFN", "SIGNOFF_FSAMPLE"]
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise RampError(f"environment lacks {', '.join(missing)}")
    try:
        plan = Plan(vdd=float(environment["SIGNOFF_VDD"]),
                    fsample=float(environment["SIGNOFF_FSAMPLE"]),
                    vrefp=float(environment["SIGNOFF_VREFP"]),
                    vrefn=float(environment["SIGNOFF_VREFN"]))
    except ValueError as error:
        raise RampError(f"unreadable corner value: {error}") from None
    settings = Settings(folder=Path(environment["SIGNOFF_DIR"]),
                        header=Path(environment["SIGNOFF_HEADER"]),
                        netlist=Path(environment["SIGNOFF_NETLIST"]),
                        corner=environment["SIGNOFF_CORNER"], plan=plan)

    # The ideal codes assume the specified full scale at every corner
    full_scale = (codes.VREFN, codes.VREFN + codes.CODES * LSB)
    if abs(plan.vrefn - full_scale[0]) > 1e-9 or abs(plan.vrefp - full_scale[1]) > 1e-9:
        raise RampError(f"references {plan.vrefn} and {plan.vrefp} V differ from the "
                        f"full scale of {full_scale[0]:.3f} to {full_scale[1]:.3f} V")

    for path in (settings.header, settings.netlist, TOP):
        if not path.is_file():
            raise RampError(f"missing input file {path}")
    return settings


def standard_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RampError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / \
        "sg13g2_stdcell.spice"
    if not path.is_file():
        raise RampError(f"standard-cell netlist not found: {path}")
    return path


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(settings, cells, plan, raw_name):
    stop = plan.stop
    slices = range(1, SLICES + 1)
    outputs = " ".join(f"q{k}" for k in slices)
    descending = list(reversed(slices))
    digital_in = " ".join(f"dq{k}" for k in descending)
    saved = ["v(vramp)", "v(vin)", "v(vdd)", "i(vvdd)", "v(clk_logic)"]
    saved += [f"v(code{bit})" for bit in range(codes.BITS)]
    saved += [f"v({TAP_NODE.format(k=k)})" for k in slices]

    last = plan.offset + plan.samples - 1
    lines = [
        "Lovaq converter on a full-scale ramp, encoder in d_cosim",
        f"* Generated by lovaq.adc_ramp for one corner, conversions {plan.offset} to {last}.",
        f".include {settings.header}",
        f".include {settings.netlist}",
        f".include {TOP}",
        f".include {cells}",
        "",
        "* " + "-" * 76,
        "* Converter",
        "* " + "-" * 76,
        f"Xadc vin clk_in vrefp vrefn {outputs} clk_logic vdd 0 lovaq_adc",
        "",
        "* supply of its own, so that i(vvdd) is the converter's power alone",
        "Vvdd     vdd       0 {vdd}",
        "",
        "* ladder ends",
        "Vrefp    refp_src  0 {vrefp}",
        "Vrefn    refn_src  0 {vrefn}",
        f"Rrefp    refp_src  vrefp {REFERENCE_OHM}",
        f"Rrefn    refn_src  vrefn {REFERENCE_OHM}",
        "",
        "* clock",
        f"Vclk     clk_src   0 pulse(0 {{vdd}} {plan.first_edge:.6e} {CLOCK_EDGE:.3e} "
        f"{CLOCK_EDGE:.3e} {{0.5/fsample-{CLOCK_EDGE:.3e}}} {{1/fsample}})",
        f"Rclk     clk_src   clk_in {CLOCK_OHM}",
        "",
        "* ramp of 0.1 LSB a sample, from an ideal source through the largest",
        "* source resistance the converter supports",
        f"Vramp    vramp     0 pwl(0 {plan.ramp(0.0):.9f} {stop:.6e} {plan.ramp(stop):.9f})",
        f"Rsource  vramp     vin {SOURCE_OHM}",
        "",
        "* " + "-" * 76,
        "* Encoder inputs as the slices see them",
        "* " + "-" * 76,
        "* Three majority-gate inputs and a wire on every output. The gates run",
        "* from a supply of their own, since their power is in the encoder's figure.",
        "Vload    vdd_load  0 {vdd}",
    ]
    for k in slices:
        for gate in range(1, 4):
            lines.append(f"XL{k}_{gate} y{k}_{gate} q{k} vdd_load vdd_load 0 sg13g2_nand2_1")
        lines.append(f"XW{k} q{k} 0 cparasitic c={WIRE_LOAD}")

    lines += [
        "",
        "* " + "-" * 76,
        "* Encoder in d_cosim",
        "* " + "-" * 76,
        "* rst_n is held low through the first two clock edges",
        f"Vrst     rst_n     0 pwl(0 0 {plan.release:.6e} 0 "
        f"{plan.release + CLOCK_EDGE:.6e} {{vdd}})",
        f"Abridge_in [clk_logic rst_n {' '.join(f'q{k}' for k in descending)}]",
        f"+ [dclk drst_n {digital_in}] bridge_in",
        f".model bridge_in adc_bridge in_low={{{codes.LOW_SHARE}*vdd}} "
        f"in_high={{{codes.HIGH_SHARE}*vdd}}",
        f"+ rise_delay={BRIDGE_DELAY:.0e} fall_delay={BRIDGE_DELAY:.0e}",
        f"Aencoder [dclk drst_n {digital_in}] [dcode3 dcode2 dcode1 dcode0] null encoder",
        f".model encoder d_cosim simulation=\"ivlng\" sim_args=[\"{VVP_LINK}\"] "
        f"delay={BRIDGE_DELAY:.0e}",
        "Abridge_out [dcode3 dcode2 dcode1 dcode0] [code3 code2 code1 code0] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}",
        f"+ t_rise={BRIDGE_DELAY:.0e} t_fall={BRIDGE_DELAY:.0e}",
        "",
        SOLVER,
        ".control",
        "set num_threads=1",
        "* XSPICE drops trtol from 7 to 1 when A devices are present, which",
        "* multiplies the run time. The block benches run at 7, so the converter does too.",
        "set xtrtol=7",
        "save " + " ".join(saved),
        f"tran {TIME_STEP:.0e} {stop:.6e} 0 {MAX_STEP:.0e}",
        f"write {raw_name}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def link_encoder(folder):
    if not ENCODER.is_file():
        raise RampError(f"{ENCODER} is missing, build it with make rtl")
    if ENCODER.stat().st_mtime < RTL.stat().st_mtime:
        raise RampError(f"{ENCODER} is older than {RTL}, rebuild it with make rtl")

    # ngspice lowers the case of sim_args, so the image goes in under a
    # lower-case name and is named relative to the run folder.
    link = folder / VVP_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ENCODER)
    return link


def simulate(folder, settings, cells, plan, name):
    """Write and run one deck; the wall time in seconds and the raw file."""
    deck_name, raw_name, log_name = f"{name}.cir", f"{name}.raw", f"{name}.log"
    (folder / deck_name).write_text(deck(settings, cells, plan, raw_name))
    began = time.monotonic()
    raw = run_batch(folder, deck_name, raw_name, log_name, TIMEOUT, RampError)
    return time.monotonic() - began, raw


# ----------------------------------------------------------------------------
# Waveform reading
# ----------------------------------------------------------------------------

def load(path, plan):
    """The saved vectors, checked for presence and for the whole run."""
    data = read(path)
    if "i(vvdd)" not in data and "vvdd#branch" in data:
        data["i(vvdd)"] = data["vvdd#branch"]
    wanted = ["time", "v(vramp)", "v(vin)", "v(vdd)", "i(vvdd)", "v(clk_logic)"]
    wanted += [f"v(code{bit})" for bit in range(codes.BITS)]
    wanted += [f"v({TAP_NODE.format(k=k)})" for k in range(1, SLICES + 1)]
    missing = [name for name in wanted if name not in data]
    if missing:
        raise RampError(f"{path}: vectors missing: {', '.join(missing)}")
    instants = data["time"]
    if instants.size < 2 or np.any(np.diff(instants) < 0):
        raise RampError(f"{path}: time is not increasing")
    if instants[-1] < plan.stop * (1 - 1e-6):
        raise RampError(f"{path}: run ends at {instants[-1]:.4e} s, before {plan.stop:.4e} s")
    return data


def rising_crossings(instants, signal, level, arm):
    """Interpolated times where signal rises through level, after dipping below arm."""
    if arm >= level:
        raise ValueError("the arming level must lie below the crossing level")
    crossings = []
    armed = False
    for index in range(1, len(signal)):
        if signal[index - 1] < arm:
            armed = True
        if armed and signal[index - 1] < level <= signal[index]:
            before, after = signal[index - 1], signal[index]
            share = (level - before) / (after - before)
            crossings.append(instants[index - 1] + share * (instants[index] - instants[index - 1]))
            armed = False
    return np.array(crossings)


@dataclass
class Conversions:
    sample_edges: np.ndarray
    read_instants: np.ndarray
    inputs: np.ndarray
    codes: np.ndarray
    next_edge: float


def clock_edges(instants, clock, vdd, period):
    """Sampling edges (vdd/2) and the start of each edge (0.3 vdd), paired."""
    middle = rising_crossings(instants, clock, 0.5 * vdd, codes.LOW_SHARE * vdd * 0.5)
    start = rising_crossings(instants, clock, codes.LOW_SHARE * vdd, codes.LOW_SHARE * vdd * 0.5)
    if middle.size != start.size or middle.size < 3:
        raise RampError(f"clk_logic has {middle.size} edges at vdd/2 and {start.size} at 0.3 vdd")
    if np.any(middle < start) or np.any(middle - start > 0.25 * period):
        raise RampError("clk_logic edges at 0.3 vdd and vdd/2 do not pair up")
    spacing = np.diff(middle)
    if np.any(np.abs(spacing - period) > 0.02 * period):
        worst = spacing[np.argmax(np.abs(spacing - period))]
        raise RampError(f"clk_logic edge spacing {worst * 1e9:.3f} ns against {period * 1e9:.3f} ns")
    return middle, start


def conversions(instants, clock, bits, source, plan, samples=None):
    """Codes of the inputs sampled at each edge after reset.

    The register takes decision n at edge n + 1, so the code of the input
    sampled at edge n is read just before edge n + 2, ahead of the earliest
    moment that the clock bridge can switch.
    """
    samples = plan.samples if samples is None else samples
    middle, start = clock_edges(instants, clock, plan.vdd, plan.period)
    gap = np.min(np.abs(middle - plan.release))
    if gap < 0.1 * plan.period:
        raise RampError(f"reset release lies {gap * 1e12:.0f} ps from a clock edge")
    capture = int(np.searchsorted(middle, plan.release))
    if capture < RESET_EDGES:
        raise RampError(f"only {capture} clock edges before reset release")
    first = capture - 1
    if first + samples + 2 > middle.size:
        raise RampError(f"{middle.size} clock edges, {first + samples + 2} needed")
    edges = middle[first:first + samples]
    reads = start[first + 2:first + samples + 2] - READ_GUARD
    levels = [np.interp(reads, instants, bit) for bit in bits]
    return Conversions(sample_edges=edges, read_instants=reads,
                       inputs=np.interp(edges, instants, source),
                       codes=codes.decode_code(levels, plan.vdd),
                       next_edge=middle[first + samples])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def tap_error_table(instants_at, instants, vin, taps):
    """v(vin) minus v(tapk) at the given instants, in mV, one column a tap."""
    vin_at = np.interp(instants_at, instants, vin)
    return np.column_stack([(vin_at - np.interp(instants_at, instants, tap)) * 1e3
                            for tap in taps])


def tap_error_summary(table, inputs):
    """Worst differential error of any slice near its own transition, in mV.

    Slice k is held against the ideal difference between the source and
    threshold k at the samples within half an LSB of that threshold, so the
    figure holds tap offsets, source settling and kickback together.
    Returns the signed error of largest magnitude and its tap.
    """
    if table.shape != (inputs.size, codes.THRESHOLDS.size):
        raise RampError(f"tap table of shape {table.shape} for {inputs.size} samples")
    worst, worst_tap = 0.0, 0
    for column, threshold in enumerate(codes.THRESHOLDS):
        near = np.abs(inputs - threshold) <= 0.5 * LSB
        if not np.any(near):
            raise RampError(f"no sample within half an LSB of threshold {column + 1}")
        error = table[near, column] - (inputs[near] - threshold) * 1e3
        peak = error[np.argmax(np.abs(error))]
        if abs(peak) > abs(worst):
            worst, worst_tap = peak, column + 1
    return worst, worst_tap


def write_tap_table(path, ramp):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        taps = range(1, ramp.at_edge.shape[1] + 1)
        writer.writerow(["sample", "edge_ns", "source_v", "code", "ideal_code"]
                        + [f"edge_tap{k}_mv" for k in taps]
                        + [f"settled_tap{k}_mv" for k in taps])
        ideal = codes.ideal_code(ramp.inputs)
        for index, edge in enumerate(ramp.edges):
            writer.writerow([index, f"{edge * 1e9:.4f}", f"{ramp.inputs[index]:.6f}",
                             int(ramp.codes[index]), int(ideal[index])]
                            + [f"{value:.3f}" for value in ramp.at_edge[index]]
                            + [f"{value:.3f}" for value in ramp.settled[index]])


def mean_power(instants, voltage, current, start, stop):
    """Mean power delivered by a source between two instants, in W."""
    if not instants[0] <= start < stop <= instants[-1]:
        raise RampError(f"power window {start:.4e} to {stop:.4e} s lies outside the run")
    inside = (instants > start) & (instants < stop)
    window = np.concatenate(([start], instants[inside], [stop]))
    delivered = -np.interp(window, instants, voltage) * np.interp(window, instants, current)
    energy = np.sum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(window))
    power = energy / (stop - start)
    if not power > 0:
        raise RampError(f"supply power {power:.4e} W is not positive, check the current's sign")
    return power


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def read_part(raw, plan, segment):
    """Conversions, tap errors and supply energy of one segment's run."""
    data = load(raw, plan)
    instants = data["time"]
    bits = [data[f"v(code{bit})"] for bit in range(codes.BITS)]
    result = conversions(instants, data["v(clk_logic)"], bits, data["v(vramp)"], plan)

    # v(vin) minus v(tapk) at the sampling edge, mid-kick, and a tenth of a
    # period before it, where only the previous kick's residue is left
    taps = [data[f"v({TAP_NODE.format(k=k)})"] for k in range(1, SLICES + 1)]
    at_edge = tap_error_table(result.sample_edges, instants, data["v(vin)"], taps)
    settled = tap_error_table(result.sample_edges - SETTLED_LEAD * plan.period, instants,
                              data["v(vin)"], taps)

    # Power over whole clock periods, from the first kept conversion to the
    # next segment's first, or to the ramp's last conversion
    begin = result.sample_edges[segment.overlap]
    end = result.next_edge if segment.stop < SAMPLES else result.sample_edges[-1]
    power = mean_power(instants, data["v(vdd)"], data["i(vvdd)"], begin, end)
    raw.unlink()
    return segments.Part(segment=segment, codes=result.codes, inputs=result.inputs,
                         edges=result.sample_edges + plan.shift, at_edge=at_edge,
                         settled=settled, energy=power * (end - begin), duration=end - begin)


def run_segment(folder, settings, cells, segment):
    plan = settings.plan.part(segment)
    wall, raw = simulate(folder, settings, cells, plan, RUN_NAME.format(index=segment.index + 1))
    return wall, read_part(raw, plan, segment)


def run(settings):
    folder = settings.folder
    folder.mkdir(parents=True, exist_ok=True)

    # The encoder's flow comes first: it takes about a minute and can fail.
    encoder_mw = None
    if settings.corner == POWER_CORNER:
        encoder_mw = encoder_power_mw(folder / "encoder_power")

    # The model's levels come from the converter's own thresholds at this
    # corner, bisected beside the ramp. With mismatch on, they would be other
    # draws than the ramp's, so none is run.
    cells = standard_cells()
    link_encoder(folder)
    plan = segments.plan(SAMPLES, SEGMENTS, OVERLAP)
    with ThreadPoolExecutor(max_workers=parallel_runs(PROCESSES, RampError)) as pool:
        ramp_runs = [pool.submit(run_segment, folder, settings, cells, segment)
                     for segment in plan]
        model = None
        if not has_mismatch(settings.header):
            model = model_from_thresholds(pool, folder, settings, cells)
        walls, parts = zip(*[run.result() for run in ramp_runs])
        params, model_lines = model() if model else (None, [])
    ramp = segments.stitch(parts, plan)

    write_tap_table(folder / TABLE_NAME, ramp)
    edge_error, edge_tap = tap_error_summary(ramp.at_edge, ramp.inputs)
    settled_error, settled_tap = tap_error_summary(ramp.settled, ramp.inputs)
    analog_mw = ramp.power * 1e3

    missing = codes.missing_codes(ramp.codes)
    print(f"ramp: {SAMPLES} conversions at corner {settings.corner} in {SEGMENTS} segments "
          f"overlapping by {OVERLAP}, transients of {min(walls):.0f} to {max(walls):.0f} s "
          "wall time")
    print(f"overlap_code_differences = {ramp.overlap_differences}")
    if missing:
        print("codes never seen: " + " ".join(str(code) for code in missing))
    print(f"missing_codes = {len(missing)}")
    print(f"nonmonotonic_steps = {codes.nonmonotonic_steps(ramp.codes)}")
    print(f"sparkles = {codes.sparkles(ramp.codes, ramp.inputs)}")

    # Transition levels, each from the source voltage either side of it
    for code, level in enumerate(codes.transition_levels(ramp.codes, ramp.inputs), start=1):
        if level is None:
            print(f"transition {code}: never reached")
            continue
        print(f"transition_{code}_v = {level:.5f}")
        print(f"transition_{code}_error_lsb = {(level - codes.THRESHOLDS[code - 1]) / LSB:.3f}")

    print(f"power_analog_mw = {analog_mw:.4f}")
    if encoder_mw is None:
        print(f"power_mw is given at corner {POWER_CORNER} alone, where the routed encoder's "
              "power at the typical Liberty corner is added")
    else:
        print(f"power_encoder_mw = {encoder_mw:.4f}")
        print(f"power_mw = {analog_mw + encoder_mw:.4f}")
    print(f"vin_tap_error_max_mv = {abs(edge_error):.3f}")
    print(f"vin_tap_error_tap = {edge_tap}")
    print(f"vin_tap_error_settled_max_mv = {abs(settled_error):.3f}")
    print(f"vin_tap_error_settled_tap = {settled_tap}")
    print(f"table of v(vin) minus v(tapk) at each sampling edge: {folder / TABLE_NAME}")

    if params is None:
        print("level_error_lsb is not measured: the header carries mismatch models, and the "
              "model's levels come from converters without mismatch")
        return
    for line in model_lines:
        print(line)
    modelled = model_codes(folder / "model", params, ramp.inputs)
    compare_levels(codes.transition_levels(ramp.codes, ramp.inputs),
                   codes.transition_levels(modelled, ramp.inputs))


def has_mismatch(header):
    sections = mos_sections(header)
    if not sections:
        raise RampError(f"{header} loads no MOS corner section")
    return any(section.endswith("_mismatch") for section in sections)


def model_from_thresholds(pool, folder, settings, cells):
    """Start the threshold decks in pool. The returned call waits for them and
    gives the model's parameter file, mismatch off, and the lines to print."""
    plan = thresholds.Plan.like(settings.plan)
    sequences = [thresholds.Sequence(plan, first=first, count=count)
                 for first, count in thresholds.sequence_groups(THRESHOLD_DECKS)]
    began = time.monotonic()
    runs = [(sequence, pool.submit(thresholds.measure_sequence, folder, settings.header,
                                   settings.netlist, cells, sequence,
                                   f"converter_thresholds_{index + 1}"))
            for index, sequence in enumerate(sequences)]

    def finish():
        found = thresholds.join_sequences([(sequence, run.result()) for sequence, run in runs])
        taps, levels = found.taps[0], found.levels[0]
        lines = [f"model thresholds: 15 bisected in {THRESHOLD_DECKS} decks, "
                 f"{time.monotonic() - began:.0f} s wall time"]
        for k in range(SLICES):
            lines.append(f"model_tap_{k + 1}_v = {taps[k]:.5f}")
            lines.append(f"model_offset_{k + 1}_mv = {(levels[k] - taps[k]) * 1e3:.3f}")
        lines.append(f"model_delay_ns = {found.delay * 1e9:.4f}")
        params = folder / MODEL_PARAMS
        write_params(params, taps, levels - taps, np.zeros(SLICES), found.delay * 1e9)
        return params, lines

    return finish


def compare_levels(transistor, modelled):
    """Largest distance between the model's levels and the transistors', in LSB."""
    unreached = [str(code) for code, (left, right) in enumerate(zip(transistor, modelled), 1)
                 if left is None or right is None]
    if unreached:
        raise RampError("transitions " + " ".join(unreached) + " are not reached by both the "
                        "transistors and the model, so level_error_lsb has no figure")
    errors = [(right - left) / LSB for left, right in zip(transistor, modelled)]
    for code, error in enumerate(errors, start=1):
        print(f"model_transition_{code}_error_lsb = {error:.3f}")
    worst = int(np.argmax(np.abs(errors)))
    print(f"level_error_transition = {worst + 1}")
    print(f"level_error_lsb = {abs(errors[worst]):.4f}")


def main():
    try:
        run(settings_from_environment())
    except (RampError, RawError, codes.CodeError, EncoderPowerError, ModelError,
            thresholds.ThresholdError, segments.SegmentError, OSError) as error:
        print(f"adc_ramp failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
