# ============================================================================
# codes.py : ideal codes, code errors and bridge logic levels
# ============================================================================

import numpy as np

BITS       = 4
CODES      = 1 << BITS
VREFN      = 0.3
LSB        = 0.0375
THRESHOLDS = VREFN + LSB * np.arange(1, CODES)
LOW_SHARE  = 0.3
HIGH_SHARE = 0.7


class CodeError(ValueError):
    pass


class UnknownLevelError(CodeError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _codes(codes):
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise CodeError(f"expected a non-empty list of codes, got shape {values.shape}")
    if not np.issubdtype(values.dtype, np.integer):
        raise CodeError(f"codes must be integers, got {values.dtype}")
    if values.min() < 0 or values.max() >= CODES:
        raise CodeError(f"codes outside 0 to {CODES - 1}: {values.min()} to {values.max()}")
    return values


def _voltages(voltages):
    values = np.asarray(voltages, dtype=float)
    if values.size == 0:
        raise CodeError("no voltages given")
    if not np.all(np.isfinite(values)):
        raise CodeError("voltages hold NaN or infinite values")
    return values


# ----------------------------------------------------------------------------
# Ideal transfer
# ----------------------------------------------------------------------------

def ideal_code(voltage):
    """Number of ideal thresholds strictly below each input voltage."""
    values = _voltages(voltage)
    return np.searchsorted(THRESHOLDS, values, side="left")


# ----------------------------------------------------------------------------
# Code errors
# ----------------------------------------------------------------------------

def missing_codes(codes):
    seen = set(_codes(codes).tolist())
    return [code for code in range(CODES) if code not in seen]


def nonmonotonic_steps(codes):
    values = _codes(codes)
    return int(np.count_nonzero(np.diff(values) < 0))


def sparkles(codes, inputs):
    values = _codes(codes)
    voltages = _voltages(inputs)
    if voltages.shape != values.shape:
        raise CodeError(f"{values.size} codes against {voltages.size} inputs")
    return int(np.count_nonzero(np.abs(values - ideal_code(voltages)) > 1))


def transition_levels(codes, inputs):
    """Input at which the output first reaches each code from 1 to 15.

    Each level is the midpoint between the last input below the transition
    and the first at or above it, so it lies within half a ramp step of the
    true level. A code never reached gives None.
    """
    values = _codes(codes)
    voltages = _voltages(inputs)
    if voltages.shape != values.shape:
        raise CodeError(f"{values.size} codes against {voltages.size} inputs")
    if np.any(np.diff(voltages) <= 0):
        raise CodeError("the inputs do not rise")
    levels = []
    for code in range(1, CODES):
        reached = np.flatnonzero(values >= code)
        if reached.size == 0 or reached[0] == 0:
            levels.append(None)
            continue
        first = reached[0]
        levels.append(float(voltages[first - 1] + voltages[first]) / 2)
    return levels


# ----------------------------------------------------------------------------
# Bridge logic levels
# ----------------------------------------------------------------------------

def logic_level(voltage, vdd):
    """1 above 0.7 vdd, 0 below 0.3 vdd; a level in between raises."""
    if not vdd > 0:
        raise CodeError(f"supply {vdd} V is not positive")
    values = _voltages(voltage)
    high = values > HIGH_SHARE * vdd
    low = values < LOW_SHARE * vdd
    unknown = ~(high | low)
    if np.any(unknown):
        where = np.flatnonzero(unknown.ravel())
        raise UnknownLevelError(
            f"{where.size} unknown logic levels, first {values.ravel()[where[0]]:.4f} V "
            f"at index {where[0]} against {LOW_SHARE * vdd:.3f} to {HIGH_SHARE * vdd:.3f} V")
    return high.astype(int)


def decode_code(bit_voltages, vdd):
    """Binary code from the bridge voltages of each bit, least significant first."""
    if len(bit_voltages) != BITS:
        raise CodeError(f"expected {BITS} bit vectors, got {len(bit_voltages)}")
    levels = [logic_level(voltage, vdd) for voltage in bit_voltages]
    shapes = {level.shape for level in levels}
    if len(shapes) != 1:
        raise CodeError(f"bit vectors differ in length: {sorted(shapes)}")
    return sum(level << bit for bit, level in enumerate(levels))
