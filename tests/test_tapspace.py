# ======================================================================
# test_tapspace.py          pytest suite for layout/tapspace.py
# ======================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "layout" / "tapspace.py"

DIFF   = (65, 20)
TAP    = (65, 44)
LICON  = (66, 44)
NWELL  = (64, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)


# ------------------------------------------------------------ synthetic cells
def write_gds(path, name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (left, bottom, right, top) in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def contact(implant, bottom, top):
    return [(LICON, (0.145, bottom, 0.315, top)),
            (TAP, (0.105, bottom - 0.12, 0.355, top + 0.12)),
            (implant, (0.0, bottom - 0.25, 0.46, top + 0.25))]


def make_tap(directory, n_spans=((2.6, 2.8),), p_spans=((0.5, 0.7),)):
    boxes = [(NWELL, (-0.19, 1.3, 0.65, 4.1))]
    for bottom, top in n_spans:
        boxes += contact(NSDM, bottom, top)
    for bottom, top in p_spans:
        boxes += contact(PSDM, bottom, top)
    return write_gds(directory / "tap.gds", "tap", boxes)


def make_cell(directory, name, n_diffs=(), p_diffs=()):
    boxes = []
    for bottom, top in n_diffs:
        boxes += [(DIFF, (0.165, bottom, 0.845, top)),
                  (NSDM, (0.0, bottom - 0.2, 1.38, top + 0.2))]
    for bottom, top in p_diffs:
        boxes += [(DIFF, (0.165, bottom, 0.845, top)),
                  (PSDM, (0.0, bottom - 0.2, 1.38, top + 0.2)),
                  (NWELL, (-0.19, bottom - 0.3, 1.57, top + 0.3))]
    return write_gds(directory / f"{name}.gds", name, boxes)


# ------------------------------------------------------------ running the tool
def run(tap, cells, distance=14, *extra):
    command = [sys.executable, str(TOOL), "--tap", str(tap),
               "--distance", str(distance), *extra, *map(str, cells)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def table(stdout):
    rows = {}
    for line in stdout.splitlines()[1:]:
        if not line.strip():
            break
        fields = line.split()
        rows[fields[0]] = (fields[1], fields[2])
    return rows


def worst(stdout):
    match = re.search(r"^worst dy\s+([\d.]+) um\s+(\S+) ([np])-diffusion",
                      stdout, re.M)
    return float(match.group(1)), match.group(2), match.group(3)


def distance(stdout):
    return float(re.search(r"^distance\s+([\d.]+) um", stdout, re.M).group(1))


# ------------------------------------------------------------ vertical reach
def test_dy_by_hand(tmp_path):
    tap = make_tap(tmp_path)
    cell = make_cell(tmp_path, "logic", n_diffs=[(0.1, 1.0)],
                     p_diffs=[(2.0, 3.5)])
    result = run(tap, [cell])
    assert result.returncode == 0, result.stderr

    # n-diffusion reaches 0.4 below the p-contact, p-diffusion 0.7 above
    assert table(result.stdout)["logic"] == ("0.400", "0.700")
    assert worst(result.stdout) == (0.7, "logic", "p")


def test_dy_between_two_contacts(tmp_path):
    tap = make_tap(tmp_path, n_spans=[(2.2, 2.4), (3.0, 3.2)])
    cell = make_cell(tmp_path, "logic", p_diffs=[(2.3, 3.1)])
    result = run(tap, [cell])
    assert result.returncode == 0, result.stderr

    # Both diffusion edges lie beside a contact, the middle at y=2.7 does not
    assert table(result.stdout)["logic"] == ("-", "0.300")


def test_worst_in_either_order(tmp_path):
    tap = make_tap(tmp_path)
    near = make_cell(tmp_path, "near", p_diffs=[(2.0, 3.5)])
    far = make_cell(tmp_path, "far", n_diffs=[(0.1, 1.9)])
    for cells in ([near, far], [far, near]):
        result = run(tap, cells)
        assert result.returncode == 0, result.stderr
        assert worst(result.stdout) == (1.2, "far", "n")


def test_cell_without_diffusion(tmp_path):
    tap = make_tap(tmp_path)
    logic = make_cell(tmp_path, "logic", n_diffs=[(0.1, 1.0)])
    fill = make_cell(tmp_path, "fill")
    result = run(tap, [logic, fill])
    assert result.returncode == 0, result.stderr
    assert table(result.stdout)["fill"] == ("-", "-")
    assert "no diffusion" in result.stdout


# ------------------------------------------------------------ limit
# -distance 15 gives 65 sites (29.9 um), so the horizontal leg is
# 14.95 - 0.085 = 14.865 um and dy near 2.0 um puts d within nm of 15.
def expected(dy):
    return math.hypot(29.9 / 2 - 0.17 / 2, dy)


def test_just_inside_limit(tmp_path):
    tap = make_tap(tmp_path)
    cell = make_cell(tmp_path, "logic", n_diffs=[(0.6, 0.7 + 1.985)])
    result = run(tap, [cell], 15)
    assert 14.995 < expected(1.985) < 15.0
    assert result.returncode == 0, result.stderr
    assert abs(distance(result.stdout) - expected(1.985)) < 1e-4
    assert "PASS" in result.stdout


def test_just_past_limit(tmp_path):
    tap = make_tap(tmp_path)
    cell = make_cell(tmp_path, "logic", n_diffs=[(0.6, 0.7 + 2.030)])
    result = run(tap, [cell], 15)
    assert 15.0 < expected(2.030) < 15.005
    assert result.returncode != 0
    assert abs(distance(result.stdout) - expected(2.030)) < 1e-4
    assert "exceeds" in result.stderr


# ------------------------------------------------------------ bad input
def test_missing_file(tmp_path):
    tap = make_tap(tmp_path)
    result = run(tap, [tmp_path / "absent.gds"])
    assert result.returncode != 0
    assert "absent.gds" in result.stderr


def test_garbled_file(tmp_path):
    tap = make_tap(tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a stream file\n")
    result = run(tap, [garbled])
    assert result.returncode != 0
    assert "garbled.gds" in result.stderr


def test_tap_without_n_contact(tmp_path):
    tap = make_tap(tmp_path, n_spans=[])
    cell = make_cell(tmp_path, "logic", p_diffs=[(2.0, 3.5)])
    result = run(tap, [cell])
    assert result.returncode != 0
    assert "no n-tap contact" in result.stderr


def test_no_diffusion_anywhere(tmp_path):
    tap = make_tap(tmp_path)
    fill = make_cell(tmp_path, "fill")
    result = run(tap, [fill])
    assert result.returncode != 0
    assert "no cell has any diffusion" in result.stderr


# ------------------------------------------------------------ library cells
def test_library_cells():
    subprocess.run(["make", "-C", str(ROOT), "layout"], check=True,
                   capture_output=True)
    gds = ROOT / "build" / "gds"
    cells = sorted(path for path in gds.glob("kisma__*.gds")
                   if path.name != "kisma__tap_1.gds")
    result = run(gds / "kisma__tap_1.gds", cells)
    assert result.returncode == 0, result.stderr

    rows = table(result.stdout)
    assert rows["kisma__fill_1"] == ("-", "-")
    assert "-" not in rows["kisma__inv_1"]
    assert re.search(r"^pitch\s+27\.600 um\s+60 sites", result.stdout, re.M)


def test_untyped_diffusion_fails(tmp_path):
    tap = make_tap(tmp_path)
    cell = write_gds(tmp_path / "bare.gds", "bare",
                     [(DIFF, (0.165, 0.3, 0.845, 0.9))])
    result = run(tap, [cell])
    assert result.returncode != 0
    assert "neither n-type" in result.stderr
