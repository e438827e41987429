# ============================================================================
# offset.py : offset figure from the bisection record
# ============================================================================

from lovaq.comparator import load, main, offset_from_bisection, vector

RAW = "offset.raw"


def measure(folder):
    data = load(folder / RAW)
    offset = offset_from_bisection(vector(data, "bisect_vdiff"), vector(data, "bisect_q"),
                                   vector(data, "bisect_vdd"))
    return {"offset_mv": offset * 1e3}


if __name__ == "__main__":
    main(measure)
