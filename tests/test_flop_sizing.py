# ======================================================================
# test_flop_sizing.py       pytest suite for study/sizing/flop.py
# ======================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flop_sizing"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import flop  # noqa: E402
import mec  # noqa: E402
import gates  # noqa: E402
import spice  # noqa: E402
from spice import StudyError  # noqa: E402

CELL = "kisma__dfrlc_1"
NETLIST = CASES / "flop.spice"
LABELS = ["tt_025C_0v40", "ss_n40C_0v40", "ff_125C_0v40", "sf_025C_0v40", "fs_025C_0v40"]
RETENTION = list(flop.RETENTION_POINTS)
TT, FF = flop.CHARGE_POINTS
LIMIT = {"master": 0.15, "slave": 0.15}
VDD = 0.40


# ------------------------------------------------------------ synthetic rows
def capture(vdd=VDD):
    """A capture result with Q exactly at the expected rail at every check."""
    return {"vdd": vdd,
            "levels": [expected * vdd for _, expected, _ in flop.CAPTURE_CHECKS],
            "energy_levels": [expected * vdd for _, expected in flop.ENERGY_CHECKS]}


def retention(vdd=VDD):
    cases = {(park, store): {what: store * vdd for what in ("stored", "low", "high", "final")}
             for park, store in flop.RETENTION_CASES}
    return {"vdd": vdd, "cases": cases}


def screen(failing=0, worst=0.02):
    return {"samples": flop.MISMATCH_SAMPLES, "failing": failing, "worst": worst,
            "where": "clkp, clear, CLK low", "gap": 0.0}


def row(name, charge=0.89, area=1.9, energy=1.2, mec=0.30, low=None, failing=0):
    """A candidate row that meets everything, with (corner, loop) -> MEC overrides in low."""
    figures = {label: {"master": mec, "slave": mec} for label in LABELS}
    for (label, loop), value in (low or {}).items():
        figures[label][loop] = value
    return {"name": name, "area": area, "mec": figures, "mismatch": screen(failing),
            "capture": {label: capture() for label in LABELS},
            "retention": {label: retention() for label in RETENTION},
            "charge": {TT: (charge * 0.8, charge * 0.8), FF: (charge, charge - 0.001)},
            "energy": {label: energy for label in LABELS}}


def pick(rows):
    return flop.choose(rows, LIMIT, LABELS, RETENTION, FF, TT)["name"]


# ------------------------------------------------------------ choice rule
@pytest.mark.parametrize("order", [0, 1])
def test_least_clock_charge_wins(order):
    # the lower charge has the larger area and energy, so only the charge can pick it
    low = row("low", charge=0.80, area=2.2, energy=2.0)
    high = row("high", charge=0.95, area=1.5, energy=1.0)
    rows = [low, high] if order == 0 else [high, low]
    assert pick(rows) == "low"


@pytest.mark.parametrize("order", [0, 1])
def test_charges_apart_by_more_than_the_step_are_not_equal(order):
    low = row("low", charge=0.890, area=2.0)
    high = row("high", charge=0.890 + 1.5 * flop.CHARGE_STEP_FF, area=1.8)
    assert pick([low, high] if order == 0 else [high, low]) == "low"


@pytest.mark.parametrize("order", [0, 1])
def test_equal_charge_goes_to_smaller_area(order):
    small = row("small", charge=0.8905, area=1.85, energy=1.3)
    large = row("large", charge=0.8895, area=1.93, energy=1.1)
    assert pick([small, large] if order == 0 else [large, small]) == "small"


@pytest.mark.parametrize("order", [0, 1])
def test_equal_charge_and_area_go_to_lower_energy(order):
    frugal = row("frugal", energy=1.10)
    hungry = row("hungry", energy=1.30)
    assert pick([frugal, hungry] if order == 0 else [hungry, frugal]) == "frugal"


@pytest.mark.parametrize("order", [0, 1])
def test_failing_candidate_is_never_chosen(order):
    cheap = row("cheap", charge=0.70, area=1.5, low={("fs_025C_0v40", "slave"): 0.149})
    costly = row("costly", charge=1.30, area=2.5)
    assert pick([cheap, costly] if order == 0 else [costly, cheap]) == "costly"


def test_no_passing_candidate_stops_the_study():
    rows = [row("a", low={("sf_025C_0v40", "master"): 0.10}),
            row("b", low={("tt_025C_0v40", "slave"): 0.0})]
    with pytest.raises(StudyError, match="none of the 2 candidates"):
        pick(rows)


# ------------------------------------------------------------ loop limit
@pytest.mark.parametrize("loop", ["master", "slave"])
@pytest.mark.parametrize("label", LABELS)
@pytest.mark.parametrize("value, met", [(0.149, False), (0.151, True)])
def test_loop_mec_just_past_the_limit(loop, label, value, met):
    candidate = row("one", low={(label, loop): value})
    found = flop.failures(candidate, LIMIT, LABELS, RETENTION)
    assert (not found) is met
    if not met:
        assert found == [f"{label}: {loop} loop MEC 0.149 VDD under 0.15"]


def test_loop_without_inverter_curves_fails():
    candidate = row("one", low={("fs_025C_0v40", "master"): None})
    candidate["mec"]["fs_025C_0v40"]["faults"] = {"master": "with D = 0, vout a rises"}
    found = flop.failures(candidate, LIMIT, LABELS, RETENTION)
    assert found == ["fs_025C_0v40: master loop curves are not inverter curves "
                     "(with D = 0, vout a rises)"]


def test_rising_curve_gives_no_margin():
    vin = np.linspace(0.0, VDD, flop.STEPS + 1)
    good = VDD / (1 + np.exp((vin - VDD / 2) / 0.01))
    glitch = good.copy()
    glitch[190] = glitch[189] + 0.01
    curves = {(loop, d, net): good for loop, nets in (("master", ("m1", "m2")),
                                                      ("slave", ("s1", "s2")))
              for d in "01" for net in nets}
    curves[("master", "0", "m1")] = glitch
    detail, worst, faults = flop.loop_figures(vin, curves)
    assert worst["master"] is None and detail[("master", "1")] > 0.15 * VDD
    assert worst["slave"] == pytest.approx(detail[("slave", "0")])
    assert list(faults) == ["master"] and faults["master"].startswith("with D = 0")


# ------------------------------------------------------------ output rail
@pytest.mark.parametrize("share, met", [(0.0099, True), (0.0101, False)])
def test_q_just_inside_and_past_the_output_rail(share, met):
    candidate = row("one")
    candidate["capture"]["fs_025C_0v40"]["levels"][1] -= share * VDD
    found = flop.failures(candidate, LIMIT, LABELS, RETENTION)
    assert (not found) is met
    if not met:
        assert found == [f"fs_025C_0v40: capture 1 at 3 H: Q {1e3 * share * VDD:.1f} mV off "
                         "its rail"]


def test_a_q_that_fails_its_function_is_not_also_off_its_rail():
    candidate = row("one")
    candidate["capture"]["fs_025C_0v40"]["levels"][1] -= 0.2 * VDD
    found = flop.failures(candidate, LIMIT, LABELS, RETENTION)
    assert len(found) == 1 and "capture 1 at 3 H: Q 320 mV" in found[0]


# ------------------------------------------------------------ mismatch screen
@pytest.mark.parametrize("failing, met", [(0, True), (1, False)])
def test_one_failing_mismatch_sample_rejects(failing, met):
    found = flop.failures(row("one", failing=failing), LIMIT, LABELS, RETENTION)
    assert (not found) is met
    if not met:
        assert found[0].startswith(f"fs_025C_0v40 mismatch: 1 of {flop.MISMATCH_SAMPLES} "
                                   "samples")


@pytest.mark.parametrize("order", [0, 1])
def test_lower_charge_that_fails_mismatch_is_not_chosen(order):
    low = row("low", charge=0.80, failing=2)
    high = row("high", charge=0.95)
    assert pick([low, high] if order == 0 else [high, low]) == "high"


def fewest(rows):
    return flop.fewest_mismatch_failures(rows, LIMIT, LABELS, RETENTION, FF, TT)["name"]


@pytest.mark.parametrize("order", [0, 1])
def test_without_a_passing_row_the_fewest_mismatch_failures_are_taken(order):
    # the row with more failures has the lower charge, so only the count can pick
    two = row("two", charge=0.95, failing=2)
    nine = row("nine", charge=0.80, failing=9)
    rows = [two, nine] if order == 0 else [nine, two]
    with pytest.raises(StudyError, match="none of the 2 candidates meets every requirement"):
        pick(rows)
    assert fewest(rows) == "two"


@pytest.mark.parametrize("order", [0, 1])
def test_equal_mismatch_failures_go_by_clock_charge(order):
    low = row("low", charge=0.80, failing=2)
    high = row("high", charge=0.95, failing=2)
    assert fewest([low, high] if order == 0 else [high, low]) == "low"


def test_a_row_that_fails_nominally_is_never_the_fewest():
    broken = row("broken", failing=0, low={("tt_025C_0v40", "slave"): 0.0})
    broken["mismatch"] = None
    assert fewest([broken, row("two", failing=2)]) == "two"
    with pytest.raises(StudyError, match="none of the 1 candidates meets the nominal"):
        fewest([broken])


def test_a_row_without_its_screen_is_an_error():
    candidate = row("one")
    candidate["mismatch"] = None
    with pytest.raises(StudyError, match="has no mismatch screen"):
        flop.failures(candidate, LIMIT, LABELS, RETENTION)


def test_a_row_that_fails_nominally_needs_no_screen():
    candidate = row("one", low={("tt_025C_0v40", "slave"): 0.0})
    candidate["mismatch"] = None
    assert flop.failures(candidate, LIMIT, LABELS, RETENTION)


def test_missing_corner_is_an_error():
    candidate = row("one")
    del candidate["mec"]["ss_n40C_0v40"]
    with pytest.raises(StudyError, match="no mec result at ss_n40C_0v40"):
        flop.failures(candidate, LIMIT, LABELS, RETENTION)


def test_limits_and_stretch_points_from_the_configuration():
    assert flop.loop_limits("dfrlc_1", spice.CONFIG) == {"master": 0.15, "slave": 0.15}
    points = flop.points(spice.corners())
    assert [p[0] for p in points] == LABELS
    stretch = flop.stretch_points("dfrlc_1", points, spice.CONFIG)
    assert [p[0] for p in stretch] == ["tt_025C_0v30", "fs_125C_0v40", "sf_n40C_0v40"]
    assert all(label in flop.HALF_PERIOD for label, _, _, _ in points + stretch)
    with pytest.raises(StudyError, match="no spec row for loop.nokit_1_master_mec_frac"):
        flop.loop_limits("nokit_1", spice.CONFIG)


# ------------------------------------------------------------ settling
def test_settle_check_fails_when_q_never_reaches_ninety_percent():
    result = capture()
    ones = [k for k, (_, expected, _) in enumerate(flop.CAPTURE_CHECKS) if expected]
    for k in ones:
        result["levels"][k] = 0.359
    found = flop.capture_failures(result)
    assert len(found) == len(ones)
    assert found[0] == "capture 1 at 3 H: Q 359 mV"
    for k in ones:
        result["levels"][k] = 0.361
    assert flop.capture_failures(result) == []


@pytest.mark.parametrize("level, expected, ok", [
    (0.361, 1, True), (0.359, 1, False), (0.039, 0, True), (0.041, 0, False),
])
def test_settled_within_ten_percent(level, expected, ok):
    assert flop.settled(level, expected, VDD) is ok


def test_energy_bench_that_does_not_toggle_fails():
    result = capture()
    result["energy_levels"][1] = 0.026
    assert flop.capture_failures(result) == ["energy bench Q 26 mV at 11.75 H, expected 1"]


def test_capture_with_a_level_missing_is_an_error():
    result = capture()
    result["levels"].pop()
    with pytest.raises(StudyError, match="10 Q levels for 11 capture checks"):
        flop.capture_failures(result)


@pytest.mark.parametrize("what, value, ok", [("low", 0.35, False), ("low", 0.37, True),
                                             ("stored", 0.026, False)])
def test_retention_of_a_stored_one(what, value, ok):
    result = retention()
    result["cases"][("high", 1)][what] = value
    assert (not flop.retention_failures(result)) is ok


# ------------------------------------------------------------ netlist rewrite
def test_rewrite_sets_the_sizes_asked_for():
    text = NETLIST.read_text()
    sizes = {"XPT0": (0.42, 0.25), "XNC0": (0.64, 0.18), "XPQ": (0.55, 0.22)}
    new = flop.rewrite(text, CELL, sizes)
    found = {d[0]: (d[6], d[7]) for d in gates.read_devices(new, CELL)}
    before = {d[0]: (d[6], d[7]) for d in gates.read_devices(text, CELL)}
    for device, size in found.items():
        assert size == sizes.get(device, before[device])


def test_rewrite_renames_the_subcircuit():
    new = flop.rewrite(NETLIST.read_text(), CELL, {"XPM0": (0.42, 0.20)}, f"{CELL}_c07")
    assert f".subckt {CELL}_c07 CLK D RESET_B VGND VNB VPB VPWR Q" in new
    assert new.rstrip().endswith(f".ends {CELL}_c07")


def test_rewrite_refuses_an_unknown_device():
    with pytest.raises(StudyError, match="no device XPZ9 to resize"):
        flop.rewrite(NETLIST.read_text(), CELL, {"XPM0": (0.42, 0.20), "XPZ9": (0.42, 0.22)})


def test_rewrite_refuses_a_line_without_a_length(tmp_path):
    text = NETLIST.read_text().replace("XPQ Q s1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.42 "
                                       "l=0.15", "XPQ Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42")
    with pytest.raises(StudyError, match="XPQ has 1 w= and 0 l="):
        flop.rewrite(text, CELL, {"XPQ": (0.42, 0.22)})


def test_variant_carries_its_sizes_and_probe_ports():
    schematic = flop.Schematic(CELL, NETLIST)
    candidate = flop.Candidate(0.20, 0.25, 0.18, output=0.22, clock="wide")
    variant = flop.Variant(schematic, candidate, 3)
    found = {d[0]: (d[6], d[7]) for d in gates.read_devices(variant.text, variant.cell)}
    assert found["XPF1"] == (0.42, 0.20) and found["XPG2"] == (0.42, 0.25)
    assert found["XPT1"] == (0.42, 0.18) and found["XPQ"] == (0.42, 0.22)
    assert found["XPC0"] == (0.84, 0.15) and found["XNM0"] == (0.42, 0.15)
    assert gates.ports(variant.probe_text, variant.probe) == list(flop.PORTS) + list(flop.PROBED)
    assert flop.area(schematic, candidate) == pytest.approx(sum(w * l for w, l in found.values()))


def test_candidates_hold_the_drawn_netlist():
    found = flop.candidates()
    assert len(found) == len(set(found)) and len(found) < 40
    assert flop.committed(flop.Schematic(CELL, NETLIST), found) == flop.Candidate(0.22, 0.22, 0.22)
    assert flop.committed(flop.Schematic(CELL), found) in found


def test_netlist_outside_the_candidates_is_refused(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(flop.rewrite(NETLIST.read_text(), CELL, {"XPQ": (0.42, 0.30)}))
    with pytest.raises(StudyError, match="none of the candidates"):
        flop.committed(flop.Schematic(CELL, path), flop.candidates())


def test_missing_storage_net_is_refused(tmp_path):
    path = tmp_path / "renamed.spice"
    path.write_text(NETLIST.read_text().replace(" s2 ", " s9 "))
    with pytest.raises(StudyError, match="no net s2"):
        flop.Schematic(CELL, path)


# ------------------------------------------------------------ decks
def variants():
    schematic = flop.Schematic(CELL, NETLIST)
    return [flop.Variant(schematic, c, k) for k, c in
            enumerate([flop.Candidate(0.22, 0.22, 0.22), flop.Candidate(0.20, 0.20, 0.20)])]


def test_loop_deck_forces_one_net_per_copy():
    found = variants()
    point = ("fs_025C_0v40", "fs", 25, VDD)
    deck = flop.loop_deck(CELL, point, "gmin=1e-16 klu", found)
    copies = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(copies) == 16
    assert all(line.split()[1:].count("a") == 1 for line in copies)
    assert ".options gmin=1e-16 klu" in deck and "dc vin 0 0.4 0.002" in deck
    master = [line for line in copies if "_mm1_" in line]
    assert all(line.split()[1] == "vpwr" for line in master)


def test_pwl_edges_are_segmented_and_refuse_overlap():
    text = flop.pwl(0, [(2, 1), (3, 0)], VDD, 1e-5)
    values = [float(v) for v in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert len(times) == 1 + 2 * (flop.EDGE_SEGMENTS + 1)
    assert all(b >= a for a, b in zip(times, times[1:]))
    assert levels[flop.EDGE_SEGMENTS + 1] == pytest.approx(VDD)
    with pytest.raises(StudyError, match="overlap"):
        flop.pwl(0, [(2, 1), (2.01, 0)], VDD, 1e-5)


# ------------------------------------------------------------ ngspice output files
def write_raw(path, names, data):
    header = ["Title: test", "Date: today", "Plotname: DC transfer characteristic",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}",
              "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode()
                     + data.astype("<f8").tobytes())


def loop_raw(path, found, steps=flop.STEPS, cut=0):
    names = ["v(a)"] + [copy[6] for v in found for copy in flop.loop_copies(v, VDD)]
    vin = np.linspace(0.0, VDD, steps + 1)
    curve = VDD / (1 + np.exp((vin - VDD / 2) / 0.01))
    data = np.column_stack([vin] + [curve] * (len(names) - 1))
    write_raw(path, names, data)
    if cut:
        path.write_bytes(path.read_bytes()[:-cut])


def test_loop_raw_gives_the_figures(tmp_path):
    found = variants()
    loop_raw(tmp_path / "dc.raw", found)
    vin, curves = flop.read_loops(tmp_path / "dc.raw", found, VDD)
    detail, worst, faults = flop.loop_figures(vin, curves[found[1].key])
    assert faults == {}
    assert set(detail) == {(loop, d) for loop in flop.LOOPS for d in "01"}
    assert worst["master"] == pytest.approx(worst["slave"]) and worst["master"] > 0.15


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(StudyError, match="dc.raw is missing"):
        flop.read_loops(tmp_path / "dc.raw", variants(), VDD)


def test_garbled_raw_file_fails(tmp_path):
    loop_raw(tmp_path / "dc.raw", variants(), cut=12)
    with pytest.raises(StudyError, match="bytes of data"):
        flop.read_loops(tmp_path / "dc.raw", variants(), VDD)
    (tmp_path / "dc.raw").write_bytes(b"\x00\x17 not a raw file")
    with pytest.raises(StudyError, match="no 'Binary:' section"):
        flop.read_loops(tmp_path / "dc.raw", variants(), VDD)


def test_short_sweep_fails(tmp_path):
    loop_raw(tmp_path / "dc.raw", variants(), steps=100)
    with pytest.raises(StudyError, match="101 points"):
        flop.read_loops(tmp_path / "dc.raw", variants(), VDD)


def tran_log(found, charge=True):
    lines = []
    for name in flop.tran_names(found, charge):
        value = {"energy": -1e-14, "qrise": -3.6e-16, "qfall": 3.6e-16,
                 "leak": -5e-12}.get(name.split("_")[0], 0.4)
        lines.append(f"{name:20s}=  {value:e}")
    return "\n".join(lines) + "\n"


def test_tran_log_gives_the_figures():
    found = variants()
    results = flop.tran_results(tran_log(found), found, VDD, True, "deck")
    result = results[found[0].key]
    assert result["energy_fj"] == pytest.approx(2.0)
    assert result["charge_ff"] == pytest.approx((0.9, 0.9))
    assert result["leak"] == pytest.approx([5e-12] * len(flop.LEAK_SAMPLES))


def test_garbled_and_missing_tran_log_fail(tmp_path):
    found = variants()
    text = re.sub(r"^(qc_c01_4\s+=\s+).*$", r"\1nan", tran_log(found), flags=re.MULTILINE)
    assert "nan" in text
    with pytest.raises(StudyError, match="ngspice gave no qc_c01_4"):
        flop.tran_results(text, found, VDD, True, "deck")
    with pytest.raises(StudyError, match="ngspice.log is missing"):
        flop.read_log(tmp_path / "ngspice.log")


def test_energy_drawn_backwards_fails():
    found = variants()
    text = tran_log(found).replace("-1.000000e-14", "1.000000e-14")
    with pytest.raises(StudyError, match="which is no energy"):
        flop.tran_results(text, found, VDD, True, "deck")


def test_ac_charge_integrates_over_the_swing():
    steps = 20
    text = "".join(f"cclk_{k} = {0.6e-15 + (0.4e-15 if k == 10 else 0):e}\n"
                   for k in range(steps + 1))
    charge, curve = flop.ac_charge(text, VDD, "deck", steps)
    assert charge == pytest.approx(0.6 + 0.4 / steps)
    with pytest.raises(StudyError, match="ngspice gave no cclk_20"):
        flop.ac_charge(text.replace("cclk_20 =", "cclk_20 :"), VDD, "deck", steps)


# ------------------------------------------------------------ square search
def test_square_search_agrees_with_the_lines_on_a_step_pair():
    vin = np.linspace(0.0, 0.4, 201)
    curve = np.where(vin < 0.2, 0.4, 0.0)
    value = mec.mec(vin, curve, curve)
    assert flop.cross_check(vin, curve, curve, value, "step pair") == pytest.approx(value, abs=5e-4)


@pytest.mark.parametrize("offset", [+0.6e-3, -0.6e-3])
def test_a_margin_off_by_more_than_the_tolerance_stops_the_study(offset):
    vin = np.linspace(0.0, 0.4, 201)
    curve = np.clip(0.4 * (0.25 - vin) / 0.1, 0.0, 0.4)
    value = mec.mec(vin, curve, curve)
    with pytest.raises(StudyError, match="direct square search"):
        flop.cross_check(vin, curve, curve, value + offset, "ramp pair")
