# ============================================================================
# decision.py : decision-time figures from the decision bench
# ============================================================================

from lovaq.comparator import decision_times, load, main, supply, vector, worst

SMALL_RAW = "decision.raw"
LARGE_RAW = "decision_fast.raw"


def delays(path):
    data = load(path)
    vdd = supply(data)
    differential = vector(data, "srcp") - vector(data, "srcn")
    return decision_times(data["time"], vector(data, "clk"), vector(data, "q"), differential, vdd)


def measure(folder):
    small = delays(folder / SMALL_RAW)
    large = delays(folder / LARGE_RAW)
    return {
        "t_decision_rise_ns": small["rise"] * 1e9,
        "t_decision_fall_ns": small["fall"] * 1e9,
        "t_decision_ns": worst(small.values()) * 1e9,
        "t_decision_min_ns": min(large.values()) * 1e9,
    }


if __name__ == "__main__":
    main(measure)
