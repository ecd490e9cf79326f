# ======================================================================
# test_mismatch.py          hold and switch counts under mismatch
# ======================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import hysteresis  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402
import test_hysteresis  # noqa: E402
from mismatch import MismatchError  # noqa: E402

VDD = 0.40
FLOP = "kisma__dfrlc_1"
SCHMITT = "kisma__stinv_1"
EXTRACTED = ROOT / "build" / "extracted"
JOBS = len(os.sched_getaffinity(0))

# The bench's ramp at fs lags the DC sweep by about 3 mV on the rise and
# 6 mV on the fall, in the ramp's own direction. The bench's counts read
# settled levels and do not depend on that lag.
DC_TOLERANCE_MV = 10.0


def corner(label="fs_025C_0v40", mismatch_on=True):
    return mismatch.Corner(label, label[:2], 25, VDD, "gmin=1e-16", mismatch_on)


# ------------------------------------------------------------ flop judge
def flop_levels(off=None):
    """Every check at its rail, with off = (check, net, fraction of VDD) moved off it."""
    levels = []
    for index, check in enumerate(mismatch.FLOP_CHECKS):
        row = {net: mismatch.flop_expected(check, net) * VDD for net in mismatch.FLOP_NETS}
        for where in off or []:
            if where[0] == index:
                net, share = where[1], where[2]
                rail = mismatch.flop_expected(check, net)
                row[net] += share * VDD * (1 if rail == 0 else -1)
        levels.append(row)
    return levels


@pytest.mark.parametrize("share, fails", [(0.0999, False), (0.1001, True)])
def test_flop_level_just_inside_and_past_the_limit(share, fails):
    result = mismatch.flop_judge([flop_levels([(3, "q", share)])], VDD)[0]
    assert result["fails"] is fails
    assert result["worst"] == pytest.approx(share)
    assert result["where"] == "q, hold 1, CLK high, D low"


@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
def test_flop_worst_net_in_both_orders(first, second):
    result = mismatch.flop_judge([flop_levels([(0, "clkp", first), (1, "clkn", second)])],
                                 VDD)[0]
    assert result["worst"] == pytest.approx(max(first, second))
    assert result["where"] == ("clkn, clear, CLK high" if second > first
                               else "clkp, clear, CLK low")


def test_clock_phases_swapped_fail():
    levels = flop_levels()
    for row, check in zip(levels, mismatch.FLOP_CHECKS):
        row["clkn"], row["clkp"] = row["clkp"], row["clkn"]
    assert mismatch.flop_judge([levels], VDD)[0]["fails"]


def flop_values(count=1, checks=mismatch.FLOP_CHECKS, prefix=""):
    values = {}
    for k in range(count):
        for index, row in enumerate(flop_levels()[:len(checks)]):
            for net, level in row.items():
                values[f"{prefix}{net}_{k}_{index}"] = level
    return values


def test_missing_flop_value_refused():
    values = flop_values()
    del values["clkp_0_4"]
    with pytest.raises(MismatchError, match="ngspice gave no clkp_0_4"):
        mismatch.flop_levels(values, 1, mismatch.FLOP_CHECKS, corner())


def test_flop_value_outside_the_supply_refused():
    values = flop_values()
    values["q_0_2"] = 0.5
    with pytest.raises(MismatchError, match="outside the supply"):
        mismatch.flop_levels(values, 1, mismatch.FLOP_CHECKS, corner())


@pytest.mark.parametrize("gap, passes", [(0.0049, True), (0.0051, False)])
def test_operating_point_gap_just_inside_and_past(monkeypatch, tmp_path, gap, passes):
    values = flop_values()
    values.update(flop_values(checks=mismatch.FLOP_CHECKS[:mismatch.CLEAR_CHECKS],
                              prefix="op"))
    values["opclkp_0_0"] += gap * VDD
    monkeypatch.setattr(mismatch, "run", lambda *args: values)
    if passes:
        results, found = mismatch.bench(FLOP, [], corner(), 1, 1, 1, tmp_path, 1)
        assert found == pytest.approx(gap)
        assert not results[0]["fails"]
    else:
        with pytest.raises(MismatchError, match="differ by 0.51 % of VDD"):
            mismatch.bench(FLOP, [], corner(), 1, 1, 1, tmp_path, 1)


# ------------------------------------------------------------ Schmitt judge
def switch_row(low=VDD, high=0.0, back=VDD, up=0.3, down=0.2):
    return {"low": low, "high": high, "back": back, "ophigh": high, "up": up, "down": down}


@pytest.mark.parametrize("share, fails", [(0.0999, False), (0.1001, True)])
def test_schmitt_level_just_inside_and_past_the_limit(share, fails):
    result = mismatch.switch_judge([switch_row(high=share * VDD)], VDD)[0]
    assert result["fails"] is fails
    assert result["where"] == "Y low after the rise"


@pytest.mark.parametrize("edge", ["up", "down"])
def test_schmitt_that_never_crosses_fails(edge):
    result = mismatch.switch_judge([switch_row(**{edge: None})], VDD)[0]
    assert result["fails"]
    assert "never crosses" in result["where"]


def test_crossing_preset_read_as_none_and_outside_refused():
    values = {f"{what}_0": level for what, level in switch_row().items()}
    values["up_0"] = -1
    assert mismatch.switch_levels(values, 1, corner())[0]["up"] is None
    values["up_0"] = 0.5
    with pytest.raises(MismatchError, match="outside the ramp"):
        mismatch.switch_levels(values, 1, corner())


def result(sample, worst, up=None, down=None, fails=False):
    return {"sample": sample, "seed": 1, "copy": sample, "worst": worst, "where": "here",
            "fails": fails, "up": up, "down": down}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_extremes_in_both_orders(order):
    results = [result(0, 0.02, up=0.31, down=0.22), result(1, 0.07, up=0.36, down=0.18)]
    lines = mismatch.summary(SCHMITT, corner(), 2, 10, 1, results[::order], 0.0)
    text = "\n".join(lines)
    assert "worst_frac      = 0.0700" in text
    assert "ramp_rise_max_v = 0.3600" in text
    assert "ramp_fall_min_v = 0.1800" in text
    assert "failing         = 0" in text


def test_summary_counts_and_lists_failing_samples():
    results = [result(0, 0.02, up=0.3, down=0.2), result(1, 0.9, fails=True)]
    lines = mismatch.summary(SCHMITT, corner(), 2, 10, 1, results, 0.0)
    assert "failing         = 1" in lines
    assert lines[-1].startswith("fails sample 1 (seed 1, copy 1)")


# ------------------------------------------------------------ deck parts
def test_sessions_have_seeds_of_their_own():
    assert mismatch.chunks(25, 10, 3) == [(0, 10, 3), (10, 10, 4), (20, 5, 5)]
    with pytest.raises(MismatchError):
        mismatch.chunks(0, 10, 1)


def test_pwl_refuses_overlap_and_no_change():
    with pytest.raises(spice.StudyError, match="overlaps"):
        mismatch.pwl(0, [(1, 1), (1.001, 0)], VDD, 1.0)
    with pytest.raises(spice.StudyError, match="leaves the level as it is"):
        mismatch.pwl(0, [(1, 0)], VDD, 1.0)


def test_values_go_to_their_file_and_append():
    lines = mismatch.written([f"v{k}" for k in range(20)], per_line=16)
    assert lines[0].endswith(f"> {mismatch.VALUES}") and ">>" not in lines[0]
    assert lines[1].endswith(f">> {mismatch.VALUES}")
    assert mismatch.written(["a"], append=True) == [f"print a >> {mismatch.VALUES}"]


def test_missing_or_wrong_netlist_refused(tmp_path):
    with pytest.raises(MismatchError, match="is missing"):
        mismatch.netlists(FLOP, tmp_path / "nokit.spice", tmp_path / "nokit.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt something A Y\n.ends\n")
    with pytest.raises(MismatchError, match="holds no subcircuit kisma__dfrlc_1"):
        mismatch.netlists(FLOP, other, other)


def test_unknown_corner_refused():
    with pytest.raises(MismatchError, match="is not a corner"):
        mismatch.corner("nokit_025C_0v40")


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    code = mismatch.main([FLOP, "--netlist", str(tmp_path / "nokit.spice"),
                          "--work", str(tmp_path)])
    assert code == 2
    assert "is missing" in capsys.readouterr().err


# ------------------------------------------------------------ seeds
# Two sessions with one seed must draw alike, and another seed otherwise
def seed_currents(folder, seed):
    circuit = "\n".join(mismatch.head("seed check", corner()) + [
        "vg g 0 0.4", "va a 0 0.2", "vb b 0 0.2",
        "xa a g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
        "xb b g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15", ".end"]) + "\n"
    control = ["op", "let ia = i(va)", "let ib = i(vb)"] + mismatch.written(["ia", "ib"])
    values = mismatch.run(folder, circuit, control, seed)
    return values["ia"], values["ib"]


def test_a_seed_repeats_its_draws(tmp_path):
    with ThreadPoolExecutor(3) as pool:
        first, again, other = pool.map(lambda job: seed_currents(tmp_path / job[0], job[1]),
                                        [("a", 5), ("b", 5), ("c", 6)])
    assert first == again
    assert first[0] != first[1]
    assert other != first


# ------------------------------------------------------------ extracted cells
def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make extracts it before the tests run", pytrace=False)
    return path


def counts(tmp_path, cell, **options):
    files = mismatch.netlists(cell, extracted(cell), extracted(mismatch.LOAD))
    where = mismatch.corner("fs_025C_0v40", mismatch=options.get("mismatch", True))
    samples = options.get("samples", mismatch.SAMPLES[cell])
    results, gap = mismatch.bench(cell, files, where, samples, mismatch.CHUNK, 1, tmp_path,
                                  JOBS)
    print("\n".join(mismatch.summary(cell, where, samples, mismatch.CHUNK, 1, results, gap)))
    return results


@pytest.mark.miss("benches:mismatch_dfrlc_1")
def test_flop_holds_every_state_under_mismatch_at_fs(tmp_path):
    failing = [r for r in counts(tmp_path, FLOP) if r["fails"]]
    assert not failing, f"{len(failing)} samples leave Q, clkn or clkp off its rail"


# Session 53 holds sample 526 of the 1000-sample run at fs, which loses a
# captured 1 on the rising CLK edge
@pytest.mark.miss("benches:mismatch_dfrlc_1_race")
def test_flop_keeps_a_captured_one_in_session_53(tmp_path):
    files = mismatch.netlists(FLOP, extracted(FLOP), extracted(mismatch.LOAD))
    where = mismatch.corner("fs_025C_0v40")
    results, _ = mismatch.bench(FLOP, files, where, mismatch.CHUNK, mismatch.CHUNK, 53,
                                tmp_path, 1)
    failing = [r for r in results if r["fails"]]
    assert not failing, "; ".join(f"copy {r['copy']}: {r['where']}" for r in failing)


@pytest.mark.miss("benches:mismatch_stinv_1")
def test_schmitt_switches_both_ways_under_mismatch_at_fs(tmp_path):
    failing = [r for r in counts(tmp_path, SCHMITT) if r["fails"]]
    assert not failing, f"{len(failing)} samples do not switch both ways"


# The switching points that the ramp gives without mismatch must agree
# with the hysteresis bench's DC sweeps at the same corner
def test_schmitt_ramp_agrees_with_dc_sweep(tmp_path):
    where = mismatch.corner("fs_025C_0v40", mismatch=False)
    dc = {"options": where.options, "process": where.process, "vdd": where.vdd,
          "temp": where.temp}
    with ThreadPoolExecutor(2) as pool:
        sweep = pool.submit(test_hysteresis.run_ngspice, tmp_path / "dc",
                            test_hysteresis.bench_deck(dc, extracted(SCHMITT)))
        ramp = pool.submit(counts, tmp_path / "ramp", SCHMITT, mismatch=False, samples=1)
        sweep.result()
        found = ramp.result()[0]
    rise, fall = hysteresis.switching_points(tmp_path / "dc", "stinv_1", where.vdd)
    assert abs(found["up"] - rise) * 1e3 < DC_TOLERANCE_MV, \
        f"rising point {found['up'] * 1e3:.2f} mV on the ramp, {rise * 1e3:.2f} mV in DC"
    assert abs(found["down"] - fall) * 1e3 < DC_TOLERANCE_MV, \
        f"falling point {found['down'] * 1e3:.2f} mV on the ramp, {fall * 1e3:.2f} mV in DC"
