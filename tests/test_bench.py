# ============================================================================
# test_bench.py : shared helpers of the command benches
# ============================================================================

import pytest

from lovaq.bench import parallel_runs


class Failure(RuntimeError):
    pass


def test_bench_count_stands_without_the_variable():
    assert parallel_runs(4, Failure, {}) == 4
    assert parallel_runs(4, Failure, {"LOVAQ_NGSPICE_RUNS": " "}) == 4


@pytest.mark.parametrize("text, runs", [("3", 3), ("1", 1), ("9", 4)])
def test_variable_lowers_the_count_and_never_raises_it(text, runs):
    assert parallel_runs(4, Failure, {"LOVAQ_NGSPICE_RUNS": text}) == runs


@pytest.mark.parametrize("text", ["0", "-2", "two", "2.5"])
def test_garbled_count_fails(text):
    with pytest.raises(Failure, match="LOVAQ_NGSPICE_RUNS"):
        parallel_runs(4, Failure, {"LOVAQ_NGSPICE_RUNS": text})
