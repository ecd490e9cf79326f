# ======================================================================
# test_compare.py           pytest suite for compare/kit_compare.py
# ======================================================================

import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "compare"))
import kit_compare  # noqa: E402
from kit_compare import CompareError  # noqa: E402

VDD = 0.4
TT = "tt_025C_0v40"
SS = "ss_n40C_0v40"


# ------------------------------------------------------------ slower edge
def test_slower_edge_rise():
    assert kit_compare.slower_edge(3e-7, 2e-7) == ("rise", 3e-7)


def test_slower_edge_fall():
    assert kit_compare.slower_edge(2e-7, 3e-7) == ("fall", 3e-7)


# ------------------------------------------------------------ settle check
def values(y_high, y_low):
    return {"t_rise": 1e-7, "t_fall": 1e-7, "y_high": y_high, "y_low": y_low}


def test_settled_just_inside():
    assert kit_compare.settled(values(0.99 * VDD + 1e-6, 0.01 * VDD - 1e-6), VDD)


def test_not_settled_high_just_outside():
    assert not kit_compare.settled(values(0.99 * VDD - 1e-6, 0.0), VDD)


def test_not_settled_low_just_outside():
    assert not kit_compare.settled(values(VDD, 0.01 * VDD + 1e-6), VDD)


def test_not_settled_without_a_measurement():
    partial = values(VDD, 0.0)
    del partial["t_fall"]
    assert not kit_compare.settled(partial, VDD)


# ------------------------------------------------------------ better or worse
def side(cell, side_cell, which, corner, scale):
    figures = {"delay": 2e-7 * scale, "energy": 3e-15 * scale,
               "leakage_mean": 4e-12 * scale, "area": 5.0 * scale}
    return (cell, side_cell, which, corner, figures, [("wall", "s", 1.0)])


@pytest.mark.parametrize("kisma_scale, kit_scale, winner",
                         [(1.0, 1.5, "kisma"), (1.5, 1.0, "kit")])
def test_better_per_figure(kisma_scale, kit_scale, winner):
    done = [side("kisma__inv_1", "kisma__inv_1", "kisma", TT, kisma_scale),
            side("kisma__inv_1", "sky130_fd_sc_hd__inv_1", "kit", TT, kit_scale)]
    rows, _ = kit_compare.merge([], [], done, [TT, SS])
    assert {row["figure"]: row["better"] for row in rows} == {
        "delay": winner, "energy": winner, "leakage_mean": winner, "area": winner}


def test_better_equal_and_missing():
    assert kit_compare.better(1.0, 1.0) == "tie"
    assert kit_compare.better(None, 1.0) == ""


# ------------------------------------------------------------ merging runs
def test_merge_keeps_other_cells_and_sides():
    first = [side("kisma__inv_1", "kisma__inv_1", "kisma", TT, 1.0),
             side("kisma__inv_1", "sky130_fd_sc_hd__inv_1", "kit", TT, 2.0)]
    rows, details = kit_compare.merge([], [], first, [TT, SS])

    kit_only = [side("kisma__nand3_1", "sky130_fd_sc_hd__nand3_1", "kit", TT, 2.0)]
    rows, details = kit_compare.merge(rows, details, kit_only, [TT, SS])
    inv = [row for row in rows if row["cell"] == "kisma__inv_1"]
    nand = [row for row in rows if row["cell"] == "kisma__nand3_1"]
    assert len(inv) == 4 and all(row["better"] == "kisma" for row in inv)
    assert len(nand) == 4 and all(row["kisma"] == "" and row["better"] == "" for row in nand)

    kisma_later = [side("kisma__nand3_1", "kisma__nand3_1", "kisma", TT, 3.0)]
    rows, details = kit_compare.merge(rows, details, kisma_later, [TT, SS])
    nand = {row["figure"]: row for row in rows if row["cell"] == "kisma__nand3_1"}
    assert nand["delay"]["kit"] == "400" and nand["delay"]["kisma"] == "600"
    assert all(row["better"] == "kit" for row in nand.values())
    assert {row["cell"] for row in details} == {
        "kisma__inv_1", "sky130_fd_sc_hd__inv_1", "kisma__nand3_1", "sky130_fd_sc_hd__nand3_1"}


def test_results_file_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("cell,corner,figure\nkisma__inv_1,tt_025C_0v40,delay\n")
    with pytest.raises(CompareError, match="columns"):
        kit_compare.read_table(path, kit_compare.CSV_FIELDS)


# ------------------------------------------------------------ LEF SIZE
def test_lef_size_takes_the_macro_not_the_site():
    assert kit_compare.lef_size(CASES / "good.lef", "kisma__inv_1") == (1.38, 5.44)
    assert kit_compare.lef_size(CASES / "good.lef", "kisma__nand3_1") == (2.3, 5.44)


def test_lef_size_missing_macro():
    with pytest.raises(CompareError, match="no MACRO kisma__nor3_1"):
        kit_compare.lef_size(CASES / "good.lef", "kisma__nor3_1")


def test_lef_size_garbled():
    with pytest.raises(CompareError, match="cannot read"):
        kit_compare.lef_size(CASES / "garbled.lef", "kisma__inv_1")


def test_lef_size_absent():
    with pytest.raises(CompareError, match="has no SIZE"):
        kit_compare.lef_size(CASES / "nosize.lef", "kisma__inv_1")


def test_kit_lef_inverter():
    width, height = kit_compare.lef_size(kit_compare.pdk_path(kit_compare.KIT_LEF),
                                         "sky130_fd_sc_hd__inv_1")
    assert width * height == pytest.approx(3.7536)


# ------------------------------------------------------------ cells and inputs
def test_unknown_cell_fails(capsys):
    with pytest.raises(CompareError, match="no kit cell"):
        kit_compare.kit_pair("kisma__bogus_1")
    assert kit_compare.main(["kisma__bogus_1"]) == 1
    assert "no kit cell" in capsys.readouterr().err


def test_made_up_kit_cell_fails(monkeypatch, capsys):
    assert kit_compare.main(["nokit_inv_1"]) == 1
    with pytest.raises(CompareError, match="no MACRO nokit_inv_1"):
        kit_compare.lef_size(kit_compare.pdk_path(kit_compare.KIT_LEF), "nokit_inv_1")

    monkeypatch.setitem(kit_compare.PAIRS, "kisma__inv_1", ("nokit_inv_1", "inv"))
    capsys.readouterr()
    assert kit_compare.main(["--side", "kit", "kisma__inv_1"]) == 1
    assert "nokit_inv_1" in capsys.readouterr().err


def test_missing_netlist_fails_before_ngspice(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(kit_compare, "EXTRACTED", tmp_path / "extracted")
    out = tmp_path / "out"
    out.mkdir()
    assert kit_compare.main(["--out", str(out), "--work", str(tmp_path / "work"),
                             "kisma__inv_1"]) == 1
    assert "signoff extract" in capsys.readouterr().err
    assert not any(out.iterdir())
    assert not (tmp_path / "work").exists()


def test_netlist_without_the_cell_fails():
    with pytest.raises(CompareError, match="no subcircuit"):
        kit_compare.read_netlist(CASES / "nor3.spice", "nokit_inv_1")


def test_ports_and_inputs():
    ports, _ = kit_compare.read_netlist(CASES / "nor3.spice", "nokit_nor3_1")
    assert kit_compare.signal_inputs(ports, "nokit_nor3_1") == ["A", "B", "C"]
    with pytest.raises(CompareError, match="no port VPB"):
        kit_compare.signal_inputs(["A", "VGND", "VNB", "VPWR", "Y"], "nokit_inv_1")


# ------------------------------------------------------------ leakage check devices
def test_solo_devices_of_a_nor():
    _, devices = kit_compare.read_netlist(CASES / "nor3.spice", "nokit_nor3_1")
    lines, label, kind = kit_compare.solo_devices(devices, "nor", ["A", "B", "C"])
    assert (label, kind) == ("A0B0C0", "nfet")
    assert [line.split()[:5] for line in lines] == [
        ["X2_solo", "solo_vdd", "solo_gate", "0", "0"],
        ["X3_solo", "0", "solo_gate", "solo_vdd", "0"],
        ["X5_solo", "0", "solo_gate", "solo_vdd", "0"]]


def test_solo_devices_of_a_schmitt_inverter():
    # With A high the feedback pFET holds pmid low and the stack holds nmid
    # low, so the leakage runs through the rail-side pFET and the feedback nFET
    _, devices = kit_compare.read_netlist(CASES / "schmitt.spice", "nokit_stinv_1")
    lines, label, kind = kit_compare.solo_devices(devices, "inv", ["A"])
    assert (label, kind) == ("A1", "pfet")
    assert [line.split()[:5] for line in lines] == [
        ["X2_solo", "solo_vdd", "0", "0", "0"],
        ["X3_solo", "0", "solo_gate", "solo_vdd", "solo_vdd"]]


def test_solo_devices_refuse_a_stack():
    _, devices = kit_compare.read_netlist(CASES / "stacked.spice", "nokit_nand2_1")
    with pytest.raises(CompareError, match="not parallel"):
        kit_compare.solo_devices(devices, "nand", ["A", "B"])


# ------------------------------------------------------------ period search
def fake_transient(settle_from, delay, calls):
    def measure(half):
        calls.append(half)
        if half < settle_from:
            return {}
        return values(VDD, 0.0) | {"t_rise": delay, "t_fall": delay / 2}
    return measure


def test_period_search_within_its_count():
    # 1, 4, 16 do not settle, 64 settles with a delay of 6.4 and so aims at
    # round_up(64) = 100, which settles: five transients
    calls = []
    half, found, runs = kit_compare.find_period(fake_transient(64, 6.4, calls), 1, VDD, limit=5)
    assert (half, runs) == (100, 5)
    assert calls == [1, 4, 16, 64, 100]
    assert found["t_rise"] == 6.4


def test_period_search_gives_up_just_past_its_count():
    calls = []
    with pytest.raises(CompareError, match="did not settle within 4"):
        kit_compare.find_period(fake_transient(64, 6.4, calls), 1, VDD, limit=4)
    assert calls == [1, 4, 16, 64]


def test_period_search_gives_up_when_never_settled():
    calls = []
    with pytest.raises(CompareError, match="did not settle"):
        kit_compare.find_period(fake_transient(math.inf, 1.0, calls), 1e-6, VDD)
    assert len(calls) == kit_compare.SEARCH_RUNS


def test_period_search_keeps_the_longer_settled_period():
    # settles only from 16; ten delays give 10, which does not settle
    calls = []
    half, _, runs = kit_compare.find_period(fake_transient(16, 1.0, calls), 16, VDD)
    assert (half, runs, calls) == (16, 2, [16, 10])


def test_round_up():
    assert [kit_compare.round_up(v) for v in (4.558e-6, 2e-4, 2.0000001e-4, 0.7)] == \
        pytest.approx([5e-6, 2e-4, 5e-4, 1.0])


# ------------------------------------------------------------ estimates
def test_edge_estimate_step_limited():
    # rate 0.32 V / 100 ns, so 62.5 ns to the rail and tau = 10 ns for 32 mV;
    # the step response 2 fC / 10 nA = 200 ns is longer than tau
    estimate = kit_compare.edge_estimate(2e-15, 1e-8, 0.032, 100e-9, VDD)
    assert estimate == pytest.approx(62.5e-9 - 10e-9 + 200e-9)


def test_edge_estimate_input_limited():
    # rate 320 V/s, 625 us to the rail, tau = 100 us, step 10 us
    estimate = kit_compare.edge_estimate(1e-15, 1e-10, 0.032, 1e-3, VDD)
    assert estimate == pytest.approx(625e-6 + 100e-6 * math.log(0.1))


def test_gate_slope():
    assert kit_compare.gate_slope(1e-9, 1e-9 * math.exp(-5), 0.2, "x") == pytest.approx(0.04)
    with pytest.raises(CompareError):
        kit_compare.gate_slope(1e-9, 2e-9, 0.2, "x")


def test_hand_check_limits():
    limit = kit_compare.CHECK_RATIO
    assert kit_compare.within(limit * 0.999, 1.0)
    assert not kit_compare.within(limit * 1.001, 1.0)
    assert kit_compare.within(1.0, limit * 0.999)
    assert not kit_compare.within(1.0, limit * 1.001)
    assert not kit_compare.within(1.0, -1.0)


def test_options_come_from_the_configuration():
    options, corners = kit_compare.load_config(kit_compare.CONFIG)
    assert kit_compare.scaled_options(options, 100) == \
        " ".join(f"{name}={kit_compare.option_value(options, name) / 100:g}"
                 for name in ("gmin", "abstol"))
    assert corners[SS]["process"] == "ss" and corners[SS]["temp"] == -40
    with pytest.raises(CompareError, match="no gmin"):
        kit_compare.option_value("abstol=1e-16 method=gear", "gmin")


def test_unknown_corner_fails():
    _, corners = kit_compare.load_config(kit_compare.CONFIG)
    with pytest.raises(CompareError, match="unknown corner"):
        kit_compare.corner_of(corners, "xx_025C_0v40")


# ------------------------------------------------------------ checks that apply
def check_details(state="A1", unresolved="none", fall=100.0):
    return [("check_fall_estimate", "ns", fall), ("check_rise_estimate", "ns", 110.0),
            ("check_energy_estimate", "fJ", 2.0), ("check_leakage_state", "", state),
            ("check_leakage_solo", "pA", 3.0), ("leakage_unresolved", "", unresolved)]


CHECK_FIGURES = {"delay_fall": 1e-7, "delay_rise": 1.1e-7, "energy": 2e-15,
                 "leakage_A0": 1e-12, "leakage_A1": 3e-12}


def test_every_check_applies_to_a_resolved_gate():
    pairs = kit_compare.check_pairs(CHECK_FIGURES, check_details())
    assert sorted(pairs) == ["energy", "fall delay", "leakage", "rise delay"]
    assert pairs["leakage"] == pytest.approx((3.0, 3.0))


def test_leakage_set_by_gmin_is_still_checked():
    pairs = kit_compare.check_pairs(CHECK_FIGURES, check_details(unresolved="A0 A1 mean"))
    assert pairs["leakage"] == pytest.approx((3.0, 3.0))


def test_schmitt_delay_has_no_estimate():
    pairs = kit_compare.check_pairs(CHECK_FIGURES,
                                    check_details(fall=kit_compare.NOT_APPLICABLE))
    assert "fall delay" not in pairs and "rise delay" in pairs


def test_kit_inverter_of_a_schmitt_cell_is_run_as_an_inverter():
    assert kit_compare.plan(["kisma__stinv_1"], "both") == [
        ("kisma__stinv_1", "kisma__stinv_1", "kisma", "schmitt"),
        ("kisma__stinv_1", "sky130_fd_sc_hd__inv_1", "kit", "inv")]
