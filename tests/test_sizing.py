# ======================================================================
# test_sizing.py            pytest suite for the study/sizing tools
# ======================================================================

import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import dc_check  # noqa: E402
import dc_sizing  # noqa: E402
import fo4  # noqa: E402
import gates  # noqa: E402
import gates_report  # noqa: E402
import spice  # noqa: E402
from spice import StudyError  # noqa: E402

LABELS = ["tt", "ss", "ff", "sf", "fs"]
CORNERS = [(label, label, temp, 0.40) for label, temp in zip(LABELS, [25, -40, 125, 25, 25])]
LIMITS = dc_sizing.limits_mv(CORNERS, 0.15)
INVERTER = ROOT / "cells" / "kisma__inv_1" / "kisma__inv_1.spice"


# ------------------------------------------------------------ synthetic rows
def row(name, width, base=100.0, **low):
    """A pair row at base mV everywhere, with corner_pair=value overrides."""
    margins = {label: {pair: base for pair in dc_sizing.PAIR_NAMES} for label in LABELS}
    for key, value in low.items():
        label, pair = key.split("_", 1)
        margins[label][pair] = value
    return {"name": name, "width": width, "mec": margins}


def test_limits_are_reserve_at_skewed_corners():
    assert LIMITS == pytest.approx({"tt": 60, "ss": 60, "ff": 60, "sf": 70, "fs": 70})


@pytest.mark.parametrize("corner", ["fs", "sf"])
@pytest.mark.parametrize("value, met", [(69.9, False), (70.1, True)])
def test_skewed_corner_limit(corner, value, met):
    candidate = row("one", 5.0, **{f"{corner}_nand3_nor3": value})
    assert dc_sizing.meets(candidate, LIMITS) is met


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("value, met", [(59.9, False), (60.1, True)])
def test_other_corner_limit(corner, value, met):
    candidate = row("one", 5.0, **{f"{corner}_inv_nor3": value})
    assert dc_sizing.meets(candidate, LIMITS) is met


def test_just_under_loses_to_heavier_pass():
    light = row("light", 4.0, fs_nand3_nand3=69.9)
    heavy = row("heavy", 6.0, fs_nand3_nand3=70.1)
    for rows in ([light, heavy], [heavy, light]):
        chosen, met = dc_sizing.choose(rows, LIMITS)
        assert (chosen["name"], met) == ("heavy", True)


@pytest.mark.parametrize("order", ["light first", "heavy first"])
def test_lighter_passing_pair_wins(order):
    light, heavy = row("light", 4.0, base=80.0), row("heavy", 6.0, base=150.0)
    rows = [light, heavy] if order == "light first" else [heavy, light]
    chosen, met = dc_sizing.choose(rows, LIMITS)
    assert (chosen["name"], met) == ("light", True)


@pytest.mark.parametrize("order", [0, 1])
def test_equal_widths_go_to_larger_worst(order):
    rows = [row("low", 5.0, sf_inv_nand3=75.0), row("high", 5.0, sf_inv_nand3=85.0)]
    chosen, _ = dc_sizing.choose(rows if order == 0 else rows[::-1], LIMITS)
    assert chosen["name"] == "high"


@pytest.mark.parametrize("order", [0, 1])
def test_fallback_takes_largest_worst(order):
    rows = [row("light", 3.0, fs_nand3_nand3=40.0, tt_inv_nor3=90.0),
            row("heavy", 9.0, fs_nand3_nand3=55.0, ss_nor3_nor3=50.0)]
    chosen, met = dc_sizing.choose(rows if order == 0 else rows[::-1], LIMITS)
    assert (chosen["name"], met) == ("heavy", False)
    assert dc_sizing.worst(chosen)[0] == 50.0


def test_fallback_equal_worst_goes_to_lighter():
    rows = [row("heavy", 9.0, fs_nand3_nand3=40.0), row("light", 3.0, sf_nor3_nor3=40.0)]
    chosen, met = dc_sizing.choose(rows, LIMITS)
    assert (chosen["name"], met) == ("light", False)


@pytest.mark.parametrize("first, last", [(30.0, 45.0), (45.0, 30.0)])
def test_worst_over_pairs_both_orders(first, last):
    candidate = row("one", 5.0, fs_nand3_nand3=first, fs_inv_nor3=last)
    value, corner, pair = dc_sizing.worst(candidate)
    assert value == 30.0 and corner == "fs"
    assert pair == ("nand3_nand3" if first < last else "inv_nor3")


@pytest.mark.parametrize("first, last", [("tt", "fs"), ("fs", "tt")])
def test_worst_over_corners_both_orders(first, last):
    candidate = row("one", 5.0, **{f"{first}_nor3_nor3": 20.0, f"{last}_nor3_nor3": 25.0})
    assert dc_sizing.worst(candidate)[1] == first


def test_missing_corner_fails():
    candidate = row("one", 5.0)
    del candidate["mec"]["ff"]
    with pytest.raises(StudyError, match="no MEC at ff"):
        dc_sizing.meets(candidate, LIMITS)


def test_missing_pair_fails():
    candidate = row("one", 5.0)
    del candidate["mec"]["sf"]["inv_nand3"]
    with pytest.raises(StudyError, match="inv_nand3"):
        dc_sizing.choose([candidate], LIMITS)


def test_nothing_to_choose_fails():
    with pytest.raises(StudyError):
        dc_sizing.choose([], LIMITS)


# ------------------------------------------------------------ search
class TableMargins:
    """Own and cross MECs from tables, the same at both screen corners."""

    def __init__(self, own, cross):
        self.own_table, self.cross_table = own, cross

    def own(self, candidate, labels):
        names = ("nand3_nand3", "inv_nand3") if candidate.cell == gates.NAND3 \
            else ("nor3_nor3", "inv_nor3")
        return {label: {name: self.own_table[candidate] for name in names} for label in labels}

    def row(self, nand, nor, labels):
        margins = {label: {"nand3_nand3": self.own_table[nand], "inv_nand3": self.own_table[nand],
                           "nor3_nor3": self.own_table[nor], "inv_nor3": self.own_table[nor],
                           "nand3_nor3": self.cross_table[nand, nor]} for label in labels}
        return {"name": f"{nand.name} + {nor.name}", "nand": nand, "nor": nor,
                "width": nand.width + nor.width, "mec": margins}


def small_sets():
    nands = [gates.Candidate("N4", 0.42, w) for w in (0.42, 1.0)]
    nors = [gates.Candidate("R4", 0.42, w) for w in (0.42, 1.5)]
    return nands, nors


@pytest.mark.parametrize("reverse", [False, True])
def test_search_skips_lightest_failing_cross(reverse):
    nands, nors = small_sets()
    own = {c: 90.0 for c in nands + nors}
    cross = {(n, r): 90.0 for n in nands for r in nors}
    cross[nands[0], nors[0]] = 65.0
    margins = TableMargins(own, cross)
    found, _ = dc_sizing.lightest_passing(nands[::-1] if reverse else nands,
                                          nors[::-1] if reverse else nors,
                                          margins, LIMITS, set(), 1)
    assert [(item["nand"], item["nor"]) for item in found] == [(nands[1], nors[0])]


def test_search_drops_candidate_failing_own_pair():
    nands, nors = small_sets()
    own = {c: 90.0 for c in nands + nors}
    own[nors[0]] = 69.0
    cross = {(n, r): 90.0 for n in nands for r in nors}
    found, _ = dc_sizing.lightest_passing(nands, nors, TableMargins(own, cross), LIMITS, set(), 4)
    assert {item["nor"] for item in found} == {nors[1]}


@pytest.mark.parametrize("reverse", [False, True])
def test_fallback_search_bound(reverse):
    nands, nors = small_sets()
    own = {nands[0]: 30.0, nands[1]: 50.0, nors[0]: 45.0, nors[1]: 20.0}
    cross = {(n, r): 60.0 for n in nands for r in nors}
    margins = TableMargins(own, cross)
    top, bound, _ = dc_sizing.highest_worst(nands[::-1] if reverse else nands,
                                            nors[::-1] if reverse else nors, margins, 1)
    assert (top[0]["nand"], top[0]["nor"]) == (nands[1], nors[0])
    assert bound == pytest.approx(30.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_front_keeps_only_improvements(reverse):
    candidates = [gates.Candidate("N4", 0.42, w) for w in (0.42, 0.5, 0.58, 0.66)]
    figure = dict(zip(candidates, [10.0, 30.0, 20.0, 40.0]))
    found = dc_sizing.front(candidates[::-1] if reverse else candidates, figure)
    assert found == [candidates[0], candidates[1], candidates[3]]


def test_thin_keeps_ends():
    assert dc_sizing.thin(list(range(11)), 5) == [0, 2, 5, 8, 10]
    assert dc_sizing.thin([1, 2], 5) == [1, 2]


# ------------------------------------------------------------ families
@pytest.mark.parametrize("name", list(gates.FAMILIES))
def test_family_end_points_and_limits(name):
    family = gates.FAMILIES[name]
    found = gates.generate(name)
    wn = sorted({c.wn for c in found})
    wp = sorted({c.wp for c in found})
    assert (wn[0], wn[-1]) == family.wn
    assert (wp[0], wp[-1]) == family.wp
    assert max(np.diff(wn)) <= 0.04 + 1e-9
    assert max(np.diff(wp)) <= 0.08 + 1e-9
    for candidate in found:
        for finger in gates.devices(candidate):
            limit = family.wn if finger[5] == gates.NFET else family.wp
            assert limit[0] - 1e-9 <= finger[6] <= limit[1] + 1e-9
            assert 0.15 <= finger[7] <= 0.30


@pytest.mark.parametrize("name, kind", [("N5L", "p"), ("R5L", "n")])
def test_long_channel_on_one_side_only(name, kind):
    found = gates.generate(name)
    assert sorted({c.lp if kind == "p" else c.ln for c in found}) == list(gates.LONG_LENGTHS)
    assert {c.ln if kind == "p" else c.lp for c in found} == {gates.LENGTH}


def test_generator_step_keeps_end():
    assert gates.widths(0.42, 0.785, 0.04)[-2:] == [0.78, 0.785]
    assert gates.widths(0.42, 2.00, 0.08)[-1] == 2.00


# ------------------------------------------------------------ netlists
FINGER_COUNT = {"N4": 6, "N5L": 6, "N5S": 9, "R4": 6, "R5L": 6, "R5F": 9}


def walk_stack(fingers, model):
    """Gates of the series stack from Y to the rail, first copy only."""
    stack = [finger for finger in fingers if finger[5] == model]
    order, net = [], "Y"
    while net not in ("VGND", "VPWR"):
        step = next(finger for finger in stack if finger[1] == net)
        order.append(step[2])
        net = step[3]
    return order


@pytest.mark.parametrize("name", list(gates.FAMILIES))
def test_netlist_parses_back(name):
    candidate = gates.generate(name)[7]
    text = gates.netlist(candidate)
    fingers = gates.read_devices(text, candidate.cell)
    assert len(fingers) == FINGER_COUNT[name]
    assert gates.ports(text, candidate.cell) == gates.PORTS
    for finger in fingers:
        if finger[5] == gates.NFET:
            assert (finger[6], finger[7]) == (candidate.wn, candidate.ln)
        else:
            assert (finger[6], finger[7]) == (candidate.wp, candidate.lp)
    assert gates.total_width(fingers) == pytest.approx(candidate.width)

    stack_model = gates.NFET if candidate.cell == gates.NAND3 else gates.PFET
    assert walk_stack(fingers, stack_model) == ["A", "B", "C"]
    assert gates.nearest(text, candidate.cell) == "A"
    assert gates.side_level(text, candidate.cell, "A") == (1 if candidate.cell == gates.NAND3 else 0)


def test_parallel_stacks_do_not_share_nodes():
    fingers = gates.devices(gates.generate("N5S")[0])
    inner = [{f[1], f[3]} - {"Y", "VGND"} for f in fingers if f[5] == gates.NFET]
    nodes = set().union(*inner)
    assert len(nodes) == 4


def test_total_width_counts_length():
    candidate = gates.Candidate("R5L", 0.6, 1.0, ln=0.30)
    assert candidate.width == pytest.approx(3 * 0.6 * 2 + 3 * 1.0)


@pytest.mark.parametrize("case, message", [
    ("no_width.spice", "no w= or l="),
    ("stray_line.spice", "cannot read"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(StudyError, match=message):
        gates.read_devices(CASES / case, "kisma__inv_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="no netlist"):
        gates.read_devices(tmp_path / "absent.spice", "kisma__inv_1")


def test_wrong_cell_fails():
    with pytest.raises(StudyError, match="no subcircuit"):
        gates.read_devices(INVERTER, "kisma__nand3_1")


def test_inverter_drawn_size():
    assert dc_sizing.drawn_size() == ([0.785, 0.785], [1.28])


# ------------------------------------------------------------ as-drawn check
def test_check_reads_inverter_views():
    schematic, extracted = dc_check.views("kisma__inv_1", INVERTER, CASES / "inv_extracted.spice")
    assert (schematic.nearest, schematic.side, schematic.output) == ("A", None, "Y")
    assert extracted.name == "kisma__inv_1_extracted"
    assert "kisma__inv_1_extracted" in extracted.text
    assert extracted.pins("p", "0", "a", "y") == "a 0 0 p p y"


def test_check_reads_nand3_from_netlist():
    schematic, _ = dc_check.views("kisma__nand3_1", CASES / "nand3_near.spice",
                                  CASES / "nand3_near.spice")
    assert (schematic.nearest, schematic.side, schematic.inputs) == ("A", 1, ["A", "B", "C"])
    assert schematic.pins("p", "0", "a", "y") == "a p p 0 0 p p y"


@pytest.mark.parametrize("first, second", [("nand3_near.spice", "nand3_far.spice"),
                                           ("nand3_far.spice", "nand3_near.spice")])
def test_check_views_that_disagree_fail(first, second):
    with pytest.raises(StudyError, match="nearest"):
        dc_check.views("kisma__nand3_1", CASES / first, CASES / second)


def test_check_missing_extracted_fails(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        dc_check.views("kisma__inv_1", INVERTER, tmp_path / "absent.spice")


def test_check_rename_needs_the_cell():
    with pytest.raises(StudyError, match="exactly one"):
        dc_check.renamed(INVERTER.read_text(), "kisma__nor3_1", "x")


def test_check_deck_carries_config_options():
    entries = dc_check.views("kisma__inv_1", INVERTER, CASES / "inv_extracted.spice")
    options = spice.spice_options(CASES / "good.toml")
    text = dc_check.deck("kisma__inv_1", "fs", 25, 0.4, options, entries)
    assert f".options {options}\n" in text
    assert text.count(".options") == 1


# ------------------------------------------------------------ configuration
def test_options_read():
    assert spice.spice_options(CASES / "good.toml") == "gmin=1e-16 abstol=1e-16 method=gear"


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "missing"),
    ("no_options.toml", "no \\[spice\\] options"),
    ("garbled.toml", "garbled.toml"),
])
def test_options_fail(case, message):
    with pytest.raises(StudyError, match=message):
        spice.spice_options(CASES / case)


def test_corners_from_limits():
    found = spice.corners(CASES / "good.toml")
    assert [corner[0] for corner in found] == LABELS
    assert dict((c[0], c[2]) for c in found) == {"tt": 25, "ss": -40, "ff": 125, "sf": 25, "fs": 25}


def test_pair_limit_and_stretch_points():
    assert spice.pair_limit(dc_sizing.PAIR_NAMES, CASES / "good.toml") == 0.15
    assert spice.stretch_points(dc_sizing.PAIR_NAMES, CASES / "good.toml") == ([0.30], [-40, 125])


def test_unknown_pair_fails():
    with pytest.raises(StudyError, match="nokit_nokit"):
        spice.pair_limit(["nokit_nokit"], CASES / "good.toml")


def test_project_config_has_options():
    assert "gmin=" in spice.spice_options()


# ------------------------------------------------------------ raw files and runs
def raw_bytes(names, rows):
    header = ["Title: * test", "Date: none", "Plotname: DC transfer characteristic",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    return ("\n".join(header) + "\nBinary:\n").encode("ascii") + data


def sweep_rows(steps=4, vdd=0.4):
    vin = np.linspace(0.0, vdd, steps + 1)
    return [[v, vdd - v] for v in vin]


def test_sweep_read(tmp_path):
    path = tmp_path / "dc.raw"
    path.write_bytes(raw_bytes(["v(a)", "v(y0)"], sweep_rows()))
    vin, vectors = spice.read_sweep(path, ["v(y0)"], 0.4, 4)
    assert list(vin) == pytest.approx([0, 0.1, 0.2, 0.3, 0.4])
    assert vectors["v(y0)"][0] == pytest.approx(0.4)


def test_sweep_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_sweep(tmp_path / "absent.raw", ["v(y0)"], 0.4, 4)


def test_sweep_garbled_file_fails(tmp_path):
    path = tmp_path / "dc.raw"
    path.write_bytes(raw_bytes(["v(a)", "v(y0)"], sweep_rows())[:-5])
    with pytest.raises(ValueError, match="truncated"):
        spice.read_sweep(path, ["v(y0)"], 0.4, 4)


def test_sweep_missing_vector_fails(tmp_path):
    path = tmp_path / "dc.raw"
    path.write_bytes(raw_bytes(["v(a)", "v(y0)"], sweep_rows()))
    with pytest.raises(StudyError, match="lacks v\\(y1\\)"):
        spice.read_sweep(path, ["v(y0)", "v(y1)"], 0.4, 4)


def test_sweep_short_fails(tmp_path):
    path = tmp_path / "dc.raw"
    path.write_bytes(raw_bytes(["v(a)", "v(y0)"], sweep_rows(steps=3)))
    with pytest.raises(StudyError, match="expected 5"):
        spice.read_sweep(path, ["v(y0)"], 0.4, 4)


def fake_ngspice(tmp_path, monkeypatch, log, code=0, raw=True):
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    body = f"#!/bin/sh\nprintf '%s\\n' '{log}'\n"
    if raw:
        body += "touch dc.raw\n"
    script.write_text(body + f"exit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{script.parent}:{os.environ['PATH']}")


@pytest.mark.parametrize("log", [
    "doAnalyses: TRAN:  Timestep too small",
    "Error: no such vector y",
    "run simulation(s) aborted",
    "gmin stepping failed",
])
def test_run_failure_in_log_fails(tmp_path, monkeypatch, log):
    fake_ngspice(tmp_path, monkeypatch, log)
    with pytest.raises(StudyError, match="ngspice reported"):
        spice.run_ngspice(tmp_path / "run", "* deck\n")


def test_run_exit_code_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ngspice-45 done", code=1)
    with pytest.raises(StudyError, match="exited with 1"):
        spice.run_ngspice(tmp_path / "run", "* deck\n")


def test_run_without_raw_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ngspice-45 done", raw=False)
    with pytest.raises(StudyError, match="wrote no"):
        spice.run_ngspice(tmp_path / "run", "* deck\n")


def test_run_clean_log_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Note: Dynamic gmin stepping completed")
    wall, text = spice.run_ngspice(tmp_path / "run", "* deck\n")
    assert "completed" in text and wall >= 0


def test_measurements_parse():
    values = spice.measurements("q_rise_0            =  -1.5e-15 from= 3e-05 to= 4e-05\n"
                                "leak_high_2 = 6.0e-12\nno value here\n")
    assert values == {"q_rise_0": -1.5e-15, "leak_high_2": 6.0e-12}


# ------------------------------------------------------------ energy
def test_hand_check_sums_parts():
    figures = {"q_load": 2e-15, "q_fall": -0.1e-15, "leak_high": 1e-12, "leak_low": 3e-12,
               "energy_fj": 1.0}
    parts = fo4.hand_check(figures, c_own=0.5e-15, vdd=0.4, half=10e-6)
    assert parts["load"] == pytest.approx(0.8)
    assert parts["own"] == pytest.approx(0.08)
    # crowbar: 0.1 fC given while falling, less 1 pA x 10 us of leakage, twice
    assert parts["crowbar"] == pytest.approx(0.4 * 2 * (0.1 - 0.01))
    assert parts["leakage"] == pytest.approx(0.4 * 4e-12 * 10e-6 * 1e15)
    assert parts["total"] == pytest.approx(sum(parts[k] for k in ("load", "own", "crowbar",
                                                                   "leakage")))


# ------------------------------------------------------------ command line
@pytest.mark.parametrize("cells", [["kisma__nand3_1"], ["kisma__inv_1", "kisma__nor3_1"],
                                   ["nokit_inv_1"]])
def test_unknown_cell_set_fails(cells):
    with pytest.raises(SystemExit) as error:
        dc_sizing.main(cells)
    assert error.value.code != 0


def test_too_many_jobs_fails():
    with pytest.raises(SystemExit) as error:
        dc_sizing.main(["kisma__inv_1", "--jobs", "5"])
    assert error.value.code != 0


def test_delay_check_uses_each_edge_current():
    figures = {"q_load": 4e-15}
    delays = fo4.delay_check(figures, c_own=0.0, i_up=10e-9, i_down=20e-9, vdd=0.4)
    assert delays["capacitance"] == pytest.approx(10e-15)
    assert delays["rise"] == pytest.approx(10e-15 * 0.2 / 10e-9)
    assert delays["fall"] == pytest.approx(10e-15 * 0.2 / 20e-9)


# ------------------------------------------------------------ reports
def test_check_report_figures_read():
    found = gates_report.check_figures(ROOT / "study" / "sizing" / "inv_1_check.md")
    assert set(found) == set(LABELS)
    assert all(0 < vm < 400 and 0 < margin < 400 for vm, margin in found.values())


def test_check_report_garbled_row_fails(tmp_path):
    path = tmp_path / "inv_1_check.md"
    path.write_text("| tt | 25 | 0.40 | x | 226.0 | 141.6 | 141.6 | 0.354 | pass |\n")
    with pytest.raises(StudyError, match="cannot read"):
        gates_report.check_figures(path)


def test_check_report_missing_fails(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        gates_report.check_figures(tmp_path / "inv_1_check.md")
