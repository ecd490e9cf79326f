# ======================================================================
# test_schmitt_sizing.py    pytest suite for study/sizing/schmitt.py
# ======================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "schmitt_sizing"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import mec  # noqa: E402
import schmitt  # noqa: E402
import spice  # noqa: E402
from spice import StudyError  # noqa: E402

LABELS = ["tt", "ss", "ff", "sf", "fs"]
CORNERS = [(label, label, temp, 0.40) for label, temp in zip(LABELS, [25, -40, 125, 25, 25])]
LIMITS = schmitt.limits(CORNERS, 40.0, 0.15)
CELL = "kisma__stinv_1"

# The piecewise-linear case files hold 40 steps of 10 mV at 0.40 V. Each
# has a plain inverting ramp v(yplain), the same ramp moved right (v(yup),
# the branch of a rising input) and left (v(ydown), a falling input), and
# an inverter ramp v(yinv) from 160 to 240 mV. pwl_none has no hysteresis.
PWL = ["pwl_symmetric", "pwl_asymmetric", "pwl_off_centre", "pwl_none", "pwl_steep"]
PWL_NAMES = ["v(yup)", "v(ydown)", "v(yplain)", "v(yinv)"]
VDD, STEPS = 0.40, 40


def pwl(case):
    vin, curves = schmitt.read_curves(CASES / f"{case}.txt", PWL_NAMES, VDD, STEPS)
    return vin, curves["v(yup)"], curves["v(ydown)"], curves["v(yplain)"], curves["v(yinv)"]


# ------------------------------------------------------------ synthetic rows
def row(name, width, hyst=80.0, mec_mv=100.0, **low):
    """A candidate row with every figure at the given value, and corner_figure=value overrides."""
    figures = {label: {"hyst_mv": hyst, "self_mv": mec_mv, "inv_mv": mec_mv}
               for label in LABELS}
    for key, value in low.items():
        label, figure = key.split("_", 1)
        figures[label][f"{figure}_mv"] = value
    return {"name": name, "width": width, "figures": figures}


# ------------------------------------------------------------ limits
def test_limits_from_the_locked_file():
    corners = spice.corners()
    minimum = spice.pair_limit(["stinv_stinv", "stinv_inv"])
    assert schmitt.hysteresis_limit("stinv_1", spice.CONFIG) == 40.0
    found = schmitt.limits(corners, 40.0, minimum)
    assert {label: bounds["hyst_mv"] for label, bounds in found.items()} == \
        pytest.approx({label: 50.0 for label in LABELS})
    assert {label: bounds["inv_mv"] for label, bounds in found.items()} == \
        pytest.approx({"tt": 60, "ss": 60, "ff": 60, "sf": 70, "fs": 70})


def test_stretch_points_from_the_locked_file():
    points = schmitt.stretch_points("stinv_1", spice.corners(), spice.CONFIG)
    assert ("tt_025C_0v30", "tt", 25, 0.30) in points
    assert ("fs_125C_0v40", "fs", 125, 0.40) in points
    assert ("ss_n40C_0v40", "ss", -40, 0.40) in points
    assert len(points) == 11


HYSTERESIS_ROW = """
[[spec]]
name   = "hysteresis_stinv_1_{tag}"
figure = "hysteresis.stinv_1_mv"
min    = {value}
unit   = "mV"
"""


@pytest.mark.parametrize("values", [(40, 45), (45, 40)])
def test_hysteresis_limit_takes_the_greatest_gating_row(tmp_path, values):
    path = tmp_path / "limits.toml"
    path.write_text("".join(HYSTERESIS_ROW.format(tag=k, value=v) for k, v in enumerate(values))
                    + HYSTERESIS_ROW.format(tag="stretch", value=60) + "stretch = true\n")
    assert schmitt.hysteresis_limit("stinv_1", path) == 45.0


def test_hysteresis_row_in_other_unit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(HYSTERESIS_ROW.format(tag=0, value=40).replace('"mV"', '"V"'))
    with pytest.raises(StudyError, match="must be in mV"):
        schmitt.hysteresis_limit("stinv_1", path)


def test_unknown_hysteresis_row_fails():
    with pytest.raises(StudyError, match="no spec row for hysteresis.stnor9_1_mv"):
        schmitt.hysteresis_limit("stnor9_1", spice.CONFIG)


# ------------------------------------------------------------ choice rule
@pytest.mark.parametrize("corner", LABELS)
@pytest.mark.parametrize("value, met", [(39.9 + 10.0, False), (40.1 + 10.0, True)])
def test_hysteresis_limit_with_margin(corner, value, met):
    assert schmitt.meets(row("one", 3.0, **{f"{corner}_hyst": value}), LIMITS) is met


@pytest.mark.parametrize("corner", ["fs", "sf"])
@pytest.mark.parametrize("pair", ["self", "inv"])
@pytest.mark.parametrize("value, met", [(69.9, False), (70.1, True)])
def test_skewed_corner_mec_limit(corner, pair, value, met):
    assert schmitt.meets(row("one", 3.0, **{f"{corner}_{pair}": value}), LIMITS) is met


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("value, met", [(59.9, False), (60.1, True)])
def test_other_corner_mec_limit(corner, value, met):
    assert schmitt.meets(row("one", 3.0, **{f"{corner}_inv": value}), LIMITS) is met


@pytest.mark.parametrize("order", [0, 1])
def test_lighter_passing_candidate_wins(order):
    rows = [row("light", 2.52, hyst=55.0, mec_mv=75.0), row("heavy", 4.0, hyst=90, mec_mv=150)]
    chosen, met = schmitt.choose(rows if order == 0 else rows[::-1], LIMITS)
    assert (chosen["name"], met) == ("light", True)


@pytest.mark.parametrize("order", [0, 1])
def test_just_under_loses_to_heavier_pass(order):
    rows = [row("light", 2.52, fs_inv=69.9), row("heavy", 4.0, fs_inv=70.1)]
    chosen, met = schmitt.choose(rows if order == 0 else rows[::-1], LIMITS)
    assert (chosen["name"], met) == ("heavy", True)


@pytest.mark.parametrize("order", [0, 1])
def test_equal_widths_go_to_larger_worst_margin(order):
    rows = [row("low", 3.0, ff_hyst=52.0), row("high", 3.0, ff_hyst=58.0)]
    chosen, _ = schmitt.choose(rows if order == 0 else rows[::-1], LIMITS)
    assert chosen["name"] == "high"


@pytest.mark.parametrize("order", [0, 1])
def test_fallback_takes_largest_worst_margin(order):
    rows = [row("worse", 2.52, ff_hyst=30.0), row("better", 5.0, ff_hyst=45.0)]
    chosen, met = schmitt.choose(rows if order == 0 else rows[::-1], LIMITS)
    assert (chosen["name"], met) == ("better", False)


@pytest.mark.parametrize("order", [0, 1])
def test_fallback_equal_margins_go_to_smaller_width(order):
    rows = [row("light", 2.52, ff_hyst=45.0), row("heavy", 5.0, ff_hyst=45.0)]
    chosen, met = schmitt.choose(rows if order == 0 else rows[::-1], LIMITS)
    assert (chosen["name"], met) == ("light", False)


@pytest.mark.parametrize("low, expected", [
    ({"ff_hyst": 53.0, "fs_inv": 75.0}, (3.0, "ff", "hyst_mv")),
    ({"ff_hyst": 55.0, "fs_inv": 73.0}, (3.0, "fs", "inv_mv")),
    ({"tt_self": 64.0, "sf_self": 72.0}, (2.0, "sf", "self_mv")),
    ({"tt_self": 62.0, "sf_self": 74.0}, (2.0, "tt", "self_mv")),
])
def test_worst_margin_is_the_least(low, expected):
    assert schmitt.worst(row("one", 3.0, **low), LIMITS) == pytest.approx(expected)


def test_missing_corner_fails():
    candidate = row("one", 3.0)
    del candidate["figures"]["fs"]
    with pytest.raises(StudyError, match="no figures at fs"):
        schmitt.meets(candidate, LIMITS)


def test_missing_figure_fails():
    candidate = row("one", 3.0)
    del candidate["figures"]["sf"]["hyst_mv"]
    with pytest.raises(StudyError, match="no hyst_mv at sf"):
        schmitt.choose([candidate], LIMITS)


def test_no_candidate_fails():
    with pytest.raises(StudyError, match="no candidate"):
        schmitt.choose([], LIMITS)


# ------------------------------------------------------------ hysteresis and the butterfly
@pytest.mark.parametrize("case", PWL)
def test_hysteresis_with_itself_never_scores_below_plain(case):
    vin, up, down, plain, _ = pwl(case)
    schmitt_mec = min(schmitt.schmitt_pair(vin, up, down))
    assert schmitt_mec >= mec.mec(vin, plain) - 1e-9
    assert schmitt_mec >= mec.mec(vin, up) - 1e-9
    assert schmitt_mec >= mec.mec(vin, down) - 1e-9


@pytest.mark.parametrize("case", PWL)
def test_hysteresis_with_inverter_never_scores_below_plain(case):
    vin, up, down, plain, inv = pwl(case)
    assert min(schmitt.mixed_pair(vin, up, down, inv)) >= mec.mec(vin, plain, inv) - 1e-9


def test_no_hysteresis_scores_as_plain():
    vin, up, down, plain, inv = pwl("pwl_none")
    assert min(schmitt.schmitt_pair(vin, up, down)) == pytest.approx(mec.mec(vin, plain))
    assert min(schmitt.mixed_pair(vin, up, down, inv)) == pytest.approx(mec.mec(vin, plain, inv))


def test_swapped_branches_score_below_plain():
    # the property test bites: each wing on the other branch loses the hysteresis twice
    vin, up, down, plain, _ = pwl("pwl_symmetric")
    swapped = min(mec.wings(vin, down, up)[0], mec.wings(vin, up, down)[1])
    assert swapped < mec.mec(vin, plain) - 0.01


def test_steep_branches_hand_worked():
    # Near-steps at V+ = 245 mV and V- = 145 mV: a Schmitt pair fits a square of
    # min(V+, VDD - V-) = 245 mV, the plain step at 195 mV only 195 mV.
    vin, up, down, plain, _ = pwl("pwl_steep")
    assert min(schmitt.schmitt_pair(vin, up, down)) == pytest.approx(0.245, abs=0.010)
    assert mec.mec(vin, plain) == pytest.approx(0.195, abs=0.010)
    assert schmitt.crossing(vin, up, VDD) == pytest.approx(0.245, abs=1e-9)
    assert schmitt.crossing(vin, down, VDD) == pytest.approx(0.145, abs=1e-9)


@pytest.mark.parametrize("case", ["pwl_symmetric", "pwl_asymmetric", "pwl_off_centre"])
def test_pair_wings_match_square_search(case):
    # The search only tries corners at samples, so the curves, which are
    # linear between the 10 mV samples, are resampled at 0.1 mV first.
    coarse, *curves = pwl(case)
    vin = np.linspace(0.0, VDD, 4001)
    up, down, _, inv = (np.interp(vin, coarse, curve) for curve in curves)
    search = (mec.wings_by_search(vin, up, down)[0], mec.wings_by_search(vin, down, up)[1])
    assert schmitt.schmitt_pair(vin, up, down) == pytest.approx(search, abs=1e-3)
    search = (mec.wings_by_search(vin, up, inv)[0], mec.wings_by_search(vin, down, inv)[1])
    assert schmitt.mixed_pair(vin, up, down, inv) == pytest.approx(search, abs=1e-3)


def mirrored(vin, curve):
    """The curve turned through 180 degrees about the centre: a rising-input branch
    becomes a falling-input one and the butterfly wings swap."""
    return VDD - np.interp(VDD - vin, vin, curve)


@pytest.mark.parametrize("mirror", [False, True])
def test_inverter_pair_takes_the_smaller_wing(mirror, monkeypatch):
    # The ramps part before V- and after V+, which a real cell's branches do
    # not; the branch check has its own tests and is left out here.
    monkeypatch.setattr(schmitt, "check_branches", lambda *args, **kwargs: None)
    vin, up, down, _, inv = pwl("pwl_off_centre")
    if mirror:
        up, down, inv = mirrored(vin, down), mirrored(vin, up), mirrored(vin, inv)
    wings = schmitt.mixed_pair(vin, up, down, inv)
    assert abs(wings[0] - wings[1]) > 0.01
    assert (wings[0] < wings[1]) is mirror
    assert schmitt.figures(vin, up, down, inv, VDD)["inv_mv"] == pytest.approx(1e3 * min(wings))


@pytest.mark.parametrize("order", [0, 1])
def test_spread_is_the_greatest_difference(order):
    known = {"vplus_mv": 250.0, "vminus_mv": 180.0, "self_mv": 200.0, "inv_mv": 150.0}
    moved = [("vplus_mv", 0.4), ("inv_mv", 0.7)]
    traced = dict(known)
    for name, delta in (moved if order == 0 else moved[::-1]):
        traced[name] += delta
    assert schmitt.spread(known, traced) == pytest.approx((0.7, "inv_mv"))


def test_figures_of_symmetric_case():
    vin, up, down, _, inv = pwl("pwl_symmetric")
    found = schmitt.figures(vin, up, down, inv, VDD)
    assert found["vplus_mv"] == pytest.approx(230.0)
    assert found["vminus_mv"] == pytest.approx(170.0)
    assert found["hyst_mv"] == pytest.approx(60.0)


# ------------------------------------------------------------ crossings and branches
def test_never_crossing_curve_fails():
    vin, curves = schmitt.read_curves(CASES / "no_crossing.txt", ["v(yup)", "v(ydown)"], VDD,
                                      STEPS)
    with pytest.raises(StudyError, match="never crosses VDD/2"):
        schmitt.crossing(vin, curves["v(yup)"], VDD)
    with pytest.raises(StudyError, match="never crosses VDD/2"):
        schmitt.figures(vin, curves["v(yup)"], curves["v(ydown)"], curves["v(ydown)"], VDD)


def test_lost_point_fails():
    vin, curves = schmitt.read_curves(CASES / "lost_point.txt", ["v(yup)", "v(ydown)"], VDD,
                                      STEPS)
    with pytest.raises(StudyError, match="crosses VDD/2 3 times"):
        schmitt.crossing(vin, curves["v(yup)"], VDD)


def test_rising_curve_fails():
    vin = np.linspace(0.0, VDD, STEPS + 1)
    with pytest.raises(StudyError, match="rises through VDD/2"):
        schmitt.crossing(vin, vin.copy(), VDD)


@pytest.mark.parametrize("order", [0, 1])
def test_up_branch_below_down_branch_fails(order):
    vin, up, down, _, _ = pwl("pwl_symmetric")
    low, high = (down, up) if order == 0 else (up, down)
    if order == 0:
        with pytest.raises(StudyError, match="below the down-sweep branch"):
            schmitt.check_branches(vin, low, high, 0.23, 0.17)
    else:
        schmitt.check_branches(vin, low, high, 0.23, 0.17)


def test_branches_apart_outside_the_loop_fail():
    vin, up, down, _, _ = pwl("pwl_symmetric")
    moved = up.copy()
    moved[35] += 0.01
    with pytest.raises(StudyError, match="outside the loop"):
        schmitt.check_branches(vin, moved, down, 0.23, 0.17)


# ------------------------------------------------------------ sweep files
@pytest.mark.parametrize("case, message", [
    ("truncated_line", "does not end in a newline"),
    ("truncated_rows", "30 points, expected 41"),
    ("non_numeric", "line 13 is not numeric"),
    ("wrong_columns", "expected a sweep and v\\(yup\\) v\\(ydown\\)"),
])
def test_garbled_sweep_file_fails(case, message):
    with pytest.raises(StudyError, match=message):
        schmitt.read_curves(CASES / f"{case}.txt", ["v(yup)", "v(ydown)"], VDD, STEPS)


def test_line_short_of_a_field_fails(tmp_path):
    lines = (CASES / "pwl_symmetric.txt").read_text().splitlines()
    lines[20] = " ".join(lines[20].split()[:-1])
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match="line 21 holds 4 fields where 5 are expected"):
        schmitt.read_curves(tmp_path / "short.txt", PWL_NAMES, VDD, STEPS)


def test_missing_and_empty_sweep_files_fail(tmp_path):
    with pytest.raises(StudyError, match="is missing"):
        schmitt.read_curves(tmp_path / "absent.txt", ["v(yup)"], VDD, STEPS)
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(StudyError, match="is empty"):
        schmitt.read_curves(tmp_path / "empty.txt", ["v(yup)"], VDD, STEPS)


def test_non_finite_value_fails(tmp_path):
    text = (CASES / "pwl_none.txt").read_text().replace("4.00000000e-01", "nan", 1)
    (tmp_path / "nan.txt").write_text(text)
    with pytest.raises(StudyError, match="NaN or infinite"):
        schmitt.read_curves(tmp_path / "nan.txt", PWL_NAMES, VDD, STEPS)


def test_wrong_supply_fails():
    with pytest.raises(StudyError, match="is not 40 equal steps"):
        schmitt.read_curves(CASES / "pwl_none.txt", PWL_NAMES, 0.30, STEPS)


def test_falling_sweep_is_returned_rising(tmp_path):
    lines = (CASES / "pwl_symmetric.txt").read_text().splitlines()
    (tmp_path / "falling.txt").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    vin, curves = schmitt.read_curves(tmp_path / "falling.txt", PWL_NAMES, VDD, STEPS,
                                      falling=True)
    assert vin[0] == 0.0 and vin[-1] == pytest.approx(VDD)
    assert np.array_equal(curves["v(yup)"], pwl("pwl_symmetric")[1])
    with pytest.raises(StudyError, match="equal steps"):
        schmitt.read_curves(tmp_path / "falling.txt", PWL_NAMES, VDD, STEPS)


# ------------------------------------------------------------ ngspice logs
@pytest.mark.parametrize("log, failures, mended", [
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
     "Note: True gmin stepping completed\n", 0, 1),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
     "Warning: True gmin stepping failed\n", 2, 0),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting dynamic gmin stepping\n", 1, 0),
    ("Warning: Dynamic gmin stepping failed\n", 1, 0),
    ("Note: Dynamic gmin stepping completed\n", 0, 0),
    ("doAnalyses: TRAN:  Timestep too small\n", 1, 0),
    ("run simulation(s) aborted\n", 1, 0),
])
def test_only_mended_gmin_failures_are_excused(log, failures, mended):
    found, count = schmitt.unexcused(log)
    assert (len(found), count) == (failures, mended)


# ------------------------------------------------------------ cell and grid
def test_cell_groups_and_drawn_size():
    cell = schmitt.Cell(CELL)
    assert cell.group == {"XN0": "n", "XN1": "n", "XNF": "nf", "XP0": "p", "XP1": "p",
                          "XPF": "pf"}
    assert (cell.nearest, cell.output, cell.kind) == ("A", "Y", "stinv")
    assert cell.drawn() == schmitt.Sizing(0.42, 0.42, 0.42, 0.42)
    assert cell.width(schmitt.Sizing(0.42, 0.60, 0.80, 0.66)) == pytest.approx(
        2 * 0.42 + 0.60 + 2 * 0.80 + 0.66)


def test_inverter_is_not_a_schmitt_cell():
    path = ROOT / "cells" / "kisma__inv_1" / "kisma__inv_1.spice"
    layout = schmitt.LAYOUTS[CELL]
    with pytest.raises(StudyError, match="not a Schmitt cell"):
        schmitt.Cell("kisma__inv_1", path, layout)


def test_long_channel_fails(tmp_path):
    path = tmp_path / "long.spice"
    text = (ROOT / "cells" / CELL / f"{CELL}.spice").read_text()
    path.write_text(text.replace("XNF VPWR Y nmid VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
                                 "XNF VPWR Y nmid VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18"))
    with pytest.raises(StudyError, match="XNF has L = 0.18 um"):
        schmitt.Cell(CELL, path)


def test_grid_values_on_the_layout_grid():
    cell = schmitt.Cell(CELL)
    for key in schmitt.GROUPS:
        low, high = cell.ranges[key]
        for count in (3, 4):
            values = schmitt.grid_values(low, high, count)
            assert values[0] == low and values[-1] == high and len(values) == count
            assert all(abs(v / 0.005 - round(v / 0.005)) < 1e-6 for v in values)
    assert len(schmitt.candidates(cell, 3)) == 81
    with pytest.raises(StudyError, match="at least 2"):
        schmitt.grid_values(0.42, 0.785, 1)


def test_branch_deck_holds_two_copies_and_nodesets():
    cell = schmitt.Cell(CELL)
    sizings = schmitt.candidates(cell, 2)[:3]
    deck = schmitt.branch_deck(cell, CORNERS[0], "gmin=1e-16", sizings)
    lines = deck.splitlines()
    assert [line.split()[0] for line in lines if line.startswith("x")] == ["xup", "xdown"]
    assert ".nodeset v(yup)=0.4 v(ydown)=0" in lines
    assert ".options gmin=1e-16" in lines
    assert sum(line == "reset" for line in lines) == 3
    assert "alterparam w_pf = 0.900" in lines
    assert "w={w_nf}" in deck and "wrdata sweep_002.txt v(yup) v(ydown)" in lines
    assert "dc vin 0 0.4 0.0005" in lines


def test_provenance_names_the_commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    commit, _ = schmitt.provenance([ROOT / "cells" / CELL / f"{CELL}.spice"])
    assert commit.removesuffix("-dirty") == head and commit


# ------------------------------------------------------------ one small ngspice run
# The minimum sizing at tt twice around a wider one in one session, so
# alterparam and reset must give back the same branches, with the
# hysteresis of the study.
def test_branches_by_ngspice(tmp_path):
    cell = schmitt.Cell(CELL)
    corner = spice.corners()[0]
    small, wide = schmitt.Sizing(0.42, 0.42, 0.42, 0.42), schmitt.Sizing(0.785, 0.42, 0.42, 0.42)
    _, _, _, vin, curves = schmitt.run_branches(cell, corner, spice.spice_options(),
                                                [small, wide, small], tmp_path)
    assert np.array_equal(curves[0][0], curves[2][0])
    assert np.array_equal(curves[0][1], curves[2][1])
    hysteresis = [1e3 * (schmitt.crossing(vin, up, 0.4) - schmitt.crossing(vin, down, 0.4))
                  for up, down, _ in curves]
    assert hysteresis[0] == pytest.approx(81.0, abs=1.0)
    assert hysteresis[1] < hysteresis[0] - 3.0
