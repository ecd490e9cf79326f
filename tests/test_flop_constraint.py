# ======================================================================
# test_flop_constraint.py   flop setup and hold check by transient
# ======================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flop_constraint"
SCRIPT = ROOT / "benches" / "flop_constraint.py"
LIB = ROOT / "build" / "lib" / "kisma__tt_025C_0v40.lib"
NETLIST = ROOT / "build" / "extracted" / "kisma__dfrlc_1.spice"
CORNER = "tt_025C_0v40"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import flop_constraint as fc  # noqa: E402

VDD = 0.40
GOOD = CASES / "good.lib"


def point(path=GOOD, kind="setup", edge="rise", i=1, j=1, cell=fc.CELL):
    return fc.read_point(path, cell, kind, edge, i, j)


# ------------------------------------------------------------ Liberty reading
def test_an_entry_and_its_slews_are_read():
    found = point()
    assert found.value == -300
    assert (found.clock_slew, found.data_slew, found.load) == (1000, 1000, 2)
    assert (found.band, found.pushout) == pytest.approx((0.1, 0.1))
    assert (found.voltage, found.temperature) == (0.4, 25)


def test_the_larger_of_the_two_clock_to_q_delays_sizes_the_windows():
    assert point(i=0).delay == 3500
    assert point(i=1).delay == 4500


def test_an_index_left_out_of_a_table_comes_from_its_template():
    found = point(edge="fall", i=0, j=1)
    assert (found.value, found.data_slew) == (1600, 1000)


@pytest.mark.parametrize("kind, edge, value", [("hold", "rise", 450), ("hold", "fall", 300)])
def test_hold_tables_are_read(kind, edge, value):
    assert point(kind=kind, edge=edge).value == value


def test_the_criterion_shares_are_read_from_the_header():
    found = point(CASES / "shares.lib")
    assert (found.band, found.pushout) == pytest.approx((0.05, 0.2))


def test_a_table_is_interpolated_between_and_beyond_its_entries():
    table = fc.Table([100, 1000], [2, 4], [[2000, 2400], [3000, 3400]])
    assert fc.lookup(table, 550, 2) == pytest.approx(2500)
    assert fc.lookup(table, 1000, 3) == pytest.approx(3200)
    assert fc.lookup(table, 1900, 2) == pytest.approx(4000)


@pytest.mark.parametrize("path, message", [
    (CASES / "nokit.lib", "is missing"),
    (CASES / "garbled.lib", "'-3O0', not a number"),
    (CASES / "no_table.lib", "no fall_constraint table"),
    (CASES / "no_criterion.lib", "does not state"),
    (CASES / "seconds.lib", "outside the 100 to 1000 ns"),
    (CASES / "truncated.lib", "ends inside"),
])
def test_a_missing_or_garbled_liberty_is_refused(path, message):
    edge = "fall" if path.name == "no_table.lib" else "rise"
    kind = "hold" if path.name == "no_table.lib" else "setup"
    with pytest.raises(fc.CheckError, match=re.escape(message)):
        point(path, kind=kind, edge=edge)


@pytest.mark.parametrize("i, j", [(2, 0), (0, 2), (-1, 0)])
def test_a_point_just_past_the_table_is_refused(i, j):
    with pytest.raises(fc.CheckError, match="outside the 2 x 2"):
        point(i=i, j=j)


def test_a_cell_that_is_not_there_is_refused():
    with pytest.raises(fc.CheckError, match="no cell nokit__dff_1"):
        point(cell="nokit__dff_1")


def test_the_criterion_sentence_may_break_across_lines():
    comment = ("/* ends\n * within 10 % of its rail and crosses VDD/2 no more than 10\n"
               " * % later than with the event far away */")
    assert fc.criterion([comment]) == pytest.approx((0.1, 0.1))
    with pytest.raises(fc.CheckError, match="not a number"):
        fc.criterion([comment.replace("10 %", "ten %", 1)])


# ------------------------------------------------------------ configuration
def test_a_corner_is_found_by_its_name():
    assert fc.corner(fc.spice.CONFIG, CORNER) == ("tt", 25, 0.4)


def test_a_corner_that_is_not_there_is_refused():
    with pytest.raises(fc.CheckError, match="no corner nokit"):
        fc.corner(fc.spice.CONFIG, "nokit")


# ------------------------------------------------------------ stimulus
def crossing(edges, level):
    """Time at which a source's last edge passes the given share of VDD."""
    start, length, new = edges[-1]
    return start + length * (level if new else 1 - level)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_each_run_moves_d_by_its_own_offset_from_the_clock(kind, edge):
    found = point(kind=kind, edge=edge)
    plan = fc.schedule(found, kind, edge)
    assert crossing(plan.clock, 0.5) == pytest.approx(plan.clock_time)
    sign = -1 if kind == "setup" else 1
    for name in fc.RUNS:
        moved = crossing(plan.data[name], 0.5) - plan.clock_time
        assert moved == pytest.approx(sign * plan.times[name])
        assert plan.data[name][-1][0] >= plan.settle
        fc.pwl(plan.old, plan.data[name], VDD)
    assert plan.clock[-1][0] >= plan.settle
    assert plan.times["outside"] < plan.times["inside"] < plan.times["far"]


@pytest.mark.parametrize("kind, edge, old, new", [
    ("setup", "rise", 0, 1), ("setup", "fall", 1, 0),
    ("hold", "rise", 1, 0), ("hold", "fall", 0, 1)])
def test_the_old_and_new_levels_of_q(kind, edge, old, new):
    plan = fc.schedule(point(kind=kind, edge=edge), kind, edge)
    assert (plan.old, plan.new) == (old, new)
    before = plan.data["far"][-2][2] if len(plan.data["far"]) > 1 else plan.old
    assert before == (new if kind == "hold" else old)


def test_inside_and_outside_are_a_tenth_of_a_negative_value_away():
    times = fc.offsets(point(), 1000)
    assert times == pytest.approx({"far": 700, "inside": -270, "outside": -330})


def test_a_slew_becomes_a_rail_to_rail_ramp_centred_on_its_threshold():
    found = point()
    assert fc.ramp(found, 600, True) == pytest.approx((1000, 500))
    assert fc.ramp(found, 600, False) == pytest.approx((1000, 500))


def test_the_deck_holds_one_flop_for_each_run():
    found = point()
    plan = fc.schedule(found, "setup", "rise")
    text = fc.deck(found, plan, NETLIST, fc.CELL, CORNER, ("tt", 25, 0.4), "klu", "title")
    for name in fc.RUNS:
        assert f"x{name} clk d_{name} reset_b 0 0 vpwr vpwr q_{name} {fc.CELL}\n" in text
        assert f"c{name} q_{name} 0 2f\n" in text
    assert f" 0 {plan.max_step * 1e-9:.6g}\n" in text
    assert "write flop.raw v(clk) v(q_far) v(q_inside) v(q_outside)\n" in text


def test_overlapping_edges_are_refused():
    with pytest.raises(fc.CheckError, match="overlap"):
        fc.pwl(0, [(100, 50, 1), (120, 50, 0)], VDD)


# ------------------------------------------------------------ judging
@pytest.mark.parametrize("delay, stores", [(1099.9, True), (1100.1, False)])
def test_pushout_just_under_and_just_over_the_limit(delay, stores):
    assert fc.judge(VDD, delay, 1, VDD, 0.1, 0.1, reference=1000)[0] is stores


@pytest.mark.parametrize("rail, end, stores", [
    (1, 0.361, True), (1, 0.359, False), (0, 0.039, True), (0, 0.041, False)])
def test_end_level_just_inside_and_just_outside_the_band(rail, end, stores):
    assert fc.judge(end, 1000, rail, VDD, 0.1, 0.1, reference=1000)[0] is stores


@pytest.mark.parametrize("delay, reference, stores", [
    (900, 1000, True), (1000, 900, False), (1000, 1200, True), (1200, 1000, False)])
def test_the_run_and_the_far_run_in_both_orders(delay, reference, stores):
    assert fc.judge(VDD, delay, 1, VDD, 0.1, 0.1, reference=reference)[0] is stores


@pytest.mark.parametrize("ns, text", [(999, "999 ns"), (1000, "1 us"), (3412, "3.41 us"),
                                      (1.04e6, "1.04 ms")])
def test_delays_are_given_in_the_nearest_unit(ns, text):
    assert fc.span(ns) == text


def test_a_run_without_a_crossing_does_not_store():
    assert fc.judge(VDD, None, 1, VDD, 0.1, 0.1, reference=1000) == (
        False, "Q does not cross VDD/2 after the CLK edge")


@pytest.mark.parametrize("volts, rail, good", [
    (0.0039, 0, True), (0.0041, 0, False), (0.3961, 1, True), (0.3959, 1, False)])
def test_settling_just_inside_and_just_outside_one_percent(volts, rail, good):
    assert fc.settled(volts, rail, VDD) is good


def test_the_last_crossing_is_taken_in_either_direction():
    times = np.array([0.0, 10, 20, 30, 40])
    assert fc.last_crossing(times, np.array([0, 0.4, 0, 0.4, 0.4]), 0.2, 5) == pytest.approx(25)
    assert fc.last_crossing(times, np.array([0.4, 0, 0.4, 0, 0]), 0.2, 5) == pytest.approx(25)
    assert fc.last_crossing(times, np.array([0, 0.4, 0.4, 0.4, 0.4]), 0.2, 6) is None
    assert fc.last_crossing(times, np.zeros(5), 0.2, 0) is None


def plan_for(kind="setup", edge="rise"):
    return fc.schedule(point(kind=kind, edge=edge), kind, edge)


def test_a_flop_that_stores_inside_and_not_outside_passes():
    results = {"far": (0.0, 0.4, 1000), "inside": (0.0, 0.4, 1050), "outside": (0.0, 0.4, 1200)}
    code, line = fc.verdict("setup rise at (1, 1)", -300, plan_for(), results, VDD, 0.1, 0.1)
    assert code == 0
    assert line.startswith("PASS setup rise at (1, 1): -300 ns in the Liberty; at -270 ns the "
                           "flop stores (CLK to Q 1.05 us, 1.05 x the far run), at -330 ns it "
                           "does not (CLK to Q 1.2 us, 1.20 x the far run")


@pytest.mark.parametrize("inside, outside, words", [
    ((0.0, 0.4, 1200), (0.0, 0.0, None), "the flop does not store"),
    ((0.0, 0.4, 1000), (0.0, 0.4, 1050), "it stores as well"),
])
def test_a_flop_that_misses_inside_or_stores_outside_fails(inside, outside, words):
    results = {"far": (0.0, 0.4, 1000), "inside": inside, "outside": outside}
    code, line = fc.verdict("setup rise at (1, 1)", -300, plan_for(), results, VDD, 0.1, 0.1)
    assert code == 1 and line.startswith("FAIL") and words in line


def test_a_reference_run_that_does_not_store_fails():
    results = {"far": (0.0, 0.2, 1000), "inside": (0.0, 0.4, 1000), "outside": (0.0, 0.0, None)}
    code, line = fc.verdict("setup rise at (1, 1)", -300, plan_for(), results, VDD, 0.1, 0.1)
    assert code == 1 and "the reference run does not store (Q ends at 0.200 V)" in line


def test_q_that_has_not_settled_before_the_pair_fails():
    results = {"far": (0.0, 0.4, 1000), "inside": (0.01, 0.4, 1000), "outside": (0.0, 0.0, None)}
    code, line = fc.verdict("setup rise at (1, 1)", -300, plan_for(), results, VDD, 0.1, 0.1)
    assert code == 1 and "inside run is at 0.0100 V" in line


# ------------------------------------------------------------ command errors
def arguments(work, lib=GOOD, netlist=NETLIST, corner=CORNER):
    return ["--lib", str(lib), "--netlist", str(netlist), "--corner", corner,
            "--kind", "setup", "--edge", "rise", "--point", "1", "1", "--work", str(work)]


@pytest.mark.parametrize("change, message", [
    ({"lib": CASES / "nokit.lib"}, "is missing"),
    ({"netlist": CASES / "nokit.spice"}, "is missing"),
    ({"netlist": CASES / "other.spice"}, "has no .subckt kisma__dfrlc_1"),
    ({"corner": "nokit"}, "no corner nokit"),
    ({"corner": "ss_n40C_0v40"}, "is for 0.4 V and 25 C"),
])
def test_the_command_stops_with_2_on_a_bad_input(change, message, capsys, tmp_path):
    assert fc.main(arguments(tmp_path, **change)) == 2
    assert message in capsys.readouterr().err


# ------------------------------------------------------------ ngspice runs
SETUP_POINT = (1, 1)
# Hold rise at (2, 1) is 2745 ns at tt, about 23 times the bisection
# resolution of 120 ns, so the 10 % steps to either side are wider than
# the uncertainty of the value itself. Near the resolution they are not,
# as for hold fall at (1, 0), 202 ns.
HOLD_POINT = (2, 1)


def resolution(path):
    cell = fc.only(fc.only(fc.read_liberty(path).children("library"), "library")
                   .children("cell", fc.CELL), fc.CELL)
    match = re.search(r"bisection to within (\S+) ns", fc.comment_text(cell.comments))
    assert match, f"{path} does not state the bisection resolution of {fc.CELL}"
    return float(match.group(1))


def plant(text, factor):
    """The Liberty with setup rise at SETUP_POINT multiplied by factor."""
    cell = text.index(f'cell ("{fc.CELL}")')
    setup = text.index("timing_type : setup_rising;", cell)
    table = text.index("rise_constraint", setup)
    start = text.index("values (", table)
    end = text.index(");", start)
    rows = re.findall(r'"([^"]*)"', text[start:end])
    i, j = SETUP_POINT
    values = [word.strip() for word in rows[i].split(",")]
    values[j] = f"{float(values[j]) * factor:g}"
    rows[i] = ", ".join(values)
    body = ", \\\n".join(f'"{row}"' for row in rows)
    return text[:start] + f"values ({body}" + text[end:]


def check(lib, kind, i, j, work):
    command = [sys.executable, str(SCRIPT), "--lib", str(lib), "--netlist", str(NETLIST),
               "--corner", CORNER, "--kind", kind, "--edge", "rise",
               "--point", str(i), str(j), "--work", str(work)]
    return subprocess.run(command, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    for built in (LIB, NETLIST):
        assert built.is_file(), f"{built} is missing; make lib builds it"
    folder = tmp_path_factory.mktemp("flop_constraint")
    text = LIB.read_text()
    cases = {"setup": (LIB, "setup", *SETUP_POINT), "hold": (LIB, "hold", *HOLD_POINT)}
    for name, factor in (("negated", -1), ("doubled", 2), ("halved", 0.5)):
        planted = folder / f"{name}.lib"
        planted.write_text(plant(text, factor))
        cases[name] = (planted, "setup", *SETUP_POINT)
    with ThreadPoolExecutor(len(cases)) as pool:
        futures = {name: pool.submit(check, *case, folder / name) for name, case in cases.items()}
        return {name: future.result() for name, future in futures.items()}


def test_the_planted_copies_change_only_the_setup_point(tmp_path):
    assert LIB.is_file(), f"{LIB} is missing; make lib builds it"
    planted = tmp_path / "doubled.lib"
    planted.write_text(plant(LIB.read_text(), 2))
    i, j = SETUP_POINT
    assert point(planted, i=i, j=j).value == pytest.approx(2 * point(LIB, i=i, j=j).value, rel=1e-5)
    assert point(planted, edge="fall", i=i, j=j).value == point(LIB, edge="fall", i=i, j=j).value


def test_the_hold_point_is_well_above_the_bisection_resolution():
    assert LIB.is_file(), f"{LIB} is missing; make lib builds it"
    value = point(LIB, kind="hold", i=HOLD_POINT[0], j=HOLD_POINT[1]).value
    assert abs(value) >= 10 * resolution(LIB)


def test_setup_rise_at_the_middle_of_the_table_passes(runs):
    run = runs["setup"]
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.startswith(f"PASS setup rise at {SETUP_POINT}")


def test_hold_rise_well_above_the_resolution_passes(runs):
    run = runs["hold"]
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.startswith("PASS hold rise")


@pytest.mark.parametrize("name", ["negated", "doubled", "halved"])
def test_a_planted_setup_value_fails(runs, name):
    run = runs[name]
    assert run.returncode == 1, run.stdout + run.stderr
    assert run.stdout.startswith("FAIL setup rise")
