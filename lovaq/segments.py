# ============================================================================
# segments.py : overlapping segments of the converter ramp
# ============================================================================

from dataclasses import dataclass

import numpy as np

INPUT_TOLERANCE = 1e-5


class SegmentError(RuntimeError):
    pass


@dataclass(frozen=True)
class Segment:
    """Conversions start to stop - 1 of the ramp, counted over the whole ramp.

    The segment is simulated from conversion start, and the conversions
    before keep are its overlap with the segment before, which are discarded.
    """
    index: int
    start: int
    keep: int
    stop: int

    @property
    def samples(self):
        return self.stop - self.start

    @property
    def overlap(self):
        return self.keep - self.start


def plan(samples, count, overlap):
    """count segments of nearly equal length that tile the ramp's conversions."""
    if count < 1 or overlap < 0 or samples < count * (overlap + 1):
        raise SegmentError(f"{samples} conversions do not split into {count} segments "
                           f"with an overlap of {overlap}")
    bounds = [round(samples * index / count) for index in range(count + 1)]
    return [Segment(index=index, start=max(0, bounds[index] - overlap), keep=bounds[index],
                    stop=bounds[index + 1]) for index in range(count)]


# ----------------------------------------------------------------------------
# One segment's conversions
# ----------------------------------------------------------------------------

@dataclass
class Part:
    """What one segment's run gave, one entry for each conversion simulated.

    edges are on the whole ramp's time axis. energy is the supply energy
    between the sampling edge of conversion keep and that of conversion
    stop, or of the ramp's last conversion in the last segment, and duration
    that window's length.
    """
    segment: Segment
    codes: np.ndarray
    inputs: np.ndarray
    edges: np.ndarray
    at_edge: np.ndarray
    settled: np.ndarray
    energy: float
    duration: float


@dataclass
class Ramp:
    codes: np.ndarray
    inputs: np.ndarray
    edges: np.ndarray
    at_edge: np.ndarray
    settled: np.ndarray
    power: float
    overlap_differences: int


def _check_part(part):
    segment = part.segment
    for name in ("codes", "inputs", "edges"):
        values = np.asarray(getattr(part, name))
        if values.shape != (segment.samples,):
            raise SegmentError(f"segment {segment.index + 1} holds {name} of shape {values.shape} "
                               f"for {segment.samples} conversions")
    for name in ("at_edge", "settled"):
        rows = np.asarray(getattr(part, name)).shape[0]
        if rows != segment.samples:
            raise SegmentError(f"segment {segment.index + 1} holds {rows} rows of {name} "
                               f"for {segment.samples} conversions")
    if not part.duration > 0 or not np.isfinite(part.energy):
        raise SegmentError(f"segment {segment.index + 1}: power window of "
                           f"{part.duration:.4e} s with energy {part.energy:.4e} J")


def stitch(parts, segments):
    """The whole ramp from the kept conversions of every planned segment.

    Parts may come in any order. Every planned segment must be present once
    and complete. Inputs of an overlap must match those of the segment before
    it, since both runs sample the same ramp at the same conversions; codes
    that differ there are counted, and the earlier segment's are kept.
    """
    planned = sorted(segments, key=lambda segment: segment.keep)
    found = {}
    for part in parts:
        if part.segment in found:
            raise SegmentError(f"segment {part.segment.index + 1} given twice")
        if part.segment not in planned:
            raise SegmentError(f"segment {part.segment} is not in the plan")
        _check_part(part)
        found[part.segment] = part
    missing = [str(segment.index + 1) for segment in planned if segment not in found]
    if missing:
        raise SegmentError(f"segments {', '.join(missing)} gave no conversions")
    if planned[0].keep != 0 or any(left.stop != right.keep
                                   for left, right in zip(planned, planned[1:])):
        raise SegmentError("the planned segments do not tile the ramp")

    kept = {name: [] for name in ("codes", "inputs", "edges", "at_edge", "settled")}
    energy = duration = 0.0
    differences = 0
    previous = None
    for segment in planned:
        part = found[segment]
        if previous is not None and segment.start < previous.segment.start:
            raise SegmentError(f"the overlap of segment {segment.index + 1} reaches past the "
                               "segment before it")
        if previous is not None and segment.overlap:
            shared = slice(segment.start - previous.segment.start,
                           segment.keep - previous.segment.start)
            earlier = np.asarray(previous.inputs)[shared]
            later = np.asarray(part.inputs)[:segment.overlap]
            if np.max(np.abs(earlier - later)) > INPUT_TOLERANCE:
                raise SegmentError(f"segment {segment.index + 1} samples its overlap at inputs "
                                   f"up to {np.max(np.abs(earlier - later)) * 1e3:.3f} mV from "
                                   f"those of segment {previous.segment.index + 1}")
            differences += int(np.count_nonzero(
                np.asarray(previous.codes)[shared] != np.asarray(part.codes)[:segment.overlap]))
        for name in kept:
            kept[name].append(np.asarray(getattr(part, name))[segment.overlap:])
        energy += part.energy
        duration += part.duration
        previous = part

    ramp = Ramp(codes=np.concatenate(kept["codes"]), inputs=np.concatenate(kept["inputs"]),
                edges=np.concatenate(kept["edges"]), at_edge=np.vstack(kept["at_edge"]),
                settled=np.vstack(kept["settled"]), power=energy / duration,
                overlap_differences=differences)
    if np.any(np.diff(ramp.edges) <= 0):
        raise SegmentError("the stitched sampling edges do not rise")
    return ramp
