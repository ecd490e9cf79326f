# ======================================================================
# gates.py                  NAND3 and NOR3 candidate families, netlists
# ======================================================================

import dataclasses
import pathlib
import re
import sys

# keep the study folder free of bytecode
sys.dont_write_bytecode = True
from spice import ROOT, StudyError

sys.path.insert(0, str(ROOT))
from snm.nearest import (NetlistError, Nets, logical_lines, nearest_input,  # noqa: E402
                         output_net, read_subckt)

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
LENGTH = 0.15
NAND3 = "kisma__nand3_1"
NOR3 = "kisma__nor3_1"
PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
SUPPLIES = {"VGND": 0, "VNB": 0, "VPB": 1, "VPWR": 1}
LONG_LENGTHS = (0.18, 0.22, 0.26, 0.30)


# ---- families --------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Family:
    name: str
    cell: str
    sites: int
    wn: tuple
    wp: tuple
    parallel: int = 1
    long_kind: str = ""


FAMILIES = {family.name: family for family in [
    #      name   cell   sites  nFET W (um)     pFET W (um)    nFET copies  long channel
    Family("N4",  NAND3, 4,     (0.42, 0.785),  (0.42, 2.00)),
    Family("N5L", NAND3, 5,     (0.42, 0.785),  (0.42, 2.00),  1,           "p"),
    Family("N5S", NAND3, 5,     (0.42, 0.785),  (0.42, 2.00),  2),
    Family("R4",  NOR3,  4,     (0.42, 0.785),  (0.42, 2.36)),
    Family("R5L", NOR3,  5,     (0.42, 0.785),  (0.42, 2.36),  1,           "n"),
    Family("R5F", NOR3,  5,     (0.42, 0.785),  (0.42, 2.36),  2),
]}


@dataclasses.dataclass(frozen=True, order=True)
class Candidate:
    family: str
    wn: float
    wp: float
    ln: float = LENGTH
    lp: float = LENGTH

    @property
    def cell(self):
        return FAMILIES[self.family].cell

    @property
    def sites(self):
        return FAMILIES[self.family].sites

    @property
    def name(self):
        text = f"{self.family} wn {self.wn:.3f} wp {self.wp:.3f}"
        if self.ln != LENGTH:
            text += f" ln {self.ln:.2f}"
        if self.lp != LENGTH:
            text += f" lp {self.lp:.2f}"
        return text

    @property
    def width(self):
        return total_width(devices(self))


def widths(low, high, step):
    count = int((high - low) / step + 1e-9)
    values = [round(low + k * step, 3) for k in range(count + 1)]
    if values[-1] < high - 1e-9:
        values.append(high)
    return values


def generate(family, wn_step=0.04, wp_step=0.08):
    family = FAMILIES[family] if isinstance(family, str) else family
    lengths = LONG_LENGTHS if family.long_kind else (LENGTH,)
    found = []
    for wn in widths(*family.wn, wn_step):
        for wp in widths(*family.wp, wp_step):
            for length in lengths:
                found.append(Candidate(family.name, wn, wp,
                                       ln=length if family.long_kind == "n" else LENGTH,
                                       lp=length if family.long_kind == "p" else LENGTH))
    return found


# ---- netlists --------------------------------------------------------------

def devices(candidate):
    """(name, drain, gate, source, body, model, w, l) of every finger."""
    family = FAMILIES[candidate.family]
    found = []
    copies = [""] if family.parallel == 1 else [str(k) for k in range(family.parallel)]
    if family.cell == NAND3:
        for copy in copies:
            nodes = ["Y", f"nab{copy}", f"nbc{copy}", "VGND"]
            for k, gate in enumerate("ABC"):
                found.append((f"XN{gate}{copy}", nodes[k], gate, nodes[k + 1], "VNB", NFET,
                              candidate.wn, candidate.ln))
        for gate in "ABC":
            found.append((f"XP{gate}", "Y", gate, "VPWR", "VPB", PFET, candidate.wp, candidate.lp))
    else:
        nodes = ["Y", "pab", "pbc", "VPWR"]
        for k, gate in enumerate("ABC"):
            found.append((f"XP{gate}", nodes[k], gate, nodes[k + 1], "VPB", PFET,
                          candidate.wp, candidate.lp))
        for gate in "ABC":
            for copy in copies:
                found.append((f"XN{gate}{copy}", "Y", gate, "VGND", "VNB", NFET,
                              candidate.wn, candidate.ln))
    return found


def netlist(candidate, name=None):
    name = name or candidate.cell
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device, drain, gate, source, body, model, w, l in devices(candidate):
        lines.append(f"{device} {drain} {gate} {source} {body} {model} w={w:.3f} l={l:.2f}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def total_width(fingers):
    """Sum of W x L / 0.15 over every finger, in um."""
    return sum(finger[6] * finger[7] / LENGTH for finger in fingers)


def read_devices(source, cell):
    """Fingers of one subcircuit, as in devices(), from a netlist text or file."""
    text = source if isinstance(source, str) and "\n" in source else None
    if text is None:
        path = pathlib.Path(source)
        if not path.is_file():
            raise StudyError(f"no netlist {path}")
        text = path.read_text()

    found, inside, seen = [], False, False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen |= inside
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword[0] in "cr":
            continue
        if keyword[0] not in "xm" or len(words) < 6:
            raise StudyError(f"{cell}: cannot read the line '{line}'")
        sizes = dict(re.findall(r"\b([wl])=([-+0-9.eE]+)", line, re.IGNORECASE))
        sizes = {key.lower(): value for key, value in sizes.items()}
        if "w" not in sizes or "l" not in sizes:
            raise StudyError(f"{cell}: no w= or l= on the line '{line}'")
        try:
            w, l = float(sizes["w"]), float(sizes["l"])
        except ValueError:
            raise StudyError(f"{cell}: garbled w= or l= on the line '{line}'") from None
        found.append((words[0], *words[1:5], words[5], w, l))
    if not seen:
        raise StudyError(f"no subcircuit {cell}")
    if not found:
        raise StudyError(f"{cell}: no transistor")
    return found


# ---- logic of a single-stage gate ------------------------------------------

def ports(source, cell):
    try:
        found, _ = read_subckt(source, cell)
    except NetlistError as error:
        raise StudyError(str(error)) from None
    return found


def roles(source, cell):
    """(inputs, output) of a single-stage gate from its netlist."""
    try:
        found, fingers = read_subckt(source, cell)
        output = output_net(found, fingers, cell)
    except NetlistError as error:
        raise StudyError(str(error)) from None
    missing = sorted(set(SUPPLIES) - set(found))
    if missing:
        raise StudyError(f"{cell}: no port {' '.join(missing)}")
    inputs = [port for port in found if port not in SUPPLIES and port != output]
    if not inputs:
        raise StudyError(f"{cell}: no input port")
    return inputs, output


def output_level(fingers, output, levels):
    """Switch-level output for the given input levels, or None if it floats or fights."""
    nets = Nets()
    find = nets.find
    for finger in fingers:
        gate = levels.get(finger["gate"])
        if gate is None:
            raise StudyError(f"{finger['name']} is driven by {finger['gate']}, "
                             "which is no input or supply, so the cell is not a single stage")
        if gate == (1 if finger["kind"] == "n" else 0):
            nets.join(finger["source"], finger["drain"])
    high = find(output) == find("VPWR")
    low = find(output) == find("VGND")
    return 1 if high and not low else 0 if low and not high else None


def side_level(source, cell, nearest):
    """Level of the other inputs that lets the nearest input invert to the output."""
    try:
        found, fingers = read_subckt(source, cell)
    except NetlistError as error:
        raise StudyError(str(error)) from None
    inputs, output = roles(source, cell)
    if nearest not in inputs:
        raise StudyError(f"{cell}: {nearest} is not an input")
    others = [port for port in inputs if port != nearest]
    working = []
    for level in (0, 1):
        levels = dict(SUPPLIES, **{port: level for port in others})
        if all(output_level(fingers, output, dict(levels, **{nearest: value})) == 1 - value
               for value in (0, 1)):
            working.append(level)
    if not others and working:
        return None
    if len(working) != 1:
        raise StudyError(f"{cell}: {len(working)} side-input levels let {nearest} invert, "
                         "expected exactly one")
    return working[0]


def nearest(source, cell):
    try:
        return nearest_input(source, cell)
    except NetlistError as error:
        raise StudyError(str(error)) from None
