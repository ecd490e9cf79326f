# ======================================================================
# schmitt.py                DC sizing study of a Schmitt cell
# ======================================================================

# A Schmitt cell holds two DC branches between its switching points. The
# sweeps run with ngbehavior=hsa like every other deck, and in that mode
# ngspice solves each point of a dc sweep from scratch, so sweep
# continuation does not follow a branch. Each session therefore holds two
# copies of the cell on the same input, one started high by a nodeset and
# one started low, and each copy gives one branch. All candidates of a
# corner share one session through alterparam and reset, and each sweep is
# written out with wrdata. A deck with many copies loses the branches (gmin
# stepping ignores the nodesets), so a deck holds at most the two copies and
# the inverter.

import argparse
import csv
import dataclasses
import itertools
import math
import pathlib
import subprocess
import sys
import time

import numpy as np

# keep the study folder free of bytecode
sys.dont_write_bytecode = True
import dc_sizing
import fo4
import gates
import mec
import spice
from spice import StudyError

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
INVERTER = dc_sizing.INVERTER
LENGTH = gates.LENGTH
MAX_JOBS = dc_sizing.MAX_JOBS
STEPS = 800
CHUNK = 21
VALUES = 3
GRID = 0.005
HYSTERESIS_MARGIN_MV = 10.0
RESERVE_MV = dc_sizing.RESERVE_MV
SCREEN = dc_sizing.SCREEN
BRANCH_TOLERANCE_MV = 2.0
SEARCH_TOLERANCE_MV = 0.5
CONTINUATION_TOLERANCE_MV = 1.0
REPEAT_TOLERANCE_MV = 0.5
SPICEINIT_CONTINUATION = spice.SPICEINIT.replace("ngbehavior=hsa", "ngbehavior=spa")
STEPPING = ("Starting dynamic gmin stepping", "Starting true gmin stepping",
            "Starting source stepping")

# device groups of a Schmitt cell; every device of a group has the same W
GROUPS = {
    # key   kind  gate      words
    "n":  ("n",  "input",  "stack nFETs"),
    "nf": ("n",  "output", "nFET feedback"),
    "p":  ("p",  "input",  "stack pFETs"),
    "pf": ("p",  "output", "pFET feedback"),
}

# W range in um of each group that the layout of the cell allows, and the
# level (1 VPWR, 0 VGND) of any input other than the swept one
LAYOUTS = {
    "kisma__stinv_1": {"ranges": {"n": (0.42, 0.785), "nf": (0.42, 0.785),
                                  "p": (0.42, 1.18), "pf": (0.42, 0.90)},
                       "side": None},
}


# ---- cell ------------------------------------------------------------------

class Entry(dc_sizing.Entry):
    """A subcircuit in a deck; pins() as in dc_sizing, side level given, not derived.

    The switch-level side-level search of gates.py cannot evaluate the
    feedback devices of a Schmitt cell, which are driven by the output.
    """

    def __init__(self, key, name, text, cell):
        self.key, self.name, self.text = key, name, text
        self.cell = cell.name
        self.ports, self.inputs, self.output = cell.ports, cell.inputs, cell.output
        self.nearest, self.side = cell.nearest, cell.side


class Cell:
    """Ports, input, output and device groups of a Schmitt cell netlist."""

    def __init__(self, name, path=None, layout=None):
        self.name = name
        self.path = pathlib.Path(path) if path else ROOT / "cells" / name / f"{name}.spice"
        if not self.path.is_file():
            raise StudyError(f"no netlist {self.path}")
        layout = layout or LAYOUTS.get(name)
        if layout is None:
            raise StudyError(f"no layout limits are known for {name} "
                             f"(known: {', '.join(LAYOUTS)})")
        self.ranges = layout["ranges"]
        self.text = self.path.read_text()
        self.ports = gates.ports(self.text, name)
        self.inputs, self.output = gates.roles(self.text, name)
        self.nearest = gates.nearest(self.text, name)
        others = [port for port in self.inputs if port != self.nearest]
        self.side = layout.get("side")
        if others and self.side is None:
            raise StudyError(f"{name}: inputs {' '.join(others)} need a side level in LAYOUTS")
        self.short = name.removeprefix("kisma__")
        self.kind = self.short.rsplit("_", 1)[0]
        self.devices = gates.read_devices(self.text, name)
        self.group = {}
        for device in self.devices:
            self.group[device[0]] = device_group(device, self.output, self.inputs, name)
        missing = [key for key in GROUPS if key not in self.group.values()]
        if missing:
            raise StudyError(f"{name}: no {', '.join(GROUPS[key][2] for key in missing)}, "
                             "so it is not a Schmitt cell")
        if sorted(self.ranges) != sorted(GROUPS):
            raise StudyError(f"{name}: the layout limits name {' '.join(sorted(self.ranges))}, "
                             f"expected {' '.join(GROUPS)}")

    def drawn(self):
        """The sizing of the netlist as drawn, or None if a group has unequal widths."""
        widths = {}
        for device in self.devices:
            widths.setdefault(self.group[device[0]], set()).add(round(device[6], 3))
        if any(len(values) != 1 for values in widths.values()):
            return None
        return Sizing(**{key: values.pop() for key, values in widths.items()})

    def count(self, key):
        return sum(1 for device in self.devices if self.group[device[0]] == key)

    def width(self, sizing):
        """Sum of W x L / 0.15 over every device, in um."""
        return sum(getattr(sizing, self.group[d[0]]) * d[7] / LENGTH for d in self.devices)

    def netlist(self, name, sizing=None):
        """The subcircuit with every W from the sizing, or a {w_group} parameter if None."""
        lines = [f".subckt {name} {' '.join(self.ports)}"]
        for device, drain, gate, source, body, model, _, _ in self.devices:
            key = self.group[device]
            width = f"{{w_{key}}}" if sizing is None else f"{getattr(sizing, key):.3f}"
            lines.append(f"{device} {drain} {gate} {source} {body} {model} w={width} "
                         f"l={LENGTH:.2f}")
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"

    def entry(self, key, name, sizing=None):
        return Entry(key, name, self.netlist(name, sizing), self)


def device_group(device, output, inputs, cell):
    name, _, gate, _, _, model, _, length = device
    kind = {gates.NFET: "n", gates.PFET: "p"}.get(model)
    if kind is None:
        raise StudyError(f"{cell}: {name} is a {model}, expected {gates.NFET} or {gates.PFET}")
    if abs(length - LENGTH) > 1e-9:
        raise StudyError(f"{cell}: {name} has L = {length:g} um, the layout allows only "
                         f"{LENGTH:g} um")
    if gate == output:
        role = "output"
    elif gate in inputs:
        role = "input"
    else:
        raise StudyError(f"{cell}: {name} is driven by {gate}, which is neither an input "
                         f"nor the output {output}")
    return next(key for key, (k, r, _) in GROUPS.items() if (k, r) == (kind, role))


# ---- candidate sizings -----------------------------------------------------

@dataclasses.dataclass(frozen=True, order=True)
class Sizing:
    n: float
    nf: float
    p: float
    pf: float

    @property
    def name(self):
        return " ".join(f"{key} {getattr(self, key):.3f}" for key in GROUPS)


def grid_values(low, high, count, grid=GRID):
    """count widths from low to high, both included, on the layout grid."""
    if count < 2:
        raise StudyError(f"at least 2 values per width are needed, got {count}")
    if high < low:
        raise StudyError(f"width range {low:g} to {high:g} um is empty")
    values = sorted({round(round(v / grid) * grid, 3) for v in np.linspace(low, high, count)})
    return [min(max(v, low), high) for v in values]


def candidates(cell, count):
    axes = [grid_values(*cell.ranges[key], count) for key in GROUPS]
    return [Sizing(*widths) for widths in itertools.product(*axes)]


# ---- decks -----------------------------------------------------------------


def branch_deck(cell, corner, options, sizings, inverter=None):
    """Both branches of every sizing, one sweep per sizing, in one session.

    The copy xup starts each point from v(yup) = VDD and gives the branch
    the output holds while the input rises; xdown starts from 0 and gives
    the branch of a falling input.
    """
    vdd = corner[3]
    name = f"{cell.name}_sized"
    first = sizings[0]
    lines = spice.deck_head(f"{cell.name} DC branches, {len(sizings)} sizings", corner, options)
    lines += [".param " + " ".join(f"w_{key}={getattr(first, key):.3f}" for key in GROUPS),
              cell.netlist(name).rstrip()]
    if inverter:
        lines.append(inverter.text.rstrip())
    entry = cell.entry("up", name)
    lines += ["", f"vpwr vpwr 0 {vdd}", "vin  a    0 0",
              f"xup {entry.pins('vpwr', '0', 'a', 'yup')} {name}",
              f"xdown {entry.pins('vpwr', '0', 'a', 'ydown')} {name}"]
    saved = ["v(yup)", "v(ydown)"]
    if inverter:
        lines.append(f"xinv {inverter.pins('vpwr', '0', 'a', 'yinv')} {inverter.name}")
        saved.append("v(yinv)")
    lines += [f".nodeset v(yup)={vdd} v(ydown)=0", "", ".control",
              "set wr_singlescale", "set wr_vecnames"]
    for index, sizing in enumerate(sizings):
        lines += [f"alterparam w_{key} = {getattr(sizing, key):.3f}" for key in GROUPS]
        lines += ["reset", f"dc vin 0 {vdd} {vdd / STEPS:.6g}",
                  f"wrdata {sweep_name(index)} {' '.join(saved)}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_deck(inverter, corner, options):
    vdd = corner[3]
    lines = spice.deck_head(f"{INVERTER} DC transfer", corner, options)
    lines += [inverter.text.rstrip(), "", f"vpwr vpwr 0 {vdd}", "vin  a    0 0",
              f"xinv {inverter.pins('vpwr', '0', 'a', 'yinv')} {inverter.name}",
              "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vin 0 {vdd} {vdd / STEPS:.6g}", "wrdata inverter.txt v(yinv)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def continuation_deck(cell, corner, options, sizings):
    """One copy swept up and then down per sizing, for a run with ngbehavior=spa.

    Without hsa, each point of a sweep starts from the one before, so the
    rising sweep follows the high branch and the falling sweep the low one.
    """
    vdd = corner[3]
    name = f"{cell.name}_sized"
    first = sizings[0]
    lines = spice.deck_head(f"{cell.name} DC branches by continuation, {len(sizings)} sizings",
                      corner, options)
    lines += [".param " + " ".join(f"w_{key}={getattr(first, key):.3f}" for key in GROUPS),
              cell.netlist(name).rstrip()]
    entry = cell.entry("traced", name)
    lines += ["", f"vpwr vpwr 0 {vdd}", "vin  a    0 0",
              f"xs {entry.pins('vpwr', '0', 'a', 'y')} {name}",
              f".nodeset v(y)={vdd}", "", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, sizing in enumerate(sizings):
        lines += [f"alterparam w_{key} = {getattr(sizing, key):.3f}" for key in GROUPS]
        lines += ["reset",
                  f"dc vin 0 {vdd} {vdd / STEPS:.6g}", f"wrdata {sweep_name(index, 'rising')} v(y)",
                  f"dc vin {vdd} 0 {-vdd / STEPS:.6g}",
                  f"wrdata {sweep_name(index, 'falling')} v(y)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_name(index, kind="sweep"):
    return f"{kind}_{index:03d}.txt"


# ---- sweep files -----------------------------------------------------------

def read_curves(path, names, vdd, steps=STEPS, falling=False):
    """Input and named outputs of a wrdata file (wr_singlescale, wr_vecnames).

    The input must run from 0 to VDD (VDD to 0 if falling) in steps equal
    sweep steps; a falling sweep is returned in rising order.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise StudyError(f"{path} is empty")
    if not text.endswith("\n"):
        raise StudyError(f"{path} does not end in a newline (truncated?)")
    header = lines[0].split()
    if [word.lower() for word in header[1:]] != [name.lower() for name in names]:
        raise StudyError(f"{path}: columns {' '.join(header)}, expected a sweep and "
                         f"{' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise StudyError(f"{path}: line {number} holds {len(words)} fields where "
                             f"{len(header)} are expected (truncated?)")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"{path}: line {number} is not numeric: '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"{path}: line {number} holds NaN or infinite values")
        rows.append(values)
    if len(rows) != steps + 1:
        raise StudyError(f"{path}: {len(rows)} points, expected {steps + 1} (truncated?)")
    data = np.array(rows)
    if falling:
        data = data[::-1]
    vin = data[:, 0]
    expected = np.linspace(0.0, vdd, steps + 1)
    if np.max(np.abs(vin - expected)) > 1e-6 * max(vdd, 1.0):
        raise StudyError(f"{path}: sweep from {data[0, 0]:g} to {data[-1, 0]:g} V is not "
                         f"{steps} equal steps {'down from' if falling else 'from 0 to'} "
                         f"{vdd:g} V{' to 0' if falling else ''}")
    return vin, {name: data[:, k + 1] for k, name in enumerate(names)}


# ---- figures ---------------------------------------------------------------

def crossing(vin, vout, vdd, what="the curve"):
    """Input in V where the output falls through VDD/2; exactly one crossing allowed."""
    vin, vout = mec.curves(vin, vout)
    excess = vout - vdd / 2
    high = excess >= 0
    changes = np.nonzero(high[:-1] != high[1:])[0]
    if len(changes) == 0:
        level = "above" if high[0] else "below"
        raise StudyError(f"{what} never crosses VDD/2 (it stays {level})")
    if len(changes) > 1:
        near = ", ".join(f"{1e3 * vin[k]:.1f}" for k in changes[:4])
        raise StudyError(f"{what} crosses VDD/2 {len(changes)} times, near {near} mV; "
                         "a branch was lost at some points")
    k = changes[0]
    if not high[k]:
        raise StudyError(f"{what} rises through VDD/2 near {1e3 * vin[k]:.1f} mV, "
                         "so it is not an inverting transfer curve")
    fraction = excess[k] / (excess[k] - excess[k + 1])
    return float(vin[k] + fraction * (vin[k + 1] - vin[k]))


def check_branches(vin, up, down, vplus, vminus, what="the cell"):
    """The high branch is never below the low one, and the two agree outside the loop."""
    gap = 1e3 * (np.asarray(up) - np.asarray(down))
    step = vin[1] - vin[0]
    if gap.min() < -BRANCH_TOLERANCE_MV:
        k = int(gap.argmin())
        raise StudyError(f"{what}: the up-sweep branch is {-gap[k]:.2f} mV below the "
                         f"down-sweep branch at {1e3 * vin[k]:.1f} mV")
    outside = (vin < min(vplus, vminus) - step) | (vin > max(vplus, vminus) + step)
    if np.any(np.abs(gap[outside]) > BRANCH_TOLERANCE_MV):
        k = int(np.nonzero(outside & (np.abs(gap) > BRANCH_TOLERANCE_MV))[0][0])
        raise StudyError(f"{what}: the branches differ by {gap[k]:.2f} mV at "
                         f"{1e3 * vin[k]:.1f} mV, outside the loop")


def schmitt_pair(vin, up, down):
    """Upper-left and lower-right wings of a Schmitt cell with a copy of itself.

    Upper left (x low, y high): the first copy's output is high, so it is on
    its up-sweep branch, and the second copy's output is low, on its
    down-sweep branch. Lower right is the other way round.
    """
    return mec.wings(vin, up, down)[0], mec.wings(vin, down, up)[1]


def mixed_pair(vin, up, down, other):
    """Wings of a Schmitt cell with a cell without hysteresis, as in schmitt_pair."""
    return mec.wings(vin, up, other)[0], mec.wings(vin, down, other)[1]


def figures(vin, up, down, inverter, vdd, what="the cell"):
    """Switching points, hysteresis and both pair MECs, all in mV."""
    vplus = crossing(vin, up, vdd, f"{what}: the up-sweep branch")
    vminus = crossing(vin, down, vdd, f"{what}: the down-sweep branch")
    check_branches(vin, up, down, vplus, vminus, what)
    own = schmitt_pair(vin, up, down)
    mixed = mixed_pair(vin, up, down, inverter)
    return {
        "vplus_mv": 1e3 * vplus, "vminus_mv": 1e3 * vminus,
        "hyst_mv": 1e3 * (vplus - vminus),
        "self_mv": 1e3 * min(own), "inv_mv": 1e3 * min(mixed),
        "self_wings_mv": tuple(1e3 * w for w in own),
        "inv_wings_mv": tuple(1e3 * w for w in mixed),
    }


# ---- limits ----------------------------------------------------------------

def hysteresis_rows(cell_short, path):
    figure = f"hysteresis.{cell_short}_mv"
    rows = [spec for spec in spice.limit_tables(path)["spec"] if spec.get("figure") == figure]
    if not rows:
        raise StudyError(f"no spec row for {figure}")
    return rows


def hysteresis_limit(cell_short, path):
    """Smallest hysteresis in mV that the gating rows allow."""
    gating = [spec["min"] for spec in hysteresis_rows(cell_short, path)
              if not spec.get("stretch") and "min" in spec]
    if not gating:
        raise StudyError(f"no gating min for hysteresis.{cell_short}_mv")
    if any(spec.get("unit") != "mV" for spec in hysteresis_rows(cell_short, path)):
        raise StudyError(f"hysteresis.{cell_short}_mv rows must be in mV")
    return float(max(gating))


def stretch_points(cell_short, corners, path):
    """Each corner's process at the stretch temperatures, and the first corner at the
    stretch supplies, as (label, lib, temp, vdd)."""
    supplies, temperatures = set(), set()
    for spec in hysteresis_rows(cell_short, path):
        if spec.get("stretch"):
            at = spec.get("at", {})
            supplies.update(float(v) for v in np.atleast_1d(at.get("vdd", [])))
            temperatures.update(int(t) for t in np.atleast_1d(at.get("temp", [])))
    if not supplies or not temperatures:
        raise StudyError(f"no stretch supply or temperature for hysteresis.{cell_short}_mv")
    points = []
    for _, lib, _, vdd in corners:
        points += [(dc_sizing.stretch_label(lib, t, vdd), lib, t, vdd)
                   for t in sorted(temperatures)]
    _, lib, temp, _ = corners[0]
    points += [(dc_sizing.stretch_label(lib, temp, v), lib, temp, v) for v in sorted(supplies)]
    return points


def limits(corners, hysteresis_mv, minimum, margin_mv=HYSTERESIS_MARGIN_MV):
    """Per corner label, the least hysteresis and the least MEC in mV that a sizing may have."""
    mec_mv = dc_sizing.limits_mv(corners, minimum, SCREEN, RESERVE_MV)
    return {label: {"hyst_mv": hysteresis_mv + margin_mv, "self_mv": mec_mv[label],
                    "inv_mv": mec_mv[label]} for label, _, _, _ in corners}


# ---- choice ----------------------------------------------------------------

FIGURES = ("hyst_mv", "self_mv", "inv_mv")


def margins(row, limit):
    """(margin in mV, corner, figure) of every limited figure of a row."""
    found = []
    for label, bounds in limit.items():
        if label not in row["figures"]:
            raise StudyError(f"{row.get('name', 'row')} has no figures at {label}")
        values = row["figures"][label]
        for figure in FIGURES:
            if figure not in values:
                raise StudyError(f"{row.get('name', 'row')} has no {figure} at {label}")
            found.append((values[figure] - bounds[figure], label, figure))
    return found


def worst(row, limit):
    """(margin, corner, figure) of the smallest margin of a row."""
    found = margins(row, limit)
    if not found:
        raise StudyError(f"{row.get('name', 'row')} has no limited figure")
    return min(found, key=lambda item: item[0])


def meets(row, limit):
    return all(margin >= 0 for margin, _, _ in margins(row, limit))


def choose(rows, limit):
    """Lightest row that meets every limit, or the row with the largest worst margin.

    Returns (row, met). Equal widths go to the larger worst margin, and equal
    worst margins in the fallback to the smaller width.
    """
    if not rows:
        raise StudyError("no candidate sizing to choose from")
    passing = [row for row in rows if meets(row, limit)]
    if passing:
        return min(passing, key=lambda row: (round(row["width"], 6), -worst(row, limit)[0],
                                             row.get("name", ""))), True
    return max(rows, key=lambda row: (worst(row, limit)[0], -round(row["width"], 6),
                                      row.get("name", ""))), False


# ---- sessions --------------------------------------------------------------

def stepping_count(log):
    return sum(log.count(phrase) for phrase in STEPPING)


def unexcused(text):
    """Failure lines of a log, less dynamic gmin failures that true gmin stepping mended.

    When dynamic gmin stepping fails at a sweep point, ngspice falls back to
    true gmin stepping for the same point. If that completes, the point has
    converged, so the dynamic failure is excused; it still counts as a point
    where the nodeset may have been lost, which the checks on the curves and
    the continuation runs look for.
    """
    found, pending, mended = [], None, 0
    for line in text.splitlines():
        lower = line.lower()
        if spice.FAILURE.search(line):
            if "dynamic gmin stepping failed" in lower and pending is None:
                pending = line.strip()
            else:
                found.append(line.strip())
        elif "true gmin stepping completed" in lower and pending is not None:
            pending, mended = None, mended + 1
        elif "starting dynamic gmin stepping" in lower and pending is not None:
            found.append(pending)
            pending = None
    if pending is not None:
        found.append(pending)
    return found, mended


def run_session(folder, deck_text, spiceinit, outputs):
    """spice.run_ngspice with failures excused as in unexcused().

    Returns (wall s, log text, points mended by true gmin stepping).
    """
    wall, text = spice.run_ngspice(folder, deck_text, raw_name=None, spiceinit=spiceinit,
                                   outputs=outputs, failures=lambda log: unexcused(log)[0])
    return wall, text, unexcused(text)[1]


def run_branches(cell, corner, options, sizings, folder, inverter=None):
    """Nodeset branches of every sizing in one hsa session.

    Returns (wall, points stepped, points mended, vin, [(up, down, inverter or None)]).
    """
    vdd = corner[3]
    outputs = [sweep_name(index) for index in range(len(sizings))]
    wall, log, mended = run_session(folder, branch_deck(cell, corner, options, sizings, inverter),
                                    spice.SPICEINIT, outputs)
    names = ["v(yup)", "v(ydown)"] + (["v(yinv)"] if inverter else [])
    vin, curves = None, []
    for name in outputs:
        found_vin, vectors = read_curves(pathlib.Path(folder) / name, names, vdd)
        if vin is not None and not np.array_equal(vin, found_vin):
            raise StudyError(f"{folder}: the sweeps of one session differ")
        vin = found_vin
        curves.append((vectors["v(yup)"], vectors["v(ydown)"], vectors.get("v(yinv)")))
    return wall, stepping_count(log), mended, vin, curves


def run_inverter(inverter, corner, options, folder):
    """(wall, points stepped, 0, vin, vout) of the inverter alone, by spice.run_ngspice."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inverter.txt").unlink(missing_ok=True)
    wall, log = spice.run_ngspice(folder, inverter_deck(inverter, corner, options),
                                  raw_name=None)
    vin, vectors = read_curves(folder / "inverter.txt", ["v(yinv)"], corner[3])
    return wall, stepping_count(log), 0, vin, vectors["v(yinv)"]


def run_continuation(cell, corner, options, sizings, folder):
    """Branches by sweep continuation under ngbehavior=spa: (wall, vin, [(up, down)])."""
    if SPICEINIT_CONTINUATION == spice.SPICEINIT:
        raise StudyError("spice.SPICEINIT no longer sets ngbehavior=hsa")
    vdd = corner[3]
    outputs = [sweep_name(k, kind) for k in range(len(sizings)) for kind in ("rising", "falling")]
    wall, _, _ = run_session(folder, continuation_deck(cell, corner, options, sizings),
                             SPICEINIT_CONTINUATION, outputs)
    vin, curves = None, []
    for index in range(len(sizings)):
        rising_vin, rising = read_curves(pathlib.Path(folder) / sweep_name(index, "rising"),
                                         ["v(y)"], vdd)
        falling_vin, falling = read_curves(pathlib.Path(folder) / sweep_name(index, "falling"),
                                           ["v(y)"], vdd, falling=True)
        for found in (rising_vin, falling_vin):
            if vin is not None and np.max(np.abs(found - vin)) > 1e-9:
                raise StudyError(f"{folder}: the sweeps of one session differ")
            vin = found if vin is None else vin
        curves.append((rising["v(y)"], falling["v(y)"]))
    return wall, vin, curves


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


# ---- git -------------------------------------------------------------------

def provenance(paths):
    """(commit, inputs that differ from it or are not in it)."""
    commit = spice.git_commit()
    relative = [str(pathlib.Path(path).resolve().relative_to(ROOT)) for path in paths
                if pathlib.Path(path).resolve().is_relative_to(ROOT)]
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--",
                             *relative], cwd=ROOT, capture_output=True, text=True)
    if status.returncode != 0:
        raise StudyError(f"git status failed: {status.stderr.strip()}")
    changed = sorted({line[3:].strip() for line in status.stdout.splitlines() if line.strip()})
    return commit, changed


# ---- reports ---------------------------------------------------------------

def write_csv(path, cell, rows, labels, limit, chosen):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {path.name}, generated by study/sizing/schmitt.py, do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(["candidate"] + [f"w_{key}" for key in GROUPS] + ["total_width"]
                        + [f"{label}_{name}" for label in labels
                           for name in ("vplus_mv", "vminus_mv", "hyst_mv",
                                        f"{cell.kind}_{cell.kind}_mv", f"{cell.kind}_inv_mv")]
                        + ["worst_margin_mv", "worst_at", "meets", "chosen"])
        for row in sorted(rows, key=lambda r: (round(r["width"], 6), r["sizing"])):
            margin, label, figure = worst(row, limit)
            writer.writerow([row["name"]]
                            + [f"{getattr(row['sizing'], key):.3f}" for key in GROUPS]
                            + [f"{row['width']:.3f}"]
                            + [f"{row['figures'][l][name]:.2f}" for l in labels
                               for name in ("vplus_mv", "vminus_mv", "hyst_mv", "self_mv",
                                            "inv_mv")]
                            + [f"{margin:.2f}", f"{label} {figure_words(cell, figure)}",
                               int(meets(row, limit)), int(row is chosen)])


def figure_words(cell, figure):
    return {"hyst_mv": "hysteresis", "self_mv": f"{cell.kind}_{cell.kind}",
            "inv_mv": f"{cell.kind}_inv"}[figure]


def device_table(cell, sizing):
    lines = ["| Device | Drain | Gate | Source | Body | Model | Group | W (um) | L (um) |",
             "|--------|-------|------|--------|------|-------|-------|-------:|-------:|"]
    for device, drain, gate, source, body, model, _, _ in cell.devices:
        key = cell.group[device]
        lines.append(f"| {device} | {drain} | {gate} | {source} | {body} | {model} "
                     f"| {GROUPS[key][2]} | {getattr(sizing, key):.3f} | {LENGTH:.2f} |")
    return lines


def write_report(path, study):
    s = study
    cell, chosen, limit, labels = s.cell, s.chosen, s.limit, s.labels
    pair_self, pair_inv = f"{cell.kind}_{cell.kind}", f"{cell.kind}_inv"
    sizing = chosen["sizing"]
    margin, at_label, at_figure = worst(chosen, limit)
    passing = [row for row in s.rows if meets(row, limit)]
    drawn = cell.drawn()
    vdd = s.corners[0][3]
    lines = [
        f"<!-- {path.name}, generated by study/sizing/schmitt.py, do not edit -->",
        "",
        f"# {cell.name} DC sizing",
        "",
        "## 1. Size",
        "",
    ]
    if s.met:
        lines.append(
            f"The chosen sizing is {sizing.name} (W in um per device group), with a total "
            f"device width of {chosen['width']:.3f} um. It is the lightest of the "
            f"{len(s.rows)} candidates that meet the choice rule of section 2 at every corner "
            f"({len(passing)} meet it), and its worst margin is {margin:.1f} mV "
            f"({figure_words(cell, at_figure)} at {at_label}).")
    else:
        lines.append(
            f"None of the {len(s.rows)} candidates meets the choice rule of section 2. The "
            f"sizing with the largest worst margin is {sizing.name} (W in um per device "
            f"group), {margin:.1f} mV ({figure_words(cell, at_figure)} at {at_label}), with a "
            f"total device width of {chosen['width']:.3f} um.")
    if drawn is None:
        lines.append("")
        lines.append(f"The netlist as drawn (`{cell.path.relative_to(ROOT)}`) has unequal "
                     "widths within a group, so it is none of the candidates.")
    else:
        same = "is" if drawn == sizing else "is not"
        lines += ["", f"The netlist as drawn (`{cell.path.relative_to(ROOT)}`) has "
                  f"{drawn.name}, so it {same} the chosen sizing."]
    lines += ["", "The devices of the chosen sizing are listed below. All gates are "
              f"L = {LENGTH:.2f} um, since the five-site cell has no room for a longer channel.",
              ""]
    lines += device_table(cell, sizing)

    # ---- rule
    hyst = next(iter(limit.values()))["hyst_mv"]
    lines += [
        "",
        "## 2. Choice rule",
        "",
        f"A candidate meets the rule if, at every one of the {len(labels)} specified corners, "
        f"its hysteresis H = V+ - V- is at least {s.hyst_spec:.0f} mV (the "
        f"`hysteresis.{cell.short}_mv` row) plus a margin of {HYSTERESIS_MARGIN_MV:.0f} mV, "
        f"that is {hyst:.0f} mV, and the MEC of both pairs ({pair_self}, the cell with a copy "
        f"of itself, and {pair_inv}, the cell with {INVERTER} as drawn) is at least "
        f"{s.minimum:.2f} VDD, plus {RESERVE_MV:.0f} mV at {' and '.join(SCREEN)} as in the "
        "gates' study (`gates_dc.md`). At 0.40 V the MEC limits are "
        + ", ".join(f"{limit[label]['self_mv']:.0f} mV at {label}" for label in labels)
        + ". Among the candidates that meet the rule the one with the smallest total device "
        "width (the sum of W x L / 0.15 um over all six devices) is chosen, and equal widths "
        "go to the larger worst margin, the least of every figure less its limit over the "
        "corners. If no candidate met the rule, the one with the largest worst margin would "
        "be taken.",
        "",
        "V+ is the input at which the output falls through VDD/2 while the input rises, and "
        "V- the input at which it rises through VDD/2 while the input falls. Each butterfly "
        "wing uses the branch each Schmitt stage is on in that state: in the upper-left wing "
        "(x low, y high) the first stage is on its up-sweep branch (output high as long as "
        "that state exists) and a Schmitt second stage on its down-sweep branch, and the "
        "lower-right wing the other way round. The MEC is the smaller wing, so "
        f"{pair_self} = min(wings(x, up, down)[0], wings(x, down, up)[1]) and {pair_inv} = "
        "min(wings(x, up, inv)[0], wings(x, down, inv)[1]) with `mec.wings`.",
    ]

    # ---- chosen per corner
    lines += [
        "",
        "## 3. Chosen sizing at the specified corners",
        "",
        f"| Corner | Temp (C) | VDD (V) | V+ (mV) | V- (mV) | H (mV) | H limit (mV) "
        f"| {pair_self} (mV) | {pair_inv} (mV) | MEC limit (mV) | Limit |",
        "|--------|---------:|--------:|--------:|--------:|-------:|-------------:"
        f"|{'-' * (len(pair_self) + 6)}:|{'-' * (len(pair_inv) + 6)}:|---------------:|-------|",
    ]
    for label, lib, temp, cvdd in s.corners:
        f = chosen["figures"][label]
        ok = all(f[name] >= limit[label][name] for name in FIGURES)
        lines.append(f"| {lib} | {temp} | {cvdd:.2f} | {f['vplus_mv']:.1f} | "
                     f"{f['vminus_mv']:.1f} | {f['hyst_mv']:.1f} | {limit[label]['hyst_mv']:.0f} | "
                     f"{f['self_mv']:.1f} | {f['inv_mv']:.1f} | {limit[label]['self_mv']:.0f} | "
                     f"{'pass' if ok else 'fail'} |")
    lines += [
        "",
        "The wings behind each MEC are given below (upper left, lower right).",
        "",
        f"| Corner | {pair_self} upper left (mV) | {pair_self} lower right (mV) "
        f"| {pair_inv} upper left (mV) | {pair_inv} lower right (mV) | {INVERTER} VM (mV) |",
        f"|--------|{'-' * (len(pair_self) + 18)}:|{'-' * (len(pair_self) + 19)}:"
        f"|{'-' * (len(pair_inv) + 18)}:|{'-' * (len(pair_inv) + 19)}:"
        f"|{'-' * (len(INVERTER) + 10)}:|",
    ]
    for label, lib, _, _ in s.corners:
        f = chosen["figures"][label]
        lines.append(f"| {lib} | {f['self_wings_mv'][0]:.1f} | {f['self_wings_mv'][1]:.1f} | "
                     f"{f['inv_wings_mv'][0]:.1f} | {f['inv_wings_mv'][1]:.1f} | "
                     f"{s.inverter_vm[label]:.1f} |")
    mirror = max(abs(chosen["figures"][label]["self_wings_mv"][0]
                     - chosen["figures"][label]["self_wings_mv"][1]) for label in labels)
    lines += ["", f"The two wings of {pair_self} are one square seen from either stage (the "
              "upper-left wing of the first stage on its up-sweep branch is the lower-right "
              "wing with the stages swapped), and they differ by at most "
              f"{mirror:.2f} mV. The binding figures are the smaller wing of {pair_inv} and "
              "the hysteresis."]

    # ---- grid
    axes = {key: grid_values(*cell.ranges[key], s.values) for key in GROUPS}
    lines += [
        "",
        "## 4. Candidate grid",
        "",
        f"The grid takes {s.values} widths per device group, spread evenly over the range the "
        "layout allows and put on its 0.005 um grid, and every combination, "
        f"{len(s.rows)} candidates in all. Devices of one group have equal widths.",
        "",
        "| Group | Devices | Range (um) | Widths (um) |",
        "|-------|---------|------------|-------------|",
    ]
    for key in GROUPS:
        names = ", ".join(d[0] for d in cell.devices if cell.group[d[0]] == key)
        low, high = cell.ranges[key]
        lines.append(f"| {GROUPS[key][2]} | {names} | {low:g} to {high:g} | "
                     f"{', '.join(f'{w:.3f}' for w in axes[key])} |")
    lines += [
        "",
        "The table below changes one group at a time from the chosen sizing and gives H at "
        "every corner and the least MEC over both pairs and all corners, less its limit.",
        "",
        "| Group | W (um) | Width (um) | " + " | ".join(f"H {label} (mV)" for label in labels)
        + " | MEC margin (mV) | Meets |",
        "|-------|-------:|-----------:|"
        + "|".join("-" * (len(label) + 8) + ":" for label in labels)
        + "|----------------:|-------|",
    ]
    by_sizing = {row["sizing"]: row for row in s.rows}
    for key in GROUPS:
        for width in axes[key]:
            row = by_sizing[dataclasses.replace(sizing, **{key: width})]
            mec_margin = min(m for m, _, figure in margins(row, limit) if figure != "hyst_mv")
            lines.append(f"| {GROUPS[key][2]} | {width:.3f} | {row['width']:.3f} | "
                         + " | ".join(f"{row['figures'][l]['hyst_mv']:.1f}" for l in labels)
                         + f" | {mec_margin:.1f} | {'yes' if meets(row, limit) else 'no'} |")
    hyst_least = {row["sizing"]: min((row["figures"][l]["hyst_mv"], l) for l in labels)
                  for row in s.rows}
    lines += [
        "",
        "Every candidate is listed below, lightest first, with its least hysteresis over the "
        "corners and its worst margin over every limited figure. `"
        f"{cell.short}_dc.csv` holds V+, V-, H and both MECs of every candidate at every "
        "corner.",
        "",
        "| Candidate | Width (um) | Least H (mV) | at | Worst margin (mV) | at | Meets |",
        "|-----------|-----------:|-------------:|----|------------------:|----|-------|",
    ]
    for row in sorted(s.rows, key=lambda r: (round(r["width"], 6), r["sizing"])):
        value, where = hyst_least[row["sizing"]]
        m, l, figure = worst(row, limit)
        mark = " (chosen)" if row is chosen else ""
        lines.append(f"| {row['name']}{mark} | {row['width']:.3f} | {value:.1f} | {where} | "
                     f"{m:.1f} | {figure_words(cell, figure)} at {l} | "
                     f"{'yes' if meets(row, limit) else 'no'} |")

    # ---- stretch
    lines += [
        "",
        "## 5. Stretch points",
        "",
        f"The stretch rows of `hysteresis.{cell.short}_mv` put each corner's process at "
        + " C and ".join(str(t) for t in sorted({p[2] for p in s.stretch if p[3] == vdd}))
        + f" C, and {s.corners[0][1]} {s.corners[0][2]} C at "
        + ", ".join(f"{v:.2f}" for v in sorted({p[3] for p in s.stretch if p[3] != vdd}))
        + " V. They gate nothing and take no part in the choice. The table gives the chosen "
        "sizing there.",
        "",
        f"| Point | Process | Temp (C) | VDD (V) | V+ (mV) | V- (mV) | H (mV) | {pair_self} (mV) "
        f"| {pair_inv} (mV) | MEC / VDD |",
        f"|-------|---------|---------:|--------:|--------:|--------:|-------:"
        f"|{'-' * (len(pair_self) + 6)}:|{'-' * (len(pair_inv) + 6)}:|----------:|",
    ]
    under = []
    for label, lib, temp, svdd in s.stretch:
        f = s.stretch_figures[label]
        fraction = min(f["self_mv"], f["inv_mv"]) / (1e3 * svdd)
        lines.append(f"| {label} | {lib} | {temp} | {svdd:.2f} | {f['vplus_mv']:.1f} | "
                     f"{f['vminus_mv']:.1f} | {f['hyst_mv']:.1f} | {f['self_mv']:.1f} | "
                     f"{f['inv_mv']:.1f} | {fraction:.3f} |")
        if f["hyst_mv"] < s.hyst_spec or fraction < s.minimum:
            under.append(label)
    lines += ["", (f"The points under {s.hyst_spec:.0f} mV of hysteresis or {s.minimum:.2f} VDD "
                   f"of MEC are {', '.join(under)}." if under else
                   f"Every stretch point keeps {s.hyst_spec:.0f} mV of hysteresis and "
                   f"{s.minimum:.2f} VDD of MEC.")]

    # ---- energy
    run = s.energy["_run"]
    mine, inv = s.energy[cell.name], s.energy[INVERTER]
    lines += [
        "",
        "## 6. Energy per FO4 cycle",
        "",
        f"The chosen sizing is driven by a copy of itself and loads four copies of itself, at "
        f"{s.corners[0][1]} {s.corners[0][2]} C and {s.corners[0][3]:.2f} V (`fo4.py`). The "
        f"input period is {2e6 * run['half']:.0f} us. The energy is the charge drawn from the "
        "supply of the cell under test over the second full input cycle, times VDD. "
        f"{INVERTER} as drawn, in the same session with its own driver and loads, is given "
        "for comparison.",
        "",
        "| Cell | Energy (fJ) | Leakage (fJ) | Rise (ns) | Fall (ns) |",
        "|------|------------:|-------------:|----------:|----------:|",
        f"| {cell.name} ({sizing.name}) | {mine['energy_fj']:.3f} | {mine['leak_fj']:.3f} | "
        f"{1e9 * mine['t_rise']:.0f} | {1e9 * mine['t_fall']:.0f} |",
        f"| {INVERTER} | {inv['energy_fj']:.3f} | {inv['leak_fj']:.3f} | "
        f"{1e9 * inv['t_rise']:.0f} | {1e9 * inv['t_fall']:.0f} |",
    ]

    # ---- checks
    c, n = s.checks, s.sessions
    lines += [
        "",
        "## 7. Checks",
        "",
        f"Every pair of curves must cross VDD/2 exactly once, falling, and the run stops "
        f"otherwise (a curve that never crosses is an error, never a margin of 0 mV). The "
        f"up-sweep branch must never lie more than {BRANCH_TOLERANCE_MV:g} mV below the "
        f"down-sweep one, and the two must agree to {BRANCH_TOLERANCE_MV:g} mV outside "
        "the loop, where the cell has one state.",
        "",
        f"For the chosen sizing at the {len(s.corners)} corners and {len(s.stretch)} stretch "
        "points, both wings of both pairs were repeated by the direct square search "
        f"(`mec.wings_by_search`); they differ by at most {c['search_mv']:.2f} mV, and the run "
        f"stops above {SEARCH_TOLERANCE_MV} mV.",
        "",
        "The nodeset branches of every candidate at every corner, and of the chosen sizing "
        "at every stretch point, were traced a second time by plain sweep continuation: one "
        "copy of the cell swept from 0 to VDD and then from VDD to 0 under ngbehavior=spa, "
        "where each point starts from the one before, all candidates of a corner in one "
        f"session. Over these {s.continuation['count']} cases V+, V- and both MECs of the two "
        f"methods differ by at most {s.continuation['spread_mv']:.2f} mV, and the run stops "
        f"above {CONTINUATION_TOLERANCE_MV:g} mV. A branch lost at a point inside the loop "
        "would move V+ down or V- up, so this is the check that the nodesets held.",
        "",
        ("The stretch points " + " and ".join(c["repeats"]) + " repeat specified corners in "
         "sessions that hold only the chosen sizing and the inverter, without alterparam, and "
         f"differ from section 3 by at most {c['repeat_mv']:.2f} mV in V+, V-, H and the MECs "
         f"(the run stops above {REPEAT_TOLERANCE_MV} mV)." if c["repeats"] else
         "No stretch point repeats a specified corner, so the candidate sessions were not "
         "repeated without alterparam."),
        "",
        f"In the hsa sessions, {n['stepped']} of {n['points']} sweep points "
        f"({100 * n['stepped'] / n['points']:.1f} %) did not converge by Newton iteration from "
        "their starting point and needed gmin stepping. At "
        f"{n['mended']} of them dynamic gmin stepping failed and true gmin stepping then "
        "converged. `spice.run_ngspice` stops at any failure line by default, so the branch "
        "sessions give it a filter that excuses exactly that sequence and no other failure. "
        "Gmin stepping can leave the nodeset's state, which is why the continuation check "
        "above covers every candidate.",
    ]

    # ---- method
    lines += [
        "",
        "## 8. Method and run time",
        "",
        "ngspice 45 runs every sweep session with ngbehavior=hsa, as signoff does, and in "
        "that mode it solves each point of a DC sweep afresh, so continuation cannot follow a "
        "branch. Each session therefore holds two copies of the cell on the same input: one "
        "with `.nodeset v(yup)=VDD`, whose output falls through VDD/2 at V+, and one with "
        "`.nodeset v(ydown)=0`, whose output rises through VDD/2 at V-. Decks hold no more "
        "than the two copies and the inverter, since a deck of ten copies lost the branches. "
        f"The candidates of a corner run in sessions of up to {CHUNK}, with the device widths "
        "as parameters set by `alterparam` and `reset` before each sweep, and each sweep is "
        "written by `wrdata`; a session loads the models once, and a corner is split into "
        f"{math.ceil(len(s.rows) / CHUNK)} sessions only so that {s.jobs} sessions stay busy. "
        f"The input runs from 0 to VDD in VDD/{STEPS} steps "
        f"({1e3 * vdd / STEPS:.2f} mV at {vdd:.2f} V), so V+ and V- are found to about one "
        f"step. {INVERTER} as drawn runs in a session of its own at each corner, and with "
        "the chosen sizing in the sessions of the stretch points. The continuation sessions "
        "of section 7 run beside them. VNB is tied to VGND and VPB "
        "to VPWR, and drain and source areas are left at zero. The corners and limits are "
        "read from `signoff/kisma.toml` and its included `signoff/kisma.limits.toml`, and "
        "the simulator options only from its `[spice] options`.",
        "",
        f"Sessions ran at most {s.jobs} side by side with one thread each. The wall times "
        "are given below.",
        "",
        "| Step | Sessions | Wall time (s) |",
        "|------|---------:|--------------:|",
    ]
    for step, (count, wall) in s.walls.items():
        lines.append(f"| {step} | {count} | {wall:.0f} |")
    changed = (" The inputs " + ", ".join(f"`{p}`" for p in s.changed)
               + " differ from that commit or are not in it." if s.changed else "")
    lines += [
        "",
        f"The figures were produced by `{s.command}` at commit {s.commit}.{changed}",
    ]
    path.write_text("\n".join(lines) + "\n")


# ---- study -----------------------------------------------------------------

def spread(known, traced, names=("vplus_mv", "vminus_mv", "self_mv", "inv_mv")):
    """Largest difference in mV between two figure sets, and the figure it is in."""
    return max((abs(known[name] - traced[name]), name) for name in names)


class Study:
    def __init__(self, args, argv):
        self.args = args
        self.command = spice.command_line("schmitt.py", argv)
        self.jobs = args.jobs
        self.values = args.values
        self.cell = Cell(args.cell)
        self.options = spice.spice_options(args.config)
        self.corners = spice.corners(args.config)
        self.labels = [label for label, _, _, _ in self.corners]
        missing = [label for label in SCREEN if label not in self.labels]
        if missing:
            raise StudyError(f"the configuration has no {' '.join(missing)} corner")
        kind = self.cell.kind
        self.minimum = spice.pair_limit([f"{kind}_{kind}", f"{kind}_inv"], args.config)
        self.hyst_spec = hysteresis_limit(self.cell.short, args.config)
        self.limit = limits(self.corners, self.hyst_spec, self.minimum)
        self.stretch = stretch_points(self.cell.short, self.corners, args.config)
        self.inverter = dc_sizing.inverter_entry()
        self.work = pathlib.Path(args.work) / self.cell.short
        self.sizings = candidates(self.cell, self.values)
        self.walls = {}
        self.sessions = {"stepped": 0, "mended": 0, "points": 0}
        config = pathlib.Path(args.config).resolve()
        included = spice.load_toml(config).get("include")
        inputs = [self.cell.path, dc_sizing.CELL_SPICE, config, ROOT / "snm" / "nearest.py"]
        if included:
            inputs.append(ROOT / included if not pathlib.Path(included).is_absolute()
                          else pathlib.Path(included))
        inputs += [HERE / f"{name}.py" for name in
                   ("schmitt", "spice", "mec", "fo4", "dc_sizing", "gates")]
        self.commit, self.changed = provenance(inputs)

    def row(self, sizing, figures_by_label):
        return {"sizing": sizing, "name": sizing.name, "width": self.cell.width(sizing),
                "figures": figures_by_label}

    def count(self, stepped, mended, points):
        self.sessions["stepped"] += stepped
        self.sessions["mended"] += mended
        self.sessions["points"] += points

    def work_one(self, job):
        """Run one session; job is (what, corner, chunk index, sizings)."""
        what, corner, k, part = job
        label = corner[0]
        suffix = f"_{k:02d}" if k is not None else ""
        folder = self.work / f"{what}_{label}{suffix}"
        if what == "inverter":
            found = run_inverter(self.inverter, corner, self.options, folder)
        elif what == "branches":
            found = run_branches(self.cell, corner, self.options, part, folder)
        elif what == "stretch":
            found = run_branches(self.cell, corner, self.options, part, folder,
                                 inverter=self.inverter)
        elif what == "continuation":
            found = run_continuation(self.cell, corner, self.options, part, folder)
        elif what == "fo4":
            entry = self.cell.entry("chosen", self.cell.name, part[0])
            found = fo4.energy(corner, self.options, [entry, self.inverter], folder,
                               check=entry)
            found = (found["_run"]["wall"], found)
        else:
            raise StudyError(f"unknown session kind {what}")
        extra = f", {found[1]} points stepped, {found[2]} mended" if len(found) == 5 else ""
        print(f"  {what:12s} {label:14s}{suffix:4s} {found[0]:6.1f} s{extra}", flush=True)
        return found

    def side_by_side(self, jobs, step):
        stamp = time.time()
        found = dc_sizing.side_by_side(jobs, self.work_one, self.jobs)
        self.walls[step] = (len(jobs), time.time() - stamp)
        return found

    def sweep(self):
        """Every candidate at every corner by nodesets, the inverter, and continuation."""
        jobs = [("branches", corner, k, part) for corner in self.corners
                for k, part in enumerate(chunks(self.sizings, CHUNK))]
        jobs += [("continuation", corner, None, self.sizings) for corner in self.corners]
        jobs += [("inverter", corner, None, None) for corner in self.corners]
        print(f"{len(self.sizings)} candidates at {len(self.corners)} corners, "
              f"{len(jobs)} sessions")
        found = self.side_by_side(jobs, "candidates: nodesets, continuation, inverter")

        branches, traced, inverter = {}, {}, {}
        for (what, corner, _, part), result in zip(jobs, found):
            label = corner[0]
            if what == "inverter":
                _, stepped, mended, vin, vout = result
                inverter[label] = (vin, vout)
                self.count(stepped, mended, len(vin))
            elif what == "branches":
                _, stepped, mended, vin, curves = result
                self.count(stepped, mended, len(vin) * len(part))
                for sizing, (up, down, _) in zip(part, curves):
                    branches.setdefault(label, {})[sizing] = (vin, up, down)
            else:
                _, vin, curves = result
                for sizing, (up, down) in zip(part, curves):
                    traced.setdefault(label, {})[sizing] = (vin, up, down)
        self.inverter_curves, self.branches = inverter, branches
        self.inverter_vm = {}
        for label, _, _, vdd in self.corners:
            vin, vout = inverter[label]
            self.inverter_vm[label] = 1e3 * crossing(vin, vout, vdd, f"{INVERTER} at {label}")

        self.rows, self.continuation = [], {"spread_mv": 0.0, "count": 0}
        for sizing in self.sizings:
            by_label = {}
            for label, _, _, vdd in self.corners:
                vin, up, down = branches[label][sizing]
                inv_vin, inv = inverter[label]
                if np.max(np.abs(vin - inv_vin)) > 1e-9:
                    raise StudyError(f"{label}: the inverter and the cell sweeps differ")
                by_label[label] = figures(vin, up, down, inv, vdd, f"{sizing.name} at {label}")
                self.compare(by_label[label], traced[label][sizing], inv, vdd,
                             f"{sizing.name} at {label}")
            self.rows.append(self.row(sizing, by_label))

    def compare(self, known, traced_curves, inv, vdd, what):
        """Stop if continuation moves V+, V- or an MEC by more than the tolerance."""
        vin, up, down = traced_curves
        traced = figures(vin, up, down, inv, vdd, f"{what}, by continuation")
        worst_spread, name = spread(known, traced)
        if worst_spread > CONTINUATION_TOLERANCE_MV:
            raise StudyError(f"{what}: {name[:-3]} {known[name]:.2f} mV by nodesets, "
                             f"{traced[name]:.2f} mV by continuation")
        self.continuation["spread_mv"] = max(self.continuation["spread_mv"], worst_spread)
        self.continuation["count"] += 1

    def follow_up(self):
        """Stretch points, their continuation check and the FO4 energy of the chosen sizing."""
        sizing = self.chosen["sizing"]
        jobs = [("fo4", self.corners[0], None, [sizing])]
        jobs += [("stretch", corner, None, [sizing]) for corner in self.stretch]
        jobs += [("continuation", corner, None, [sizing]) for corner in self.stretch]
        found = dict(zip([(job[0], job[1]) for job in jobs],
                         self.side_by_side(jobs, "chosen: stretch points and FO4")))
        self.energy = found[("fo4", self.corners[0])][1]

        self.stretch_figures, curves = {}, {}
        for corner in self.stretch:
            label, vdd = corner[0], corner[3]
            _, stepped, mended, vin, [(up, down, inv)] = found[("stretch", corner)]
            self.count(stepped, mended, len(vin))
            curves[label] = (vin, up, down, inv)
            self.stretch_figures[label] = figures(vin, up, down, inv, vdd,
                                                  f"{sizing.name} at {label}")
            _, traced_vin, [(traced_up, traced_down)] = found[("continuation", corner)]
            if np.max(np.abs(traced_vin - vin)) > 1e-9:
                raise StudyError(f"{label}: the continuation and nodeset sweeps differ")
            self.compare(self.stretch_figures[label], (vin, traced_up, traced_down), inv, vdd,
                         f"{sizing.name} at {label}")
        for label, _, _, _ in self.corners:
            vin, up, down = self.branches[label][sizing]
            curves[label] = (vin, up, down, self.inverter_curves[label][1])
        self.checks = self.check(curves)

    def check(self, curves):
        """Square search at every point and the repeated corners, for the chosen sizing."""
        checks = {"search_mv": 0.0, "repeat_mv": 0.0, "repeats": []}
        for label, (vin, up, down, inv) in curves.items():
            known = self.stretch_figures.get(label) or self.chosen["figures"][label]
            searched = {
                "self_wings_mv": (mec.wings_by_search(vin, up, down)[0],
                                  mec.wings_by_search(vin, down, up)[1]),
                "inv_wings_mv": (mec.wings_by_search(vin, up, inv)[0],
                                 mec.wings_by_search(vin, down, inv)[1]),
            }
            for name, pair in searched.items():
                for side, value, got in zip(("upper left", "lower right"), pair, known[name]):
                    gap = abs(1e3 * value - got)
                    if gap > SEARCH_TOLERANCE_MV:
                        raise StudyError(f"{label} {name[:-9]} {side}: wing {got:.2f} mV, "
                                         f"square search {1e3 * value:.2f} mV")
                    checks["search_mv"] = max(checks["search_mv"], gap)
        for label, lib, temp, vdd in self.stretch:
            same = [c[0] for c in self.corners if (c[1], c[2], c[3]) == (lib, temp, vdd)]
            if not same:
                continue
            checks["repeats"].append(label)
            gap, name = spread(self.stretch_figures[label], self.chosen["figures"][same[0]],
                               ("vplus_mv", "vminus_mv", "hyst_mv", "self_mv", "inv_mv"))
            if gap > REPEAT_TOLERANCE_MV:
                raise StudyError(f"{label}: {name[:-3]} differs by {gap:.2f} mV from the "
                                 f"candidate session at {same[0]}")
            checks["repeat_mv"] = max(checks["repeat_mv"], gap)
        return checks

    def run(self):
        start = time.time()
        self.sweep()
        self.chosen, self.met = choose(self.rows, self.limit)
        margin, label, figure = worst(self.chosen, self.limit)
        print(f"chosen {self.chosen['name']}, {self.chosen['width']:.3f} um, worst margin "
              f"{margin:.2f} mV ({figure_words(self.cell, figure)} at {label}), "
              f"{'meets' if self.met else 'does not meet'} the rule")
        self.follow_up()
        self.walls["total"] = (sum(count for count, _ in self.walls.values()),
                               time.time() - start)
        out = pathlib.Path(self.args.out)
        write_csv(out / f"{self.cell.short}_dc.csv", self.cell, self.rows, self.labels,
                  self.limit, self.chosen)
        write_report(out / f"{self.cell.short}_dc.md", self)
        self.summary()

    def summary(self):
        pair_self, pair_inv = f"{self.cell.kind}_{self.cell.kind}", f"{self.cell.kind}_inv"
        print(f"{'point':14s} {'V+':>7s} {'V-':>7s} {'H':>7s} {pair_self:>12s} {pair_inv:>10s}")
        rows = [(c[0], self.chosen["figures"][c[0]]) for c in self.corners]
        rows += [(c[0], self.stretch_figures[c[0]]) for c in self.stretch]
        for label, f in rows:
            print(f"{label:14s} {f['vplus_mv']:7.1f} {f['vminus_mv']:7.1f} {f['hyst_mv']:7.1f} "
                  f"{f['self_mv']:12.1f} {f['inv_mv']:10.1f}")
        mine = self.energy[self.cell.name]
        print(f"energy per FO4 cycle at {self.corners[0][0]}: {mine['energy_fj']:.3f} fJ "
              f"({self.energy[INVERTER]['energy_fj']:.3f} fJ for {INVERTER})")
        print(f"total wall {self.walls['total'][1]:.1f} s")


# ======================================================================
# command line
# ======================================================================

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="DC sizing study of a Schmitt cell")
    parser.add_argument("cell", help=f"Schmitt cell, one of {', '.join(LAYOUTS)}")
    parser.add_argument("--values", type=int, default=VALUES,
                        help=f"widths per device group, default {VALUES}")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS,
                        help=f"ngspice sessions side by side, at most {MAX_JOBS}")
    parser.add_argument("--config", default=str(spice.CONFIG))
    parser.add_argument("--work", default="/tmp/sizing/schmitt")
    parser.add_argument("--out", default=str(HERE))
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    if not 2 <= args.values <= 6:
        parser.error("--values must be 2 to 6")
    try:
        Study(args, argv).run()
    except (StudyError, ValueError) as error:
        raise SystemExit(f"schmitt: {error}")


if __name__ == "__main__":
    main()
