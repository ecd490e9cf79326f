# ======================================================================
# test_char_step.py         a halved time step moves no figure by 0.5 %
# ======================================================================
# Each kind of measuring transient of the characteriser runs at one point
# twice, through tests/step_driver.tcl: at its own time step and with
# every maximum step halved (char::step_scale 0.5). No figure may move by
# MOVE or more. The point is the first slew and load of the grid, where
# the edges are shortest against the window: kisma__nor3_1 at
# ss_n40C_0v40 for the combinational deck, the flop at tt_025C_0v40.
# A constraint is the offset between two events, found by bisection to a
# resolution of 1 % of the flop's settle time, and it can be zero, so its
# move is taken as a share of the settle time. For this test the driver
# runs the bisection to a tenth of its own resolution (12 ns at tt), fine
# enough to show a move of MOVE of the settle time (60 ns).

import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DRIVER = ROOT / "tests" / "step_driver.tcl"
BUILD = ROOT / "build"
MOVE = 0.005
SCALES = ("1", "0.5")
TYPICAL = "tt_025C_0v40"
SLOW = "ss_n40C_0v40"
FLOP = "kisma__dfrlc_1"
KINDS = {
    "fo4": (TYPICAL, "kisma__inv_1"),
    "cell": (SLOW, "kisma__nor3_1"),
    "calibrate": (TYPICAL, FLOP),
    "clkq": (TYPICAL, FLOP),
    "resetq": (TYPICAL, FLOP),
    "setup": (TYPICAL, FLOP),
    "hold": (TYPICAL, FLOP),
    "recovery": (TYPICAL, FLOP),
    "removal": (TYPICAL, FLOP),
    "pulse": (TYPICAL, FLOP),
}
CONSTRAINTS = ("setup", "hold", "recovery", "removal", "pulse")
RUNS = {}


class StepError(Exception):
    pass


def parse(text):
    """name value lines of the driver up to END; anything else fails."""
    figures = {}
    lines = text.splitlines()
    if "END" not in lines:
        raise StepError("the driver's output has no END line; the run was cut short")
    for line in lines[:lines.index("END")]:
        match = re.fullmatch(r"(\S+) (\S+)", line)
        if not match:
            raise StepError(f"the driver printed '{line}', which is no name and value")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise StepError(f"the driver printed '{word}' for {name}, not a number") from None
        if name in figures:
            raise StepError(f"the driver printed {name} twice")
        figures[name] = value
    if not figures:
        raise StepError("the driver printed no figure")
    return figures


def moves(coarse, fine, scale=None):
    """Each figure's move between the two runs, as a share of the larger value.

    Given a scale, the move is a share of that scale instead. Both runs
    must give the same figures.
    """
    if set(coarse) != set(fine):
        raise StepError(f"the runs give different figures: {sorted(set(coarse) ^ set(fine))}")
    if scale is not None and scale <= 0:
        raise StepError(f"a scale of {scale:g} gives no share")
    found = {}
    for name, value in coarse.items():
        other = fine[name]
        size = max(abs(value), abs(other)) if scale is None else scale
        change = abs(value - other)
        found[name] = 0.0 if change == 0 else change / size
    return found


def worst(found):
    """Name and share of the largest move."""
    name = max(found, key=found.get)
    return name, found[name]


def run_driver(work, kind, scale):
    corner, cell = KINDS[kind]
    tclsh = shutil.which("tclsh")
    if not tclsh:
        raise StepError("tclsh is not on the PATH")
    folder = work / f"{kind}_{scale}"
    run = subprocess.run([tclsh, str(DRIVER), str(BUILD), str(folder), corner, scale, kind,
                          cell, "0", "0"], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise StepError(f"{kind} at step scale {scale} failed: {run.stderr.strip()}")
    return parse(run.stdout)


def results(tmp_path_factory):
    if not RUNS:
        for name in ("fo4.tcl", f"{FLOP}.calibrate.tcl"):
            if not (BUILD / "char" / TYPICAL / name).is_file():
                pytest.fail(f"build/char/{TYPICAL}/{name} is missing; make lib writes it",
                            pytrace=False)
        work = tmp_path_factory.mktemp("char_step")
        jobs = [(kind, scale) for kind in KINDS for scale in SCALES]
        with concurrent.futures.ThreadPoolExecutor(os.cpu_count() or 1) as pool:
            futures = {job: pool.submit(run_driver, work, *job) for job in jobs}
            for job, future in futures.items():
                error = future.exception()
                RUNS[job] = error if error else future.result()
    return RUNS


def figures(runs, kind, scale):
    found = runs[kind, scale]
    if isinstance(found, Exception):
        pytest.fail(str(found), pytrace=False)
    return dict(found)


@pytest.mark.parametrize("kind", list(KINDS))
def test_halved_step_moves_no_figure(tmp_path_factory, kind):
    runs = results(tmp_path_factory)
    coarse, fine = figures(runs, kind, "1"), figures(runs, kind, "0.5")
    scale = None
    if kind in CONSTRAINTS:
        scale = fine.pop("settle")
        if coarse.pop("settle") != scale:
            raise StepError(f"{kind}: the two runs read different settle times")
    found = moves(coarse, fine, scale)
    name, share = worst(found)
    base = "of the figure" if scale is None else f"of the {scale:.4g} s settle time"
    print(f"\n{kind}: {len(found)} figures, the largest move {share:.3%} {base} ({name}: "
          f"{coarse[name]:.6g} at the own step, {fine[name]:.6g} at half)")
    assert share < MOVE, (f"{kind}: halving the time step moves {name} from {coarse[name]:.6g} "
                          f"to {fine[name]:.6g}, {share:.2%}")


# ------------------------------------------------------------ the rule's own cases
def test_moves_takes_the_larger_value_as_the_base():
    assert moves({"a": 100.0}, {"a": 99.5}) == {"a": pytest.approx(0.005)}
    assert moves({"a": 99.5}, {"a": 100.0}) == {"a": pytest.approx(0.005)}


def test_a_move_just_past_the_share_fails_and_one_just_under_passes():
    assert moves({"a": 100.0}, {"a": 99.49})["a"] >= MOVE
    assert moves({"a": 100.0}, {"a": 99.51})["a"] < MOVE


def test_moves_against_a_scale():
    assert moves({"a": 0.0}, {"a": 1e-9}, scale=1e-6) == {"a": pytest.approx(1e-3)}
    assert moves({"a": -4e-8}, {"a": -5e-8}, scale=1e-6) == {"a": pytest.approx(1e-2)}


def test_moves_refuses_a_scale_that_is_not_positive():
    with pytest.raises(StepError, match="no share"):
        moves({"a": 1.0}, {"a": 1.0}, scale=0.0)


def test_zero_in_both_runs_is_no_move():
    assert moves({"a": 0.0}, {"a": 0.0}) == {"a": 0.0}


@pytest.mark.parametrize("coarse, fine", [({"a": 1.0, "b": 2.0}, {"a": 1.0, "b": 2.1}),
                                          ({"b": 2.0, "a": 1.0}, {"b": 2.1, "a": 1.0}),
                                          ({"a": 2.0, "b": 1.0}, {"a": 2.1, "b": 1.0})])
def test_worst_picks_the_largest_move_in_either_order(coarse, fine):
    name, share = worst(moves(coarse, fine))
    assert share == pytest.approx(0.1 / 2.1)
    assert fine[name] == 2.1


def test_moves_refuses_runs_with_other_figures():
    with pytest.raises(StepError, match="different figures"):
        moves({"a": 1.0}, {"b": 1.0})


def test_parse_reads_figures():
    assert parse("a/b 1.5\nc 2e-07\nEND\n") == {"a/b": 1.5, "c": 2e-07}


@pytest.mark.parametrize("text, message", [
    ("a 1.5\n", "cut short"),
    ("a 1.5O\nEND\n", "not a number"),
    ("a 1.5\na 1.5\nEND\n", "twice"),
    ("a 1.5 2\nEND\n", "no name and value"),
    ("END\n", "no figure"),
])
def test_parse_refuses_garbled_output(text, message):
    with pytest.raises(StepError, match=message):
        parse(text)


def test_driver_refuses_a_scale_that_is_not_positive(tmp_path):
    run = subprocess.run(["tclsh", str(DRIVER), str(BUILD), str(tmp_path), TYPICAL, "0", "fo4",
                          "kisma__inv_1", "0", "0"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and "not a positive number" in run.stderr
