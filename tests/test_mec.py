# ======================================================================
# test_mec.py               pytest suite for study/sizing/mec.py
# ======================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import mec  # noqa: E402

VDD = 1.0
VIN = np.linspace(0.0, VDD, 4001)
SAMPLE = VIN[1] - VIN[0]


# ------------------------------------------------------------ transfer curves
def step(threshold, vin=VIN, vdd=VDD):
    return np.where(vin < threshold, vdd, 0.0)


def ramp(start, stop, vin=VIN, vdd=VDD):
    return np.clip(vdd * (stop - vin) / (stop - start), 0.0, vdd)


def linear(gain, vm, vin=VIN):
    return vm - gain * (vin - vm)


# ------------------------------------------------------------ hand-worked cases
def test_step_pair_at_half_supply():
    vdd = 0.4
    vin = np.linspace(0.0, vdd, 401)
    vout = step(vdd / 2, vin, vdd)
    assert mec.mec(vin, vout) == pytest.approx(vdd / 2, abs=2 * vdd / 400)
    assert mec.switching_point(vin, vout) == pytest.approx(vdd / 2, abs=vdd / 400)


def test_ramp_switching_point():
    # 2.5 (0.6 - v) = v gives v = 1.5 / 3.5
    assert mec.switching_point(VIN, ramp(0.2, 0.6)) == pytest.approx(3 / 7, abs=1e-9)


# A is a ramp from (0.2, 1) to (0.6, 0), plotted as y = fa(x).  B is a ramp
# from 0.4 to 0.8, plotted mirrored as x = fb(y), so it reaches x = 0 at
# y = 0.8 and x = 1 at y = 0.4.
#   upper-left:  B leaves x = 0 at y = 0.8 and A is still at y = 1 up to
#                x = 0.2, so the square [0, 0.2] x [0.8, 1.0] fits, side 0.2.
#   lower-right: A reaches y = 0 at x = 0.6 and B is at x = 1 up to y = 0.4,
#                so the square [0.6, 1.0] x [0, 0.4] fits, side 0.4.
# On the sloped parts the gap along y = x + c is (2.1 c - 0.7) / 4.9, which is
# largest in size at the ends of the slopes (c = 0.8 and c = -0.6), so no
# square is larger.  The MEC is the smaller wing, 0.2.
PWL_A = ramp(0.2, 0.6)
PWL_B = ramp(0.4, 0.8)


def test_asymmetric_pair_wings():
    upper_left, lower_right = mec.wings(VIN, PWL_A, PWL_B)
    assert upper_left == pytest.approx(0.2, abs=2 * SAMPLE)
    assert lower_right == pytest.approx(0.4, abs=2 * SAMPLE)


@pytest.mark.parametrize("first, second", [(PWL_A, PWL_B), (PWL_B, PWL_A)],
                         ids=["a-b", "b-a"])
def test_asymmetric_pair_takes_smaller_wing(first, second):
    assert mec.mec(VIN, first, second) == pytest.approx(0.2, abs=2 * SAMPLE)


def test_swapped_pair_swaps_wings():
    forward = mec.wings(VIN, PWL_A, PWL_B)
    backward = mec.wings(VIN, PWL_B, PWL_A)
    assert backward == pytest.approx(forward[::-1], abs=2 * SAMPLE)


def test_square_search_agrees():
    search = mec.wings_by_search(VIN, PWL_A, PWL_B)
    assert search == pytest.approx((0.2, 0.4), abs=2 * SAMPLE)


def test_selftest_passes(capsys):
    assert mec.selftest() == 0


# ------------------------------------------------------------ monostable pairs
# With a gain below 1 the curve and its mirror cross only once, at VM, so
# there is no second stable state and no wing.
@pytest.mark.parametrize("gain, vm", [(0.5, 0.5), (0.8, 0.4)])
def test_monostable_pair_gives_zero(gain, vm):
    vout = linear(gain, vm)
    assert mec.wings(VIN, vout, vout) == (0.0, 0.0)
    assert mec.mec(VIN, vout) == 0.0


def test_monostable_mixed_pair_gives_zero():
    assert mec.mec(VIN, linear(0.5, 0.5), linear(0.9, 0.5)) == 0.0


# ------------------------------------------------------------ garbled curves
GOOD = ramp(0.2, 0.6)


@pytest.mark.parametrize("vin, vout, message", [
    ([], [], "at least 2"),
    (VIN, GOOD[:-1], "points but vin holds"),
    (VIN[:-1], GOOD, "points but vin holds"),
    (VIN, np.where(VIN > 0.5, np.nan, GOOD), "NaN"),
    (np.where(VIN > 0.5, np.nan, VIN), GOOD, "NaN"),
    (VIN[::-1], GOOD, "increase strictly"),
    (np.concatenate([VIN[:10], VIN[9:]]), np.concatenate([GOOD[:10], GOOD[9:]]),
     "increase strictly"),
    (np.concatenate([VIN[:2000], VIN[1990:]]), np.concatenate([GOOD[:2000], GOOD[1990:]]),
     "increase strictly"),
    (np.vstack([VIN, VIN]), np.vstack([GOOD, GOOD]), "one-dimensional"),
], ids=["empty", "short vout", "short vin", "nan vout", "nan vin", "reversed",
        "repeated point", "backward step", "two-dimensional"])
@pytest.mark.parametrize("measure", [mec.mec, mec.switching_point])
def test_garbled_curve_raises(measure, vin, vout, message):
    with pytest.raises(ValueError, match=message):
        measure(vin, vout)


def test_mismatched_second_curve_raises():
    with pytest.raises(ValueError, match="points but vin holds"):
        mec.wings(VIN, GOOD, GOOD[:-5])


def test_rising_curve_raises():
    with pytest.raises(ValueError, match="not an inverter"):
        mec.mec(VIN, VIN.copy())


def test_curve_that_never_switches_raises():
    with pytest.raises(ValueError, match="never falls"):
        mec.switching_point(VIN, np.full_like(VIN, VDD + 0.1))


# ------------------------------------------------------------ raw files
def raw_bytes(names, rows, points=None):
    header = ["Title: * test", "Date: none", "Plotname: DC transfer characteristic",
              "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    return ("\n".join(header) + "\nBinary:\n").encode("ascii") + data


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "dc.raw"
    path.write_bytes(raw_bytes(["v(v-sweep)", "V(A)", "v(y)"],
                               [[0.0, 0.0, 0.4], [0.2, 0.2, 0.2], [0.4, 0.4, 0.0]]))
    vectors = mec.read_raw(path)
    assert sorted(vectors) == ["v(a)", "v(v-sweep)", "v(y)"]
    assert list(vectors["v(a)"]) == [0.0, 0.2, 0.4]
    assert list(vectors["v(y)"]) == [0.4, 0.2, 0.0]


def test_raw_file_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        mec.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("cut, message", [
    (-8, "truncated"),
    (-1, "truncated"),
    (None, "Binary"),
], ids=["one value short", "one byte short", "header only"])
def test_raw_file_truncated(tmp_path, cut, message):
    blob = raw_bytes(["v(a)", "v(y)"], [[0.0, 0.4], [0.2, 0.2], [0.4, 0.0]])
    if cut is None:
        blob = blob[:blob.index(b"Variables:")]
    else:
        blob = blob[:cut]
    path = tmp_path / "dc.raw"
    path.write_bytes(blob)
    with pytest.raises(ValueError, match=message):
        mec.read_raw(path)


def test_raw_file_empty(tmp_path):
    path = tmp_path / "dc.raw"
    path.write_bytes(b"")
    with pytest.raises(ValueError, match="Binary"):
        mec.read_raw(path)


def test_raw_file_with_wrong_variable_count(tmp_path):
    blob = raw_bytes(["v(a)", "v(y)"], [[0.0, 0.4], [0.4, 0.0]])
    blob = blob.replace(b"No. Variables: 2", b"No. Variables: 3")
    path = tmp_path / "dc.raw"
    path.write_bytes(blob)
    with pytest.raises(ValueError, match="variables"):
        mec.read_raw(path)
