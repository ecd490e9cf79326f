# ======================================================================
# test_block.py             test block flow, rail check and streamer
# ======================================================================

import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
BLOCK = ROOT / "block"
BUILD = ROOT / "build"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "sky130hd"
TECH_LEF = PLATFORM / "lef" / "sky130_fd_sc_hd.tlef"
MAP = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.map"
CELLS = ["kisma__tap_1", "kisma__tie_1", "kisma__fill_1", "kisma__fill_2",
         "kisma__fill_4", "kisma__fill_8", "kisma__inv_1", "kisma__nand3_1",
         "kisma__nor3_1", "kisma__stinv_1", "kisma__dfrlc_1"]
LEFS = [BUILD / "lef" / f"{cell}.lef" for cell in CELLS]
GDS = [BUILD / "gds" / f"{cell}.gds" for cell in CELLS]


# ------------------------------------------------------------ helpers
def run(command, env=None, cwd=None):
    return subprocess.run([str(part) for part in command], capture_output=True, text=True,
                          env=env, cwd=cwd)


def netlist(path, chains, length):
    result = run(["tclsh", BLOCK / "netlist.tcl", path, chains, length])
    assert result.returncode == 0, result.stderr
    return path


def flow(tmp_path, netlist_path, lefs=LEFS, script=BLOCK / "flow.tcl", stop="rails"):
    env = dict(os.environ,
               BLOCK_NETLIST=str(netlist_path),
               BLOCK_LEF=" ".join(str(lef) for lef in lefs),
               BLOCK_OUT=str(tmp_path / "out"),
               PLATFORM_DIR=str(PLATFORM),
               BLOCK_STOP_AFTER=stop)
    result = run(["openroad", "-exit", "-no_init", "-threads", "1", script], env=env, cwd=tmp_path)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture
def few(tmp_path):
    return netlist(tmp_path / "few.v", 1, 3)


# ------------------------------------------------------------ flow
def test_right_order_rails(tmp_path, few):
    status, output = flow(tmp_path, few)
    assert status == 0, output[-2000:]
    match = re.search(r"block: rails VGND, VPWR, VGND at (\d+) of (\d+) cells", output)
    assert match and match.group(1) == match.group(2)


def test_rows_during_pdngen_caught(tmp_path, few):
    copy = tmp_path / "copy"
    shutil.copytree(BLOCK, copy / "block")
    patched = run(["patch", "-p1", "-i", CASES / "rows_during_pdngen.patch"], cwd=copy)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    status, output = flow(tmp_path, few, script=copy / "block" / "flow.tcl")
    assert status != 0
    assert re.search(r"block: rails: \S+ \(kisma__\w+\) has VPWR on its (bottom|top) edge, not VGND",
                     output), output[-2000:]


def test_unknown_cell(tmp_path, few):
    text = few.read_text().replace("kisma__tie_1 u_tie", "kisma__madeup_1 u_tie")
    bad = tmp_path / "bad.v"
    bad.write_text(text)
    status, output = flow(tmp_path, bad)
    assert status != 0
    assert "ORD-2013" in output and "kisma__madeup_1" in output


def test_missing_lef_file(tmp_path, few):
    absent = tmp_path / "absent.lef"
    status, output = flow(tmp_path, few, lefs=LEFS + [absent])
    assert status != 0
    assert f"block: no file {absent}" in output


def test_cell_lef_left_out(tmp_path, few):
    status, output = flow(tmp_path, few, lefs=[lef for lef in LEFS if "inv_1" not in lef.name])
    assert status != 0
    assert "ORD-2013" in output and "kisma__inv_1" in output


def test_unknown_stop(tmp_path, few):
    status, output = flow(tmp_path, few, stop="rail")
    assert status != 0
    assert "block: BLOCK_STOP_AFTER must be rails or route, not rail" in output


def test_missing_netlist(tmp_path):
    status, output = flow(tmp_path, tmp_path / "absent.v")
    assert status != 0
    assert "block: no file" in output


# ------------------------------------------------------------ rail check
RAIL_CASES = {
    "good":        r"^PASS 2$",
    "shifted_240": r"^PASS 2$",
    "bottom_vpwr": r"^FAIL rails: u0 \(kisma__inv_1\) has VPWR on its bottom edge, not VGND$",
    "top_vpwr":    r"^FAIL rails: u0 \(kisma__inv_1\) has VPWR on its top edge, not VGND$",
    "middle_vgnd": r"^FAIL rails: u0 \(kisma__inv_1\) has VGND on its middle edge, not VPWR$",
    "shifted_241": r"^FAIL rails: u0 \(kisma__inv_1\) has no rail on its top edge, not VGND$",
    "short_rail":  r"^FAIL rails: u1 \(kisma__inv_1\) has VGND over part of the edge on its top edge",
    "split_same_net": r"^PASS 2$",
    "two_nets":    r"^FAIL rails: u1 \(kisma__inv_1\) has VGND, VPWR on its top edge",
    "no_rails":    r"^FAIL rails: the block has no met1 rails$",
    "met2_only":   r"^FAIL rails: the block has no met1 rails$",
    "unplaced":    r"^FAIL rails: u1 \(kisma__inv_1\) is not placed$",
}


@pytest.mark.parametrize("case", sorted(RAIL_CASES))
def test_rail_case(case):
    env = dict(os.environ, RAIL_CASE=case, PLATFORM_DIR=str(PLATFORM),
               INV_LEF=str(BUILD / "lef" / "kisma__inv_1.lef"))
    result = run(["openroad", "-exit", "-no_init", CASES / "rails_case.tcl"], env=env)
    lines = [line for line in result.stdout.splitlines() if re.match(r"^(PASS|FAIL)", line)]
    assert len(lines) == 1, result.stdout + result.stderr
    assert re.search(RAIL_CASES[case], lines[0]), lines[0]


# ------------------------------------------------------------ streamer
# A tap and an inverter side by side. DEF files are never committed, so
# the case is written here.
TWO_CELLS = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1840 5440 ) ;
COMPONENTS 2 ;
    - tap0 kisma__tap_1 + PLACED ( 0 0 ) N ;
    - inv0 kisma__inv_1 + PLACED ( 460 0 ) N ;
END COMPONENTS
END DESIGN
"""


@pytest.fixture
def two_cells(tmp_path):
    path = tmp_path / "two_cells.def"
    path.write_text(TWO_CELLS)
    return path


def stream(tmp_path, def_path, gds=GDS, map_path=MAP):
    out = tmp_path / "out.gds"
    command = [os.environ["PYTHON_EXE"], BLOCK / "stream.py", "--def", def_path,
               "--lef", TECH_LEF, *LEFS, "--gds", *gds, "--map", map_path, "--out", out]
    result = run(command)
    return result.returncode, result.stdout + result.stderr, out


def shape_counts(layout, cell):
    counts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        counts[(info.layer, info.datatype)] = cell.shapes(index).size()
    return {key: value for key, value in counts.items() if value}


def test_stream_takes_cell_gds(tmp_path, two_cells):
    status, output, out = stream(tmp_path, two_cells)
    assert status == 0, output
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cells()
    assert [cell.name for cell in top] == ["two_cells"]
    assert sorted(layout.cell(inst.cell_index).name for inst in top[0].each_inst()) == \
        ["kisma__inv_1", "kisma__tap_1"]
    source = db.Layout()
    source.read(str(BUILD / "gds" / "kisma__inv_1.gds"))
    assert shape_counts(layout, layout.cell("kisma__inv_1")) == \
        shape_counts(source, source.cell("kisma__inv_1"))


def test_stream_missing_cell_gds(tmp_path, two_cells):
    status, output, out = stream(tmp_path, two_cells,
                                 gds=[path for path in GDS if "inv_1" not in path.name])
    assert status == 1
    assert "stream: no GDS holds kisma__inv_1" in output
    assert not out.exists()


def test_stream_cell_in_two_files(tmp_path, two_cells):
    copy = tmp_path / "copy_of_inv.gds"
    shutil.copy(BUILD / "gds" / "kisma__inv_1.gds", copy)
    status, output, out = stream(tmp_path, two_cells, gds=GDS + [copy])
    assert status == 1
    assert f"stream: kisma__inv_1 is in both {BUILD / 'gds' / 'kisma__inv_1.gds'} and {copy}" in output
    assert not out.exists()


def test_stream_missing_def(tmp_path):
    status, output, _ = stream(tmp_path, tmp_path / "absent.def")
    assert status == 1 and "stream: no DEF at" in output


def test_stream_missing_map(tmp_path, two_cells):
    status, output, _ = stream(tmp_path, two_cells, map_path=tmp_path / "absent.map")
    assert status == 1 and "stream: no layer map at" in output


def test_stream_garbled_def(tmp_path):
    garbled = tmp_path / "garbled.def"
    garbled.write_text(TWO_CELLS.replace("END COMPONENTS", "END COMPNENTS"))
    status, output, _ = stream(tmp_path, garbled)
    assert status == 1 and "has no COMPONENTS section" in output


def test_stream_component_count(tmp_path):
    short = tmp_path / "short.def"
    short.write_text(TWO_CELLS.replace("COMPONENTS 2 ;", "COMPONENTS 3 ;"))
    status, output, _ = stream(tmp_path, short)
    assert status == 1 and "declares 3 components and lists 2" in output


# ------------------------------------------------------------ figures of the built block
# The flow's report is checked against the DEF and the LEF sizes.
def report():
    path = BUILD / "block" / "report.txt"
    assert path.is_file(), "make block has not run"
    return path.read_text()


def def_text():
    path = BUILD / "block" / "final.def"
    assert path.is_file(), "make block has not run"
    return path.read_text()


def lef_area(cell):
    text = (BUILD / "lef" / f"{cell}.lef").read_text()
    macro = text[text.index(f"MACRO {cell}"):]
    width, height = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", macro).groups()
    return float(width) * float(height)


def components(text):
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M).group(1)
    return Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", section, re.M))


def routed_length(text):
    """Sum of the routed segment lengths of every signal net, in um."""
    section = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.S | re.M).group(1)
    total = 0
    for statement in section.split(";"):
        for piece in re.split(r"\+ ROUTED|\bNEW\b", statement)[1:]:
            x = y = None
            for px, py in re.findall(r"\(\s*([-\d*]+)\s+([-\d*]+)(?:\s+[-\d]+)?\s*\)", piece):
                nx = x if px == "*" else int(px)
                ny = y if py == "*" else int(py)
                if x is not None:
                    total += abs(nx - x) + abs(ny - y)
                x, y = nx, ny
    return total / 1000.0


def test_report_counts_match_def():
    counts = components(def_text())
    reported = dict(re.findall(r"^(kisma__\w+)\s+(\d+)$", report(), re.M))
    assert {cell: int(count) for cell, count in reported.items()} == dict(counts)
    assert set(counts) == set(CELLS)


def test_report_wire_length_matches_def():
    reported = float(re.search(r"^signal wire length\s+([\d.]+) um", report(), re.M).group(1))
    assert reported > 0
    assert abs(routed_length(def_text()) - reported) <= 0.01 * reported


def test_report_utilisation_by_hand():
    text = report()
    width, height = map(float, re.search(r"^core\s+([\d.]+) x ([\d.]+) um", text, re.M).groups())
    utilisation = float(re.search(r"^utilisation\s+([\d.]+) %", text, re.M).group(1))
    counts = components(def_text())
    cells = sum(count * lef_area(cell) for cell, count in counts.items()
                if not cell.startswith("kisma__fill_"))
    assert abs(100.0 * cells / (width * height) - utilisation) < 0.06


def test_routed_length_two_segments():
    text = ("NETS 1 ;\n - n ( a Y ) ( b A ) + USE SIGNAL\n"
            "   + ROUTED met1 ( 1000 2000 ) ( 4000 * )\n"
            "   NEW met2 ( 4000 2000 ) ( * 500 )\n"
            "   NEW li1 ( 1000 2000 ) L1M1_PR_MR ;\nEND NETS\n")
    assert routed_length(text) == pytest.approx(4.5)
