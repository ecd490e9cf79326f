# ======================================================================
# test_nearest.py           input nearest the output, from topology
# ======================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "nearest"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "snm"))
import nearest  # noqa: E402

STACKED = ["kisma__nand3_1", "kisma__nor3_1", "kisma__stinv_1"]


def schematic(cell):
    return ROOT / "cells" / cell / f"{cell}.spice"


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "snm" / "nearest.py"), *map(str, args)],
                          capture_output=True, text=True)


# ------------------------------------------------------------ drawn cells
@pytest.mark.parametrize("cell", STACKED + ["kisma__inv_1"])
def test_schematic_has_a_nearest(cell):
    assert nearest.nearest_input(schematic(cell), cell) == "A"


@pytest.mark.parametrize("cell", STACKED + ["kisma__inv_1"])
def test_extracted_has_a_nearest(cell):
    # make test builds the extracted netlists before the unit tests
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    assert nearest.nearest_input(netlist, cell) == "A"


@pytest.mark.parametrize("cell", STACKED)
def test_command_accepts_the_schematic(cell):
    result = run(schematic(cell), cell, "--expect", "A")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "A"


# ------------------------------------------------------------ moved devices
@pytest.mark.parametrize("case, cell", [("nand3_far", "kisma__nand3_1"),
                                        ("nor3_far", "kisma__nor3_1")])
def test_far_end_fails_the_check(case, cell):
    path = CASES / f"{case}.spice"
    assert nearest.nearest_input(path, cell) == "C"
    result = run(path, cell, "--expect", "A")
    assert result.returncode == 1
    assert "nearest the output is C, not A" in result.stderr


def test_middle_of_stack_is_found():
    assert nearest.nearest_input(CASES / "nand3_middle.spice", "kisma__nand3_1") == "B"


def test_two_stacks_joined_by_a_resistor():
    assert nearest.nearest_input(CASES / "nand3_two_stacks.spice", "nand3_two") == "A"


def test_text_is_read_as_a_netlist():
    text = schematic("kisma__nor3_1").read_text()
    assert nearest.nearest_input(text, "kisma__nor3_1") == "A"


# ------------------------------------------------------------ refused netlists
@pytest.mark.parametrize("case, cell, message", [
    ("nand3_split_stacks", "nand3_split", "not one input"),
    ("stinv_two_inputs", "stinv_two", "gates A B, not one input"),
    ("two_outputs", "pair", "2 ports join"),
    ("unclosed", "kisma__inv_1", "not closed"),
    ("garbled_device", "kisma__inv_1", "four terminals"),
    ("nand3_far", "kisma__nokit_1", "no subcircuit"),
    ("missing", "kisma__inv_1", "no netlist"),
])
def test_refused(case, cell, message):
    with pytest.raises(nearest.NetlistError, match=message):
        nearest.nearest_input(CASES / f"{case}.spice", cell)
    result = run(CASES / f"{case}.spice", cell)
    assert result.returncode == 1
    assert message in result.stderr


def test_inner_gate_is_refused():
    text = (".subckt odd A VGND VNB VPB VPWR Y\n"
            "XN0 Y g VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n"
            "XP0 Y g VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
            "XN1 g A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n"
            "XP1 g A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
            ".ends odd\n")
    with pytest.raises(nearest.NetlistError, match="inner net g"):
        nearest.nearest_input(text, "odd")


# ------------------------------------------------------------ joined nets
@pytest.mark.parametrize("first, second", [("Y", "Y__1"), ("Y__1", "Y")])
def test_joined_pieces_keep_the_port_name(first, second):
    nets = nearest.Nets()
    nets.join(first, second, keep=["Y"])
    nets.join("Y__1", "Y__2")
    assert {nets.find(piece) for piece in ("Y", "Y__1", "Y__2")} == {"Y"}
    assert nets.find("A") == "A"
