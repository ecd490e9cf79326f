# ======================================================================
# mec.py                    switching point and butterfly noise margin
# ======================================================================

import sys

import numpy as np


# ---- ngspice raw file ------------------------------------------------------

def read_raw(path):
    """Vectors of a single-plot, real, binary ngspice raw file, by lower-case name."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no 'Binary:' section (truncated, or not a binary raw file)")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    count = points = None
    flags = ""
    names = []
    in_variables = False
    for line in header:
        if line.startswith("Flags:"):
            flags = line.split(":", 1)[1].strip()
        elif line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1].lower())

    # checks
    if count is None or points is None:
        raise ValueError(f"{path}: header lacks 'No. Variables' or 'No. Points'")
    if "complex" in flags:
        raise ValueError(f"{path}: complex data is not supported")
    if len(names) != count or count < 1 or points < 1:
        raise ValueError(f"{path}: header lists {len(names)} of {count} variables "
                         f"and {points} points")
    size = 8 * count * points
    found = len(blob) - marker - 8
    if found != size:
        raise ValueError(f"{path}: {found} bytes of data where {count} variables x {points} "
                         f"points need {size} (truncated, or more than one plot)")

    data = np.frombuffer(blob[marker + 8:], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data holds NaN or infinite values")
    return {name: data[:, index] for index, name in enumerate(names)}


# ---- input checks ----------------------------------------------------------

def curves(vin, *vouts):
    """Float copies of a sweep and its outputs, or ValueError if they are unusable."""
    arrays = [np.array(vin, dtype=float)] + [np.array(v, dtype=float) for v in vouts]
    names = ["vout"] if len(vouts) == 1 else [f"vout {letter}" for letter in "abcd"[:len(vouts)]]
    for name, array in zip(["vin"] + names, arrays):
        if array.ndim != 1:
            raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
        if array.size < 2:
            raise ValueError(f"{name} holds {array.size} points, at least 2 are needed")
        if array.size != arrays[0].size:
            raise ValueError(f"{name} holds {array.size} points but vin holds {arrays[0].size}")
        if not np.all(np.isfinite(array)):
            first = int(np.nonzero(~np.isfinite(array))[0][0])
            raise ValueError(f"{name} holds NaN or infinite values (first at sample {first})")
    steps = np.diff(arrays[0])
    if np.any(steps <= 0):
        first = int(np.nonzero(steps <= 0)[0][0])
        raise ValueError(f"vin must increase strictly, sample {first + 1} is "
                         f"{arrays[0][first + 1]:g} after {arrays[0][first]:g}")
    return arrays


# ---- switching point -------------------------------------------------------

def switching_point(vin, vout):
    vin, vout = curves(vin, vout)
    excess = vout - vin
    crossing = np.nonzero(np.diff(np.sign(excess)) < 0)[0]
    if len(crossing) == 0:
        raise ValueError("the transfer curve never falls through vout = vin")
    k = crossing[0]
    fraction = excess[k] / (excess[k] - excess[k + 1])
    return float(vin[k] + fraction * (vin[k + 1] - vin[k]))


# ---- butterfly wings -------------------------------------------------------

def wings(vin, vout_a, vout_b, samples=8001):
    """Square sides of the upper-left and lower-right wings.

    Inverter A is plotted as y = fa(x) and inverter B as x = fb(y).  The
    largest square in a wing has one corner on each curve and its diagonal
    on a line y = x + c, so the side is the x distance between the curves
    along that line (Seevinck).  The wings are split at the metastable
    crossing, and a pair without one is monostable and gets (0, 0).
    """
    vin, vout_a, vout_b = curves(vin, vout_a, vout_b)
    offset_a = vout_a - vin
    offset_b = vin - vout_b
    for name, offset in (("vout a", offset_a), ("vout b", -offset_b)):
        if np.any(np.diff(offset) >= 0):
            first = int(np.nonzero(np.diff(offset) >= 0)[0][0])
            raise ValueError(f"{name} rises as fast as vin or faster near vin = "
                             f"{vin[first]:g}, so it is not an inverter transfer curve")

    low = max(offset_a.min(), offset_b.min())
    high = min(offset_a.max(), offset_b.max())
    c = np.linspace(low, high, samples)
    x_on_a = np.interp(c, offset_a[::-1], vin[::-1])
    y_on_b = np.interp(c, offset_b, vin)
    x_on_b = np.interp(y_on_b, vin, vout_b)
    gap = x_on_a - x_on_b

    # split at the metastable crossing
    # The gap turns from negative to positive there.  Noise where the curves
    # meet near the rails can add false turns, so the split whose smaller wing
    # is largest is taken.
    signed = np.nonzero(np.abs(gap) > 1e-12 * (vin[-1] - vin[0]))[0]
    turns = [(i, j) for i, j in zip(signed[:-1], signed[1:]) if gap[i] < 0 < gap[j]]
    best = (0.0, 0.0)
    for below, above in turns:
        pair = (float(gap[above:].max()), float((-gap[:below + 1]).max()))
        if min(pair) > min(best):
            best = pair
    return best


def mec(vin, vout_a, vout_b=None):
    if vout_b is None:
        vout_b = vout_a
    return min(wings(vin, vout_a, vout_b))


# ---- brute-force check -----------------------------------------------------

def wings_by_search(vin, vout_a, vout_b, steps=60):
    """Same sides found by growing a square from each point of one curve."""
    vin, vout_a, vout_b = curves(vin, vout_a, vout_b)
    span = vin[-1] - vin[0]

    def grow(corner_x, corner_y, fits):
        small = np.zeros_like(corner_x)
        large = np.full_like(corner_x, span)
        for _ in range(steps):
            middle = 0.5 * (small + large)
            ok = fits(corner_x + middle, corner_y + middle)
            small = np.where(ok, middle, small)
            large = np.where(ok, large, middle)
        return small.max()

    def below_a(x, y):
        return (y <= np.interp(x, vin, vout_a)) & (x <= vin[-1])

    def left_of_b(x, y):
        return (x <= np.interp(y, vin, vout_b)) & (y <= vin[-1])

    upper_left = grow(np.interp(vin, vin, vout_b), vin, below_a)
    lower_right = grow(vin, np.interp(vin, vin, vout_a), left_of_b)
    return float(upper_left), float(lower_right)


# ---- hand-worked cases -----------------------------------------------------

def _step(vin, threshold, vdd):
    return np.where(vin < threshold, vdd, 0.0)


def _ramp(vin, start, stop, vdd):
    return np.clip(vdd * (stop - vin) / (stop - start), 0.0, vdd)


def selftest():
    vdd = 1.0
    vin = np.linspace(0.0, vdd, 4001)
    tolerance = 2e-3
    cases = [
        ("step 0.5 pair",        _step(vin, 0.5, vdd), _step(vin, 0.5, vdd), 0.5,       0.5),
        ("ramp 0.2-0.6 pair",    _ramp(vin, 0.2, 0.6, vdd), _ramp(vin, 0.2, 0.6, vdd), 0.9 / 3.5, 0.9 / 3.5),
        ("step 0.5, step 0.3",   _step(vin, 0.5, vdd), _step(vin, 0.3, vdd), 0.5,       0.3),
        ("step 0.3, step 0.5",   _step(vin, 0.3, vdd), _step(vin, 0.5, vdd), 0.3,       0.5),
        ("ramp 0.2-0.6, step 0.5", _ramp(vin, 0.2, 0.6, vdd), _step(vin, 0.5, vdd), 1 / 3.5, 1.5 / 3.5),
        ("step 0.5, ramp 0.2-0.6", _step(vin, 0.5, vdd), _ramp(vin, 0.2, 0.6, vdd), 1.5 / 3.5, 1 / 3.5),
    ]
    failures = 0
    for name, vout_a, vout_b, upper_left, lower_right in cases:
        seevinck = wings(vin, vout_a, vout_b)
        search = wings_by_search(vin, vout_a, vout_b)
        expected = (upper_left, lower_right)
        ok = all(abs(got - want) < tolerance
                 for pair in (seevinck, search) for got, want in zip(pair, expected))
        failures += not ok
        print(f"{'ok  ' if ok else 'FAIL'} {name:24s} expected {upper_left:.4f} {lower_right:.4f}"
              f"  seevinck {seevinck[0]:.4f} {seevinck[1]:.4f}  search {search[0]:.4f} {search[1]:.4f}")

    vm = switching_point(vin, _ramp(vin, 0.2, 0.6, vdd))
    ok = abs(vm - 1.5 / 3.5) < 1e-6
    failures += not ok
    print(f"{'ok  ' if ok else 'FAIL'} ramp 0.2-0.6 VM {vm:.5f}, expected {1.5 / 3.5:.5f}")
    print(f"{len(cases) + 1 - failures} passed, {failures} failed")
    return failures


if __name__ == "__main__":
    sys.exit(1 if selftest() else 0)
