# ============================================================================
# model.py : parameter file, ramp and yield runs of the model
# ============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from lovaq import codes

ROOT    = Path(__file__).resolve().parents[1]
MODEL   = ROOT / "model" / "lovaq_adc_model.sv"
ENCODER = ROOT / "rtl" / "lovaq_encoder.sv"
RAMP_TB  = ROOT / "benches" / "model_ramp_tb.sv"
YIELD_TB = ROOT / "benches" / "model_yield_tb.sv"

THRESHOLDS    = codes.CODES - 1
MAX_SAMPLES   = 100000
COMPILE_LIMIT = 120
RAMP_LIMIT    = 300
YIELD_LIMIT   = 1800

YIELD_FIGURES = ["instances", "good_instances", "failing_instances", "missing_instances",
                 "unknown_codes", "worst_dnl_lsb", "yield_pct"]

FIGURE_LINE   = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
CODE_LINE     = re.compile(r"^code (\d+) (\S+)$", re.MULTILINE)
INSTANCE_LINE = re.compile(r"^instance (\d+) seed (-?\d+) worst_dnl_lsb (\S+) missing (\d+)$",
                           re.MULTILINE)


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def _fifteen(name, values):
    array = np.asarray(values, dtype=float)
    if array.shape != (THRESHOLDS,):
        raise ModelError(f"{name}: expected {THRESHOLDS} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: NaN or infinite value")
    return array


def write_params(path, taps, offsets, sigmas, delay_ns):
    """Write the model's parameter file: volts for the levels, ns for the delay."""
    taps = _fifteen("taps", taps)
    offsets = _fifteen("offsets", offsets)
    sigmas = _fifteen("sigmas", sigmas)
    if np.any(sigmas < 0):
        raise ModelError("sigmas: negative value")
    if not (math.isfinite(delay_ns) and delay_ns >= 0):
        raise ModelError(f"delay_ns: {delay_ns} is not a delay")

    lines = ["# Lovaq model parameters, volts and ns", f"delay_ns  {delay_ns:.6f}", ""]
    for name, values in (("tap_v", taps), ("offset_v", offsets), ("sigma_v", sigmas)):
        lines += [f"{name:<9} {k:>2}  {value:.9f}" for k, value in enumerate(values, start=1)]
        lines.append("")
    path = Path(path)
    path.write_text("\n".join(lines))
    return path


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def run_tool(command, folder, log_name, limit):
    log = Path(folder) / log_name
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=limit)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{command[0]} timed out after {limit} s in {folder}") from None
    except OSError as error:
        raise ModelError(f"{command[0]} could not start: {error}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        last = "\n".join(text.strip().splitlines()[-5:])
        raise ModelError(f"{command[0]} exited with {result.returncode}, see {log}:\n{last}")
    if re.search(r"^(FATAL|ERROR|VVP ERROR)", text, re.MULTILINE):
        raise ModelError(f"{command[0]} reported an error, see {log}")
    return result.stdout


def compile_bench(folder, bench, image_name):
    """Compile the model, the encoder and one testbench into the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / image_name
    if image.exists():
        image.unlink()
    run_tool(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(ENCODER), str(bench)],
         folder, f"{image.stem}_compile.log", COMPILE_LIMIT)
    if not image.is_file():
        raise ModelError(f"iverilog wrote no {image}")
    return image


def _parameter_file(params_path):
    path = Path(params_path).resolve()
    if not path.is_file():
        raise ModelError(f"parameter file {path} not found")
    return path


def figures(log, names):
    """The named 'name = value' figures of a log, each printed exactly once."""
    found = {}
    for name, value in FIGURE_LINE.findall(log):
        if name in names:
            if name in found:
                raise ModelError(f"{name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ModelError(f"{name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"figures missing: {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------

def model_codes(folder, params_path, inputs, timeout=RAMP_LIMIT):
    """Code of each input with mismatch off, one sample a 4 ns clock."""
    folder = Path(folder)
    values = np.asarray(inputs, dtype=float)
    if values.ndim != 1 or not 1 <= values.size <= MAX_SAMPLES:
        raise ModelError(f"expected 1 to {MAX_SAMPLES} inputs, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError("inputs hold NaN or infinite values")
    params = _parameter_file(params_path)

    image = compile_bench(folder, RAMP_TB, "model_ramp.vvp")
    listing = folder / "model_ramp_inputs.txt"
    listing.write_text(f"{values.size}\n" + "".join(f"{value:.12e}\n" for value in values))
    log = run_tool(["vvp", "-n", str(image), f"+params={params}", f"+inputs={listing.resolve()}"],
               folder, "model_ramp.log", timeout)

    if figures(log, ["samples"])["samples"] != values.size:
        raise ModelError(f"the ramp reports a sample count other than {values.size}")
    found = CODE_LINE.findall(log)
    if len(found) != values.size:
        raise ModelError(f"{len(found)} codes read for {values.size} inputs")
    result = np.empty(values.size, dtype=int)
    for expected, (index, bits) in enumerate(found):
        if int(index) != expected:
            raise ModelError(f"code line {expected} is numbered {index}")
        if not re.fullmatch(r"[01]{4}", bits):
            raise ModelError(f"code of input {expected} is unknown ({bits})")
        result[expected] = int(bits, 2)
    return result


# ----------------------------------------------------------------------------
# Yield
# ----------------------------------------------------------------------------

def model_yield(folder, params_path, instances, seed, timeout=YIELD_LIMIT):
    """Share of model instances with every code and every DNL within 0.5 LSB.

    Returns the bench's figures (yield_pct, worst_dnl_lsb, missing_instances,
    failing_instances, good_instances, unknown_codes, instances) and the list
    of per-instance worst DNL under "instance_dnl_lsb".
    """
    folder = Path(folder)
    if int(instances) != instances or instances < 1:
        raise ModelError(f"instances must be a positive integer, got {instances}")
    if int(seed) != seed or not -2**31 <= seed < 2**31:
        raise ModelError(f"seed must be a 32-bit integer, got {seed}")
    params = _parameter_file(params_path)

    image = compile_bench(folder, YIELD_TB, "model_yield.vvp")
    log = run_tool(["vvp", "-n", str(image), f"+params={params}", f"+instances={int(instances)}",
                f"+seed={int(seed)}"], folder, "model_yield.log", timeout)

    result = figures(log, YIELD_FIGURES)
    for name in YIELD_FIGURES:
        if name not in ("worst_dnl_lsb", "yield_pct"):
            result[name] = int(result[name])

    # The summary must agree with the instance lines
    rows = INSTANCE_LINE.findall(log)
    if len(rows) != instances or result["instances"] != instances:
        raise ModelError(f"{len(rows)} instance lines and instances = {result['instances']} "
                         f"for {instances} instances")
    if result["unknown_codes"] != 0:
        raise ModelError(f"{result['unknown_codes']} unknown codes in the sweeps")
    worst = np.array([float(row[2]) for row in rows])
    missing = np.array([int(row[3]) for row in rows])
    failing = int(np.count_nonzero((missing > 0) | (worst > 0.5 + 1e-9)))
    if (failing != result["failing_instances"]
            or int(np.count_nonzero(missing)) != result["missing_instances"]
            or result["good_instances"] + failing != instances
            or abs(result["yield_pct"] - 100.0 * (instances - failing) / instances) > 0.01
            or abs(result["worst_dnl_lsb"] - worst.max()) > 0.001):
        raise ModelError("the yield summary disagrees with the instance lines")
    result["instance_dnl_lsb"] = worst.tolist()
    return result
