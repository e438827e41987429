# ============================================================================
# kickback.py : input disturbance figures from the kickback bench
# ============================================================================

from lovaq.comparator import differential_kick_peak, kickback_peak, load, main, settled_cycle, supply, vector, worst

RAW = "kickback.raw"


def measure(folder):
    data = load(folder / RAW)
    time = data["time"]
    start, stop = settled_cycle(time, vector(data, "clk"), supply(data))
    positive = kickback_peak(time, vector(data, "inp"), vector(data, "srcp"), start, stop)
    negative = kickback_peak(time, vector(data, "inn"), vector(data, "srcn"), start, stop)
    differential = differential_kick_peak(time, vector(data, "inp"), vector(data, "srcp"),
                                          vector(data, "inn"), vector(data, "srcn"), start, stop)
    return {
        "kickback_inp_mv": positive * 1e3,
        "kickback_inn_mv": negative * 1e3,
        "kickback_diff_mv": differential * 1e3,
        "kickback_mv": worst((positive, negative)) * 1e3,
    }


if __name__ == "__main__":
    main(measure)
