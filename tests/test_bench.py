# ============================================================================
# test_bench.py : shared helpers of the command benches
# ============================================================================

import pytest

from lovaq.bench import parallel_runs, simulator_fault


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


# ----------------------------------------------------------------------------
# Simulator faults in a log
# ----------------------------------------------------------------------------

RECOVERED = """Warning: singular matrix:  check node xadc.xrow.ref13

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Initial Transient Solution
"""


def test_singular_matrix_solved_by_stepping_is_accepted():
    assert simulator_fault(RECOVERED) is None
    assert simulator_fault(RECOVERED.replace("dynamic gmin", "source").replace("Dynamic gmin", "Source")) is None


def test_singular_matrix_without_stepping_is_a_fault():
    text = "Warning: singular matrix:  check node xdut.fp\nInitial Transient Solution\n"
    assert simulator_fault(text) == "singular matrix"
    # two warnings, one stepping run
    assert simulator_fault(RECOVERED + "Warning: singular matrix:  check node x.y\n") == "singular matrix"


def test_other_faults_stand_beside_a_recovered_warning():
    assert simulator_fault(RECOVERED + "doAnalyses: TRAN:  Timestep too small\n") == "Timestep too small"
    assert simulator_fault("Error: no such vector\n") == "Error"
