# ======================================================================
# test_flop_vectors.py      flop logic vectors, expected levels, judging
# ======================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flop_vectors"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import flop_vectors as fv  # noqa: E402

VDD = 0.40


def steps(*rows):
    return fv.levels(list(rows))


# ------------------------------------------------------------ expected levels
def test_clock_a_one_then_a_zero():
    found = fv.expected(steps("RESET_B=0", "RESET_B=1", "D=1", "CLK=1", "CLK=0", "D=0", "CLK=1"))
    assert found == [0, 0, 0, 1, 1, 1, 0]


def test_nothing_known_before_the_first_clear_or_edge():
    found = fv.expected(steps("RESET_B=1", "D=1", "CLK=1"))
    assert found == [None, None, 1]


def test_clear_wins_over_a_rising_clock():
    found = fv.expected(steps("RESET_B=1", "D=1", "CLK=1 RESET_B=0"))
    assert found[-1] == 0


def test_falling_clock_keeps_the_state():
    found = fv.expected(steps("RESET_B=0", "RESET_B=1", "D=1", "CLK=1", "D=0", "CLK=0"))
    assert found[-2:] == [1, 1]


def test_clock_and_data_together_are_refused():
    with pytest.raises(fv.VectorError, match="moves CLK and D together"):
        fv.expected(steps("RESET_B=1", "CLK=1 D=1"))


@pytest.mark.parametrize("row", ["CLK=2", "Q=1", "CLK", "", "RESET=0"])
def test_garbled_vectors_are_refused(row):
    with pytest.raises(fv.VectorError):
        fv.levels([row])


def test_the_configured_vectors_give_both_levels():
    table = fv.cell_table(fv.spice.CONFIG, "kisma__dfrlc_1")
    found = fv.expected(fv.levels(table["vectors"]))
    assert {0, 1} <= set(found)


def test_a_cell_with_no_table_is_refused():
    with pytest.raises(fv.VectorError, match="no \\[\\[cell\\]\\]"):
        fv.cell_table(fv.spice.CONFIG, "nokit__dff_1")


# ------------------------------------------------------------ waveforms
def test_each_change_ramps_from_the_start_of_its_vector():
    points = fv.waveforms(steps("D=1", "CLK=1", "CLK=0"), 1e-3, 1e-5, VDD)
    assert points["CLK"] == [(0.0, 0.0), (1e-3, 0.0), (1e-3 + 1e-5, VDD),
                             (2e-3, VDD), (2e-3 + 1e-5, 0.0)]
    assert points["D"] == [(0.0, 0.0), (0.0, 0.0), (1e-5, VDD)]
    assert points["RESET_B"] == [(0.0, 0.0)]


# ------------------------------------------------------------ judging
@pytest.mark.parametrize("volts, wrong", [(0.039, False), (0.041, True)])
def test_a_zero_just_inside_and_just_past_the_limit(volts, wrong):
    assert bool(fv.judge([volts], [0], VDD)) is wrong


@pytest.mark.parametrize("volts, wrong", [(0.361, False), (0.359, True)])
def test_a_one_just_inside_and_just_past_the_limit(volts, wrong):
    assert bool(fv.judge([volts], [1], VDD)) is wrong


def test_the_first_wrong_step_is_reported_in_either_order():
    assert fv.judge([0.40, 0.20], [1, 1], VDD)[0][0] == 1
    assert fv.judge([0.20, 0.40], [1, 1], VDD)[0][0] == 0


def test_steps_not_known_are_not_judged_but_some_must_be():
    assert fv.judge([0.2, 0.0], [None, 0], VDD) == []
    with pytest.raises(fv.VectorError, match="nothing was judged"):
        fv.judge([0.2], [None], VDD)


def test_a_level_that_changes_with_the_time_step_is_found():
    assert fv.converged([0.0, 0.4], [0.0, 0.4], VDD) == []
    assert fv.converged([0.0, 0.4], [0.0, 0.0], VDD) == [1]
    assert fv.converged([0.0, 0.0], [0.0, 0.4], VDD) == [1]


# ------------------------------------------------------------ the log
def test_measured_levels_are_read_from_the_log():
    log = (CASES / "good.txt").read_text()
    assert fv.samples(log, 3) == pytest.approx([1.6e-3, 0.39995, -2.1e-4])


def test_a_missing_measurement_fails():
    log = (CASES / "missing.txt").read_text()
    with pytest.raises(fv.VectorError, match="no Q for step"):
        fv.samples(log, 3)


def test_a_garbled_measurement_fails():
    log = (CASES / "garbled.txt").read_text()
    with pytest.raises(fv.VectorError, match="not a number"):
        fv.samples(log, 3)
