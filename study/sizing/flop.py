# ======================================================================
# flop.py                   sizing study of a static flop
# ======================================================================

# Every transient here steps through a bistable circuit, and a step that
# spans a clock edge can land the Newton solution on the wrong state of a
# latch (the ff master flipped with a 0.4 us step over a 1 us edge). Each
# edge is therefore written as EDGE_SEGMENTS pwl segments, whose corners
# are breakpoints that bound the step, and the chosen sizing is run again
# with a four times finer step limit to show that the results hold.

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import pathlib
import re
import subprocess
import sys
import threading
import time

import numpy as np

# keep the study folder free of bytecode
sys.dont_write_bytecode = True
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import dc_sizing
import gates
import mec
import mismatch
import schmitt
import spice
from spice import StudyError

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
MAX_JOBS = 8
STEPS = 200
LOOP_CHUNK = 2
PORTS = ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q")
STORAGE = ("m1", "m2", "s1", "s2")
PROBED = STORAGE + ("clkn", "clkp")
LOOPS = ("master", "slave")
MIN_WIDTH = 0.42
SHORT, LONG = 0.15, 0.22
LENGTHS = (0.15, 0.18, 0.20, 0.22, 0.25)

SETTLE = 0.10
RAIL = 0.01
RETENTION = 10e-3
RETENTION_POINTS = ("ff_125C_0v40", "fs_025C_0v40")
RETENTION_HALF_MIN = 20e-6
CHARGE_POINTS = ("tt_025C_0v40", "ff_125C_0v40")
CHARGE_STEP_FF = 0.01
CAP_TOLERANCE = 0.10
AC_FREQUENCY = 1e3
HAND_FACTOR = 1.5
EDGE_SEGMENTS = 20
EDGE_FRACTION = 1 / 20
STEP_LIMIT = 400
FINER = 4
STEP_TOLERANCE = 0.01
ENERGY_TOLERANCE = 0.03
SEARCH_TOLERANCE = 0.5e-3
TWINS = {"fs": max, "sf": min}

# Half clock period per point, at least ten times the CLK to Q delay of the
# drawn flop there (about tt 0.9 us, ss 260 us, ff 21 ns, sf 1.7 us, fs 2.9 us,
# sf at -40 C 173 us, tt at 0.30 V 7 us).
HALF_PERIOD = {
    "tt_025C_0v40": 20e-6,
    "ss_n40C_0v40": 4e-3,
    "ff_125C_0v40": 1e-6,
    "sf_025C_0v40": 200e-6,
    "fs_025C_0v40": 200e-6,
    "tt_025C_0v30": 200e-6,
    "sf_n40C_0v40": 4e-3,
    "fs_125C_0v40": 20e-6,
}

# device groups whose pFET length a candidate sets; every W stays at MIN_WIDTH
GROUPS = {
    # key       devices                                             description
    "loop":   (("XPM0", "XPF0", "XPF1", "XPS0", "XPG0", "XPG1"),   "loop pFETs"),
    "reset":  (("XPM1", "XPG2"),                                    "clear pFETs"),
    "gate":   (("XPT0", "XPT1"),                                    "gate pFETs"),
    "output": (("XPQ",),                                            "output pFET"),
}

# clock inverters, (W, L) in um of XNC0, XPC0, XNC1 and XPC1
CLOCKS = {
    # key   XNC0          XPC0          XNC1          XPC1
    "min":  ((0.42, 0.15), (0.42, 0.15), (0.42, 0.15), (0.42, 0.15)),
    "wide": ((0.42, 0.15), (0.84, 0.15), (0.42, 0.15), (0.42, 0.15)),
    "long": ((0.42, 0.15), (0.42, 0.22), (0.42, 0.15), (0.42, 0.15)),
    "p17":  ((0.42, 0.15), (0.42, 0.17), (0.42, 0.15), (0.42, 0.17)),
    "p18":  ((0.42, 0.15), (0.42, 0.18), (0.42, 0.15), (0.42, 0.18)),
    "p20":  ((0.42, 0.15), (0.42, 0.20), (0.42, 0.15), (0.42, 0.20)),
}
CLOCK_DEVICES = ("XNC0", "XPC0", "XNC1", "XPC1")

# mismatch screen of the candidates that meet every nominal requirement
MISMATCH_POINT = "fs_025C_0v40"
MISMATCH_SAMPLES = 100


def label_of(lib, temp, vdd):
    return dc_sizing.stretch_label(lib, temp, vdd)


def points(corners):
    """Corners as (label, lib, temp, vdd) with the full label, e.g. tt_025C_0v40."""
    return [(label_of(lib, temp, vdd), lib, temp, vdd) for _, lib, temp, vdd in corners]


def half_period(label):
    if label not in HALF_PERIOD:
        raise StudyError(f"no half clock period is set for {label}")
    return HALF_PERIOD[label]


def blob(path):
    """Git object name of a file as it is now, committed or not."""
    run = subprocess.run(["git", "hash-object", str(path)], cwd=ROOT, capture_output=True,
                         text=True)
    if run.returncode != 0 or not run.stdout.strip():
        raise StudyError(f"git hash-object failed for {path}: {run.stderr.strip()}")
    return run.stdout.strip()[:12]


# ---- schematic -------------------------------------------------------------

class Schematic:
    """Ports, devices and text of a flop netlist."""

    def __init__(self, name, path=None):
        self.name = name
        self.short = name.removeprefix("kisma__")
        self.path = pathlib.Path(path) if path else ROOT / "cells" / name / f"{name}.spice"
        if not self.path.is_file():
            raise StudyError(f"no netlist {self.path}")
        self.text = self.path.read_text()
        self.ports = gates.ports(self.text, name)
        missing = [port for port in PORTS if port not in self.ports]
        if missing:
            raise StudyError(f"{name}: no port {' '.join(missing)}")
        self.devices = {d[0]: d for d in gates.read_devices(self.text, name)}
        nets = {net for d in self.devices.values() for net in d[1:5]}
        missing = [net for net in PROBED if net not in nets]
        if missing:
            raise StudyError(f"{name}: no net {' '.join(missing)}")
        named = [d for key in GROUPS for d in GROUPS[key][0]] + list(CLOCK_DEVICES)
        unknown = [device for device in named if device not in self.devices]
        if unknown:
            raise StudyError(f"{name}: no device {' '.join(unknown)}")

    def sizes(self):
        return {device: (d[6], d[7]) for device, d in self.devices.items()}


def rewrite(text, cell, sizes, name=None):
    """The subcircuit text with w= and l= of the named devices set, renamed if name is given."""
    lines = text.splitlines()
    found = {}
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside and name:
                lines[index] = re.sub(rf"^(\s*\.subckt\s+){re.escape(cell)}\b",
                                      lambda m: m.group(1) + name, line, flags=re.IGNORECASE)
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
            if name:
                lines[index] = f".ends {name}"
            continue
        device = next((key for key in sizes if key.lower() == keyword), None)
        if device is None:
            continue
        if device in found:
            raise StudyError(f"{cell}: {device} appears twice")
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise StudyError(f"{cell}: {device} continues on the next line, which the "
                             "rewrite does not handle")
        w, l = sizes[device]
        new, count = re.subn(r"\bw=\S+", f"w={w:g}", line, flags=re.IGNORECASE)
        new, count_l = re.subn(r"\bl=\S+", f"l={l:g}", new, flags=re.IGNORECASE)
        if count != 1 or count_l != 1:
            raise StudyError(f"{cell}: {device} has {count} w= and {count_l} l=, expected one each")
        lines[index] = new
        found[device] = index
    missing = [device for device in sizes if device not in found]
    if missing:
        raise StudyError(f"{cell}: no device {' '.join(missing)} to resize")
    return "\n".join(lines) + "\n"


def probe(text, cell, name):
    """The subcircuit renamed, with the storage and clock nets added as ports."""
    pattern = re.compile(rf"^(\s*\.subckt\s+){re.escape(cell)}(\s.*)$", re.IGNORECASE | re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise StudyError(f"no single .subckt line of {cell}")
    text = pattern.sub(lambda m: f"{m.group(1)}{name}{m.group(2)} {' '.join(PROBED)}", text)
    return re.sub(rf"^\.ends\s+{re.escape(cell)}\s*$", f".ends {name}", text,
                  flags=re.IGNORECASE | re.MULTILINE)


def subckt(text, cell):
    """Only the .subckt block of cell from a netlist text."""
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s.*?^\s*\.ends\b[^\n]*$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise StudyError(f"no subcircuit {cell}")
    return match.group(0) + "\n"


# ---- candidates ------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Candidate:
    loop: float
    reset: float
    gate: float
    output: float = SHORT
    clock: str = "min"

    @property
    def name(self):
        return (f"loop {self.loop:.2f} reset {self.reset:.2f} gate {self.gate:.2f} "
                f"out {self.output:.2f} clk {self.clock}")

    def sizes(self):
        """(W, L) in um of every device the candidate sets."""
        if self.clock not in CLOCKS:
            raise StudyError(f"unknown clock inverter {self.clock}")
        found = {}
        for key, (devices, _) in GROUPS.items():
            for device in devices:
                found[device] = (MIN_WIDTH, getattr(self, key))
        for device, size in zip(CLOCK_DEVICES, CLOCKS[self.clock]):
            found[device] = size
        return found


def candidates():
    found = []
    for loop in LENGTHS:
        for side in sorted({SHORT, LONG, loop}):
            found.append(Candidate(loop, side, side))
    found += [Candidate(LONG, SHORT, LONG), Candidate(LONG, LONG, SHORT),
              Candidate(LONG, LONG, LONG, output=LONG),
              Candidate(LONG, LONG, LONG, clock="wide"), Candidate(LONG, LONG, LONG, clock="long")]
    latch = 0.20
    for clock in ("min", "p17", "p18", "p20"):
        for output in (SHORT, latch):
            candidate = Candidate(latch, latch, latch, output=output, clock=clock)
            if candidate not in found:
                found.append(candidate)
    return found


def sized(schematic, candidate):
    """Every device's (W, L) with the candidate's sizes applied."""
    sizes = schematic.sizes()
    sizes.update(candidate.sizes())
    return sizes


def area(schematic, candidate):
    """Sum of W x L over every device, in um2."""
    return sum(w * l for w, l in sized(schematic, candidate).values())


def committed(schematic, found):
    """The candidate whose every device matches the netlist as drawn."""
    drawn = schematic.sizes()
    for candidate in found:
        sizes = sized(schematic, candidate)
        if all(abs(sizes[d][0] - drawn[d][0]) < 1e-6 and abs(sizes[d][1] - drawn[d][1]) < 1e-6
               for d in drawn):
            return candidate
    raise StudyError(f"{schematic.path.name} as drawn is none of the candidates")


class Variant:
    """One candidate's subcircuits: the sized cell and its copy with probed nets."""

    def __init__(self, schematic, candidate, index):
        self.candidate = candidate
        self.key = f"c{index:02d}"
        self.cell = f"{schematic.name}_{self.key}"
        self.probe = f"{self.cell}_probe"
        text = rewrite(subckt(schematic.text, schematic.name), schematic.name,
                       candidate.sizes(), self.cell)
        drawn = {d[0]: (d[6], d[7]) for d in gates.read_devices(text, self.cell)}
        if drawn != sized(schematic, candidate):
            raise StudyError(f"{candidate.name}: the rewritten netlist has other sizes")
        self.text = text
        self.probe_text = probe(text, self.cell, self.probe)
        self.ports = list(schematic.ports)

    def pins(self, nets, probed=None):
        """Pin list for the ports (and probed nets, if given) from name -> net maps."""
        order = [nets[port] for port in self.ports]
        if probed is not None:
            order += [probed[net] for net in PROBED]
        return " ".join(order)


# ---- decks -----------------------------------------------------------------


def loop_copies(variant, vdd):
    """(instance, pins, read net) of the eight forced copies of one candidate.

    The master holds with CLK high and the slave with CLK low; RESET_B is
    high. In each copy one storage net is tied to the swept node a.
    """
    found = []
    for loop, clock, (forward, back) in (("master", "vpwr", ("m1", "m2")),
                                         ("slave", "0", ("s1", "s2"))):
        for d, level in (("0", "0"), ("1", "vpwr")):
            for forced, read in ((forward, back), (back, forward)):
                tag = f"{variant.key}_{loop[0]}{forced}_{d}"
                nets = {"CLK": clock, "D": level, "RESET_B": "vpwr", "VGND": "0", "VNB": "0",
                        "VPB": "vpwr", "VPWR": "vpwr", "Q": f"q_{tag}"}
                probed = {net: f"{net}_{tag}" for net in PROBED}
                probed[forced] = "a"
                found.append((loop, d, forced, read, f"x{tag}", variant.pins(nets, probed),
                              f"v({read}_{tag})"))
    return found


def loop_deck(name, point, options, variants):
    vdd = point[3]
    lines = spice.deck_head(f"{name} loop transfer curves, {len(variants)} candidates", point, options)
    lines += [variant.probe_text.rstrip() for variant in variants]
    lines += ["", f"vpwr vpwr 0 {vdd}", "vin  a    0 0", ""]
    saved = ["v(a)"]
    for variant in variants:
        for _, _, _, _, instance, pins, read in loop_copies(variant, vdd):
            lines.append(f"{instance} {pins} {variant.probe}")
            saved.append(read)
    lines.append("")
    lines += dc_sizing.save_lines(saved)
    lines += ["", ".control", f"dc vin 0 {vdd} {vdd / STEPS:.6g}", "set filetype=binary",
              "write dc.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_loops(raw, variants, vdd):
    """Per candidate key, {(loop, d, forced): curve} of a loop deck's raw file."""
    raw = pathlib.Path(raw)
    if not raw.is_file():
        raise StudyError(f"{raw} is missing")
    names = [copy[6] for variant in variants for copy in loop_copies(variant, vdd)]
    try:
        vin, vectors = spice.read_sweep(raw, names, vdd, STEPS)
    except ValueError as error:
        raise StudyError(str(error)) from None
    found = {}
    for variant in variants:
        for loop, d, forced, _, _, _, read in loop_copies(variant, vdd):
            found.setdefault(variant.key, {})[(loop, d, forced)] = vectors[read]
    return vin, found


def loop_figures(vin, curves):
    """MEC in V of each loop and D level, the worst over D per loop, and curve faults.

    A curve that rises anywhere as fast as the sweep is no inverter transfer
    curve, and its loop gets None with the reason instead of a margin. This
    happens where an off gate pFET leaks enough to close a second loop, so
    that one sweep point has more than one solution.
    """
    pairs = {"master": ("m1", "m2"), "slave": ("s1", "s2")}
    found, faults = {}, {}
    for loop, (x, y) in pairs.items():
        for d in ("0", "1"):
            forward, back = curves[(loop, d, x)], curves[(loop, d, y)]
            try:
                found[(loop, d)] = mec.mec(vin, forward, back)
            except ValueError as error:
                found[(loop, d)] = None
                faults.setdefault(loop, f"with D = {d}, {error}")
                continue
            cross_check(vin, forward, back, found[(loop, d)], f"{loop} loop with D = {d}")
    worst = {}
    for loop in pairs:
        values = [found[(loop, d)] for d in ("0", "1")]
        worst[loop] = None if None in values else min(values)
    return found, worst, faults


def cross_check(vin, forward, back, value, what, tolerance=SEARCH_TOLERANCE):
    """The square search of mec.py must find the same MEC as the Seevinck lines."""
    search = min(mec.wings_by_search(vin, forward, back))
    if abs(search - value) > tolerance:
        raise StudyError(f"{what}: MEC {value * 1e3:.2f} mV, but a direct square search "
                         f"gives {search * 1e3:.2f} mV (tolerance {tolerance * 1e3:.1f} mV)")
    return search


# ---- stimuli ---------------------------------------------------------------

def pwl(start, changes, vdd, half):
    """pwl() text of a level that flips at the given times in half periods."""
    return spice.pwl(start, changes, vdd, half, EDGE_FRACTION, EDGE_SEGMENTS, "half periods")


# capture bench: (time in half periods, expected Q, what)
CAPTURE_CLOCK = [(2, 1), (3, 0), (4, 1), (5, 0), (6, 1), (7, 0), (10, 1), (13, 0)]
CAPTURE_DATA = [(3.5, 0), (5.5, 1)]
CAPTURE_RESET = [(1, 1), (7.5, 0), (8.5, 1), (11, 0), (12, 1)]
CAPTURE_CHECKS = [
    (1.0,  0, "clear with CLK low"),
    (3.0,  1, "capture 1"),
    (5.0,  0, "capture 0"),
    (7.0,  1, "capture 1"),
    (7.5,  1, "hold 1 with CLK low"),
    (8.5,  0, "clear with CLK low"),
    (10.0, 0, "hold 0 after the clear"),
    (11.0, 1, "capture 1"),
    (12.0, 0, "clear with CLK high"),
    (13.0, 0, "hold 0 after the clear"),
    (14.0, 0, "hold 0 with CLK low"),
]
CAPTURE_END = 14.0

# energy bench: a free-running clock with D toggling every cycle
ENERGY_CLOCK = [(t, 1) for t in range(2, 14, 2)] + [(t, 0) for t in range(3, 14, 2)]
ENERGY_DATA = [(3.5, 0), (5.5, 1), (7.5, 0), (9.5, 1), (11.5, 0)]
ENERGY_WINDOW = (7.75, 11.75)
ENERGY_CHECKS = [(9.75, 0), (11.75, 1)]
LEAK_SAMPLES = (8.9, 9.4, 10.9, 11.4)

# clock charge bench: one slow rise and one slow fall
CHARGE_RISE = (2.0, 2.5)
CHARGE_FALL = (3.0, 3.5)


def ramp(vdd, rise, fall, half):
    return (f"pwl(0 0 {rise[0] * half:.9g} 0 {rise[1] * half:.9g} {vdd} "
            f"{fall[0] * half:.9g} {vdd} {fall[1] * half:.9g} 0)")


def tran_deck(name, point, options, variants, half, charge, finer=1):
    """Capture, energy and (if charge) CLK charge copies of every candidate."""
    vdd = point[3]
    early = SETTLE * EDGE_FRACTION * half
    lines = spice.deck_head(f"{name} capture and energy, {len(variants)} candidates", point, options)
    lines += [variant.text.rstrip() for variant in variants]
    lines += [
        "",
        f"vpwr vpwr 0 {vdd}",
        f"vclkc clkc 0 {pwl(0, CAPTURE_CLOCK, vdd, half)}",
        f"vdc dc 0 {pwl(1, CAPTURE_DATA, vdd, half)}",
        f"vrbc rbc 0 {pwl(0, CAPTURE_RESET, vdd, half)}",
        f"vclke clke 0 {pwl(0, ENERGY_CLOCK, vdd, half)}",
        f"vde de 0 {pwl(1, ENERGY_DATA, vdd, half)}",
        f"vrbe rbe 0 {pwl(0, [(1, 1)], vdd, half)}",
        "",
    ]
    measures = []
    for variant in variants:
        k = variant.key
        capture = {"CLK": "clkc", "D": "dc", "RESET_B": "rbc", "VGND": "0", "VNB": "0",
                   "VPB": "vpwr", "VPWR": "vpwr", "Q": f"qc_{k}"}
        energy = {"CLK": "clke", "D": "de", "RESET_B": "rbe", "VGND": "0", "VNB": "0",
                  "VPB": f"ve_{k}", "VPWR": f"ve_{k}", "Q": f"qe_{k}"}
        lines += [f"xc_{k} {variant.pins(capture)} {variant.cell}",
                  f"vsup_{k} ve_{k} 0 {vdd}",
                  f"xe_{k} {variant.pins(energy)} {variant.cell}"]
        for index, (at, _, _) in enumerate(CAPTURE_CHECKS):
            measures.append(f"meas tran qc_{k}_{index} find v(qc_{k}) at={at * half - early:.9g}")
        start, stop = ENERGY_WINDOW
        measures.append(f"meas tran energy_{k} integ i(vsup_{k}) from={start * half:.9g} "
                        f"to={stop * half:.9g}")
        for index, (at, _) in enumerate(ENERGY_CHECKS):
            measures.append(f"meas tran qe_{k}_{index} find v(qe_{k}) at={at * half:.9g}")
        for index, at in enumerate(LEAK_SAMPLES):
            measures.append(f"meas tran leak_{k}_{index} find i(vsup_{k}) at={at * half:.9g}")
        if charge:
            clock = {"CLK": f"cq_{k}", "D": "0", "RESET_B": "vpwr", "VGND": "0", "VNB": "0",
                     "VPB": "vpwr", "VPWR": "vpwr", "Q": f"qq_{k}"}
            lines += [f"vclkq_{k} cq_{k} 0 {ramp(vdd, CHARGE_RISE, CHARGE_FALL, half)}",
                      f"xq_{k} {variant.pins(clock)} {variant.cell}"]
            measures += [
                f"meas tran qrise_{k} integ i(vclkq_{k}) from={CHARGE_RISE[0] * half:.9g} "
                f"to={CHARGE_FALL[0] * half:.9g}",
                f"meas tran qfall_{k} integ i(vclkq_{k}) from={CHARGE_FALL[0] * half:.9g} "
                f"to={(CHARGE_FALL[0] + 1) * half:.9g}",
            ]
    limit = half / STEP_LIMIT / finer
    lines += ["", ".control", f"tran {limit:.6g} {CAPTURE_END * half:.9g} 0 {limit:.6g}"]
    lines += measures
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# retention bench: store at the first rising edge, park the clock, flip D
RETENTION_STORE = 2
RETENTION_PARK = 3
RETENTION_FLIP = 3.5
RETENTION_START = 4
RETENTION_CASES = [(park, store) for park in ("low", "high") for store in (0, 1)]


def retention_half(label):
    return max(half_period(label), RETENTION_HALF_MIN)


def retention_deck(name, point, options, variants, half, limit):
    vdd = point[3]
    start, stop = RETENTION_START * half, RETENTION_START * half + RETENTION
    lines = spice.deck_head(f"{name} retention, {len(variants)} candidates", point, options)
    lines += [variant.text.rstrip() for variant in variants]
    lines += [
        "",
        f"vpwr vpwr 0 {vdd}",
        f"vrb rb 0 {pwl(0, [(1, 1)], vdd, half)}",
        f"vclkhigh clkhigh 0 {pwl(0, [(RETENTION_STORE, 1)], vdd, half)}",
        f"vclklow clklow 0 "
        f"{pwl(0, [(RETENTION_STORE, 1), (RETENTION_PARK, 0)], vdd, half)}",
        f"vd0 d0 0 {pwl(0, [(RETENTION_FLIP, 1)], vdd, half)}",
        f"vd1 d1 0 {pwl(1, [(RETENTION_FLIP, 0)], vdd, half)}",
        "",
    ]
    measures = []
    for variant in variants:
        for park, store in RETENTION_CASES:
            tag = f"{variant.key}_{park}{store}"
            nets = {"CLK": f"clk{park}", "D": f"d{store}", "RESET_B": "rb", "VGND": "0",
                    "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Q": f"q_{tag}"}
            lines.append(f"xr_{tag} {variant.pins(nets)} {variant.cell}")
            measures += [
                f"meas tran stored_{tag} find v(q_{tag}) at={start:.9g}",
                f"meas tran low_{tag} min v(q_{tag}) from={start:.9g} to={stop:.9g}",
                f"meas tran high_{tag} max v(q_{tag}) from={start:.9g} to={stop:.9g}",
                f"meas tran final_{tag} find v(q_{tag}) at={stop:.9g}",
            ]
    lines += ["", ".control", f"tran {limit:.6g} {stop:.9g} 0 {limit:.6g}"]
    lines += measures
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(name, point, options, variant, frequency=AC_FREQUENCY, steps=STEPS):
    """Small-signal CLK capacitance at steps + 1 DC levels of CLK from 0 to VDD."""
    vdd = point[3]
    nets = {"CLK": "clk", "D": "0", "RESET_B": "vpwr", "VGND": "0", "VNB": "0", "VPB": "vpwr",
            "VPWR": "vpwr", "Q": "q"}
    lines = spice.deck_head(f"{name} CLK capacitance by ac", point, options)
    lines += [variant.text.rstrip(), "", f"vpwr vpwr 0 {vdd}", "vclk clk 0 dc 0 ac 1",
              f"x1 {variant.pins(nets)} {variant.cell}", "", ".control"]
    for k in range(steps + 1):
        lines += [f"alter vclk dc = {vdd * k / steps:.6g}",
                  f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let cclk_{k} = -imag(i(vclk)) / (2 * pi * {frequency:g})",
                  f"print cclk_{k}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# nets switched from VPWR in a cycle with D toggling: (net, clock level of
# the measurement, rises per cycle). m2 switches while the slave is closed,
# and s1, s2 and Q after the slave opens. m1 is charged from D, so it is left out.
SWITCHED = [("clkn", "low", 0.5), ("clkn", "high", 0.5), ("clkp", "low", 0.5),
            ("clkp", "high", 0.5), ("m2", "low", 0.5), ("s1", "high", 0.5),
            ("s2", "high", 0.5), ("Q", "high", 0.5)]


def node_deck(name, point, options, variant, frequency=AC_FREQUENCY):
    """Capacitance of each switched net by ac current injection, with Q = 0 stored."""
    vdd = point[3]
    lines = spice.deck_head(f"{name} net capacitance by ac", point, options)
    lines += [variant.probe_text.rstrip(), "", f"vpwr vpwr 0 {vdd}", ""]
    measures = []
    for net, level, _ in SWITCHED:
        tag = f"{net.lower()}_{level}"
        nets = {"CLK": "vpwr" if level == "high" else "0", "D": "0", "RESET_B": "vpwr",
                "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Q": f"q_{tag}"}
        probed = {n: f"{n}_{tag}" for n in PROBED}
        target = f"q_{tag}" if net == "Q" else probed[net]
        lines += [f"x_{tag} {variant.pins(nets, probed)} {variant.probe}",
                  f"i_{tag} 0 {target} dc 0 ac 1",
                  f".nodeset v(m1_{tag})=0 v(m2_{tag})={vdd} v(s1_{tag})={vdd} v(s2_{tag})=0"]
        measures += [f"let cnet_{tag} = imag(1 / v({target})) / (2 * pi * {frequency:g})",
                     f"print cnet_{tag}"]
    lines += ["", ".control", f"ac lin 1 {frequency:g} {frequency:g}"] + measures
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- results ---------------------------------------------------------------

def measured(text, names, folder):
    """Named values of an ngspice log; every name must be there."""
    values = spice.measurements(text)
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"{folder}: ngspice gave no {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return values


def read_log(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    return path.read_text(errors="replace")


def tran_names(variants, charge):
    names = []
    for variant in variants:
        k = variant.key
        names += [f"qc_{k}_{i}" for i in range(len(CAPTURE_CHECKS))]
        names += [f"energy_{k}"] + [f"qe_{k}_{i}" for i in range(len(ENERGY_CHECKS))]
        names += [f"leak_{k}_{i}" for i in range(len(LEAK_SAMPLES))]
        if charge:
            names += [f"qrise_{k}", f"qfall_{k}"]
    return names


def tran_results(text, variants, vdd, charge, folder):
    """Per candidate key: Q levels, energy per cycle, leakage and CLK charge."""
    values = measured(text, tran_names(variants, charge), folder)
    found = {}
    for variant in variants:
        k = variant.key
        energy = -1e15 * vdd * values[f"energy_{k}"] / 2
        if energy <= 0:
            raise StudyError(f"{folder}: {variant.candidate.name} draws {energy:.3g} fJ per "
                             "cycle, which is no energy")
        result = {
            "vdd": vdd,
            "levels": [values[f"qc_{k}_{i}"] for i in range(len(CAPTURE_CHECKS))],
            "energy_fj": energy,
            "energy_levels": [values[f"qe_{k}_{i}"] for i in range(len(ENERGY_CHECKS))],
            "leak": [-values[f"leak_{k}_{i}"] for i in range(len(LEAK_SAMPLES))],
            "charge_ff": None,
        }
        if charge:
            rise = -1e15 * values[f"qrise_{k}"] / vdd
            fall = 1e15 * values[f"qfall_{k}"] / vdd
            if rise <= 0 or fall <= 0:
                raise StudyError(f"{folder}: {variant.candidate.name} CLK charge {rise:.3g} fF "
                                 f"rising and {fall:.3g} fF falling")
            result["charge_ff"] = (rise, fall)
        found[k] = result
    return found


def retention_results(text, variants, vdd, folder):
    names = [f"{what}_{variant.key}_{park}{store}" for variant in variants
             for park, store in RETENTION_CASES for what in ("stored", "low", "high", "final")]
    values = measured(text, names, folder)
    found = {}
    for variant in variants:
        cases = {}
        for park, store in RETENTION_CASES:
            tag = f"{variant.key}_{park}{store}"
            cases[(park, store)] = {what: values[f"{what}_{tag}"]
                                    for what in ("stored", "low", "high", "final")}
        found[variant.key] = {"vdd": vdd, "cases": cases}
    return found


def ac_charge(text, vdd, folder, steps=STEPS):
    """CLK capacitance integrated over the swing and divided by VDD, in fF."""
    values = measured(text, [f"cclk_{k}" for k in range(steps + 1)], folder)
    capacitance = np.array([values[f"cclk_{k}"] for k in range(steps + 1)])
    if np.any(capacitance <= 0):
        raise StudyError(f"{folder}: the CLK capacitance is not positive at every level")
    levels = np.linspace(0.0, vdd, steps + 1)
    return 1e15 * float(np.trapezoid(capacitance, levels)) / vdd, 1e15 * capacitance


def net_capacitance(text, folder):
    names = [f"cnet_{net.lower()}_{level}" for net, level, _ in SWITCHED]
    values = measured(text, names, folder)
    found = {}
    for (net, level, _), name in zip(SWITCHED, names):
        if values[name] <= 0:
            raise StudyError(f"{folder}: {net} has {values[name]:.3g} F with CLK {level}")
        found[(net, level)] = 1e15 * values[name]
    return found


def hand_energy(capacitance, leak, vdd, half):
    """Energy in fJ per cycle from the switched net capacitance and the leakage."""
    switched = sum(rises * capacitance[(net, level)] for net, level, rises in SWITCHED)
    dynamic = switched * vdd ** 2
    leakage = 1e15 * vdd * float(np.mean(leak)) * 2 * half
    return {"switched_ff": switched, "dynamic_fj": dynamic, "leakage_fj": leakage,
            "total_fj": dynamic + leakage}


# ---- requirements ----------------------------------------------------------

def settled(level, expected, vdd):
    """Q is within SETTLE x VDD of the rail it should be at."""
    return abs(level - expected * vdd) <= SETTLE * vdd


def capture_failures(result, checks=CAPTURE_CHECKS):
    """Messages for every check of a capture run where Q is not at its rail."""
    levels, vdd = result["levels"], result["vdd"]
    if len(levels) != len(checks):
        raise StudyError(f"{len(levels)} Q levels for {len(checks)} capture checks")
    found = []
    for level, (at, expected, what) in zip(levels, checks):
        if not settled(level, expected, vdd):
            found.append(f"{what} at {at:g} H: Q {1e3 * level:.0f} mV")
    for level, (at, expected) in zip(result.get("energy_levels", []), ENERGY_CHECKS):
        if not settled(level, expected, vdd):
            found.append(f"energy bench Q {1e3 * level:.0f} mV at {at:g} H, "
                         f"expected {expected}")
    return found


def rail_failures(result, checks=CAPTURE_CHECKS):
    """Capture checks where Q stands more than RAIL x VDD off its rail.

    The output inverter must hold Q this close at every corner, a tighter
    bound than the SETTLE that the flop's function needs.
    """
    levels, vdd = result["levels"], result["vdd"]
    return [f"{what} at {at:g} H: Q {1e3 * abs(level - expected * vdd):.1f} mV off its rail"
            for level, (at, expected, what) in zip(levels, checks)
            if abs(level - expected * vdd) > RAIL * vdd]


def retention_failures(result):
    vdd = result["vdd"]
    found = []
    for (park, store), case in result["cases"].items():
        worst = case["low"] if store else case["high"]
        if not settled(case["stored"], store, vdd) or not settled(worst, store, vdd):
            found.append(f"stored {store} with CLK parked {park}: Q reached "
                         f"{1e3 * worst:.0f} mV, {1e3 * case['final']:.0f} mV at the end")
    return found


def fraction(value, vdd):
    return None if value is None else value / vdd


def loop_failures(worst, limit):
    """Loops whose MEC / VDD is under the limit or has no valid curves.

    worst holds the fraction per loop, None for a loop whose curves are
    not inverter transfer curves, and the reasons under "faults".
    """
    found = []
    for loop in LOOPS:
        if loop not in worst:
            raise StudyError(f"no {loop} loop figure")
        if worst[loop] is None:
            reason = worst.get("faults", {}).get(loop, "no reason given")
            found.append(f"{loop} loop curves are not inverter curves ({reason})")
        elif worst[loop] < limit[loop]:
            found.append(f"{loop} loop MEC {worst[loop]:.3f} VDD under {limit[loop]:.2f}")
    return found


def shown(value, digits=3):
    return "invalid" if value is None else f"{value:.{digits}f}"


def mismatch_failures(screen):
    """The mismatch screen's reason to reject a candidate, if any."""
    if screen["failing"]:
        return [f"{MISMATCH_POINT} mismatch: {screen['failing']} of {screen['samples']} "
                f"samples leave Q, clkn or clkp more than {100 * mismatch.SHARE:.0f} % of VDD "
                f"off its rail, worst {100 * screen['worst']:.1f} % ({screen['where']})"]
    return []


def failures(row, limit, labels, retention_labels):
    """Every reason a candidate row fails; an empty list means it meets every requirement.

    A row that meets the nominal requirements must carry its mismatch screen.
    """
    found = nominal_failures(row, limit, labels, retention_labels)
    if found:
        return found
    if row.get("mismatch") is None:
        raise StudyError(f"{row['name']} meets the nominal requirements and has no mismatch "
                         "screen")
    return mismatch_failures(row["mismatch"])


def nominal_failures(row, limit, labels, retention_labels):
    """Every reason a candidate row fails at the nominal corners."""
    found = []
    for label in labels:
        for part in ("mec", "capture"):
            if label not in row[part]:
                raise StudyError(f"{row['name']} has no {part} result at {label}")
        found += [f"{label}: {text}" for text in loop_failures(row["mec"][label], limit)]
        found += [f"{label}: {text}" for text in capture_failures(row["capture"][label])]
        if not capture_failures(row["capture"][label]):
            found += [f"{label}: {text}" for text in rail_failures(row["capture"][label])]
    for label in retention_labels:
        if label not in row["retention"]:
            raise StudyError(f"{row['name']} has no retention result at {label}")
        found += [f"{label}: {text}" for text in retention_failures(row["retention"][label])]
    return found


def worse_edge(row, label):
    charge = row["charge"].get(label)
    if charge is None:
        raise StudyError(f"{row['name']} has no CLK charge at {label}")
    return max(charge)


def choose(rows, limit, labels, retention_labels, charge_label, energy_label):
    """Lowest CLK charge among the rows that meet every requirement.

    Charges within CHARGE_STEP_FF of the lowest count as equal, and among
    them the smallest gate area and then the lowest energy is taken.
    """
    passing = [row for row in rows if not failures(row, limit, labels, retention_labels)]
    if not passing:
        raise StudyError(f"none of the {len(rows)} candidates meets every requirement")
    return first_by_charge(passing, charge_label, energy_label)


def first_by_charge(pool, charge_label, energy_label):
    """The choice rule over a pool of rows: CLK charge, then gate area, then energy."""
    lowest = min(worse_edge(row, charge_label) for row in pool)
    close = [row for row in pool if worse_edge(row, charge_label) <= lowest + CHARGE_STEP_FF]
    for row in close:
        if energy_label not in row["energy"]:
            raise StudyError(f"{row['name']} has no energy at {energy_label}")
    return min(close, key=lambda row: (round(row["area"], 6), row["energy"][energy_label],
                                       row["name"]))


def fewest_mismatch_failures(rows, limit, labels, retention_labels, charge_label, energy_label):
    """Among rows that meet the nominal requirements, the fewest failing mismatch samples.

    This stands in for choose when no row meets every requirement, so that
    the report can give the best sizing found; ties go by the choice rule.
    """
    nominal = [row for row in rows
               if not nominal_failures(row, limit, labels, retention_labels)]
    if not nominal:
        raise StudyError(f"none of the {len(rows)} candidates meets the nominal requirements")
    for row in nominal:
        if row.get("mismatch") is None:
            raise StudyError(f"{row['name']} meets the nominal requirements and has no "
                             "mismatch screen")
    fewest = min(row["mismatch"]["failing"] for row in nominal)
    return first_by_charge([row for row in nominal if row["mismatch"]["failing"] == fewest],
                           charge_label, energy_label)


# ---- limits ----------------------------------------------------------------

def loop_rows(short, path):
    rows = {}
    for loop in LOOPS:
        figure = f"loop.{short}_{loop}_mec_frac"
        rows[loop] = [spec for spec in spice.limit_tables(path)["spec"]
                      if spec.get("figure") == figure]
        if not rows[loop]:
            raise StudyError(f"no spec row for {figure}")
    return rows


def loop_limits(short, path):
    """Smallest MEC / VDD per loop that the gating rows allow."""
    found = {}
    for loop, rows in loop_rows(short, path).items():
        gating = [spec["min"] for spec in rows if not spec.get("stretch") and "min" in spec]
        if not gating:
            raise StudyError(f"no gating min for loop.{short}_{loop}_mec_frac")
        found[loop] = float(max(gating))
    return found


def stretch_points(short, corners, path):
    """First corner at each stretch supply, and each twin process at its stretch temperature."""
    supplies, temperatures = set(), set()
    for rows in loop_rows(short, path).values():
        for spec in rows:
            if spec.get("stretch"):
                at = spec.get("at", {})
                supplies.update(float(v) for v in np.atleast_1d(at.get("vdd", [])))
                temperatures.update(int(t) for t in np.atleast_1d(at.get("temp", [])))
    if not supplies or not temperatures:
        raise StudyError(f"no stretch supply or temperature for the loops of {short}")
    _, lib, temp, _ = corners[0]
    found = [(label_of(lib, temp, v), lib, temp, v) for v in sorted(supplies)]
    for process, pick in TWINS.items():
        corner = next((c for c in corners if c[1] == process), None)
        if corner is None:
            raise StudyError(f"no {process} corner for its stretch twin")
        extreme = pick(temperatures)
        found.append((label_of(process, extreme, corner[3]), process, extreme, corner[3]))
    return found


def clock_limit(short, path):
    """Largest CLK charge in fF that the gating clock_cap rows allow, or None."""
    rows = [spec for spec in spice.limit_tables(path)["spec"]
            if spec.get("figure") == f"clock_cap.{short}_ff" and not spec.get("stretch")]
    values = [spec["max"] for spec in rows if "max" in spec]
    return float(min(values)) if values else None


# ---- sessions --------------------------------------------------------------

def side_by_side(jobs, work, count):
    """Run work over jobs with at most count sessions at a time, in submission order."""
    with concurrent.futures.ThreadPoolExecutor(min(count, MAX_JOBS)) as pool:
        return list(pool.map(work, jobs))


def run_session(folder, deck_text, raw_name=None):
    """spice.run_ngspice with only mended gmin failures excused, as in schmitt.py."""
    wall, text = spice.run_ngspice(folder, deck_text, raw_name=raw_name,
                                   failures=lambda log: schmitt.unexcused(log)[0])
    return wall, text


# ---- study -----------------------------------------------------------------

@dataclasses.dataclass
class Job:
    kind: str
    point: tuple
    variants: list
    index: int = 0
    finer: int = 1
    charge: bool = False


class Study:
    def __init__(self, args, argv):
        self.args = args
        self.command = spice.command_line("flop.py", argv)
        self.jobs = args.jobs
        self.schematic = Schematic(args.cell)
        self.short = self.schematic.short
        self.options = spice.spice_options(args.config)
        self.points = points(spice.corners(args.config))
        self.labels = [point[0] for point in self.points]
        for label in RETENTION_POINTS + CHARGE_POINTS:
            if label not in self.labels:
                raise StudyError(f"the configuration has no {label} corner")
        self.by_label = {point[0]: point for point in self.points}
        self.limit = loop_limits(self.short, args.config)
        self.stretch = stretch_points(self.short, self.points, args.config)
        self.clock_max = clock_limit(self.short, args.config)
        for label, _, _, _ in self.points + self.stretch:
            half_period(label)
        self.candidates = candidates()
        self.variants = [Variant(self.schematic, c, k) for k, c in enumerate(self.candidates)]
        self.drawn = committed(self.schematic, self.candidates)
        self.work = pathlib.Path(args.work) / self.short
        self.walls, self.elapsed = {}, {}
        self.lock = threading.Lock()
        config = pathlib.Path(args.config).resolve()
        included = spice.load_toml(config).get("include")
        inputs = [self.schematic.path, config, ROOT / "benches" / "mismatch.py",
                  ROOT / "cells" / mismatch.LOAD / f"{mismatch.LOAD}.spice"]
        inputs += [HERE / f"{name}.py" for name in ("flop", "spice", "mec", "schmitt")]
        if included:
            inputs.append(ROOT / included if not pathlib.Path(included).is_absolute()
                          else pathlib.Path(included))
        self.commit, self.changed = schmitt.provenance(inputs)
        self.blob = blob(self.schematic.path)

    # ---- sessions

    def work_one(self, job):
        label, _, _, vdd = job.point
        folder = self.work / f"{job.kind}_{label}_{job.index:02d}"
        half = half_period(label)
        name = self.schematic.name
        if job.kind == "loop":
            wall, _ = run_session(folder, loop_deck(name, job.point, self.options, job.variants),
                                  raw_name="dc.raw")
            vin, curves = read_loops(folder / "dc.raw", job.variants, vdd)
            found = {}
            for variant in job.variants:
                detail, worst, faults = loop_figures(vin, curves[variant.key])
                found[variant.key] = {
                    **{loop: fraction(worst[loop], vdd) for loop in LOOPS},
                    "detail": {key: fraction(value, vdd) for key, value in detail.items()},
                    "faults": faults}
        elif job.kind == "tran":
            deck = tran_deck(name, job.point, self.options, job.variants, half, job.charge,
                             job.finer)
            wall, text = run_session(folder, deck)
            found = tran_results(text, job.variants, vdd, job.charge, folder)
        elif job.kind == "retention":
            hold = retention_half(label)
            limit = hold / STEP_LIMIT if job.finer > 1 else RETENTION / 1000
            deck = retention_deck(name, job.point, self.options, job.variants, hold, limit)
            wall, text = run_session(folder, deck)
            found = retention_results(text, job.variants, vdd, folder)
        elif job.kind == "ac":
            wall, text = run_session(folder, ac_deck(name, job.point, self.options,
                                                     job.variants[0]))
            found = ac_charge(text, vdd, folder)
        elif job.kind == "nodes":
            wall, text = run_session(folder, node_deck(name, job.point, self.options,
                                                       job.variants[0]))
            found = net_capacitance(text, folder)
        else:
            raise StudyError(f"unknown session kind {job.kind}")
        with self.lock:
            count, seconds = self.walls.get(label, (0, 0.0))
            self.walls[label] = (count + 1, seconds + wall)
        print(f"  {job.kind:9s} {label:14s} {job.index:02d} {len(job.variants):3d} "
              f"candidates {wall:7.1f} s", flush=True)
        return found

    def side_by_side(self, jobs, step):
        stamp = time.time()
        found = side_by_side(jobs, self.work_one, self.jobs)
        self.elapsed[step] = (len(jobs), time.time() - stamp)
        return found

    # ---- candidates

    def sweep(self):
        """Loops, capture, energy, CLK charge and retention of every candidate."""
        jobs = [Job("tran", point, self.variants, charge=point[0] in CHARGE_POINTS)
                for point in self.points]
        for point in sorted(self.points, key=lambda p: -half_period(p[0])):
            for k in range(0, len(self.variants), LOOP_CHUNK):
                jobs.append(Job("loop", point, self.variants[k:k + LOOP_CHUNK],
                                index=k // LOOP_CHUNK))
        jobs += [Job("retention", self.by_label[label], self.variants)
                 for label in RETENTION_POINTS]
        print(f"{len(self.candidates)} candidates at {len(self.points)} corners, "
              f"{len(jobs)} sessions")
        found = self.side_by_side(jobs, "candidates")

        self.rows = []
        for variant in self.variants:
            c = variant.candidate
            self.rows.append({"candidate": c, "name": c.name, "key": variant.key,
                              "area": area(self.schematic, c), "committed": c == self.drawn,
                              "mec": {}, "capture": {}, "energy": {}, "charge": {},
                              "retention": {}})
        by_key = {row["key"]: row for row in self.rows}
        for job, result in zip(jobs, found):
            label = job.point[0]
            for key, value in result.items():
                row = by_key[key]
                if job.kind == "loop":
                    row["mec"][label] = value
                elif job.kind == "tran":
                    row["capture"][label] = value
                    row["energy"][label] = value["energy_fj"]
                    if value["charge_ff"] is not None:
                        row["charge"][label] = value["charge_ff"]
                else:
                    row["retention"][label] = value
        for row in self.rows:
            row["failures"] = nominal_failures(row, self.limit, self.labels, RETENTION_POINTS)
        self.screen()
        for row in self.rows:
            row["failures"] = failures(row, self.limit, self.labels, RETENTION_POINTS)

    def screen(self):
        """Mismatch counts of every candidate that meets the nominal requirements."""
        where = mismatch.corner(MISMATCH_POINT, self.args.config)
        load = ROOT / "cells" / mismatch.LOAD / f"{mismatch.LOAD}.spice"
        stamp, sessions = time.time(), 0
        for row, variant in zip(self.rows, self.variants):
            row["mismatch"] = None
            if row["failures"]:
                continue
            folder = self.work / f"mismatch_{variant.key}"
            folder.mkdir(parents=True, exist_ok=True)
            netlist = folder / f"{variant.cell}.spice"
            netlist.write_text(variant.text)
            results, gap = mismatch.bench(variant.cell, [netlist, load], where,
                                          MISMATCH_SAMPLES, mismatch.CHUNK, 1, folder,
                                          self.jobs, kind=self.schematic.name)
            worst = max(results, key=lambda r: r["worst"])
            row["mismatch"] = {"samples": MISMATCH_SAMPLES, "gap": gap,
                               "failing": sum(r["fails"] for r in results),
                               "worst": worst["worst"], "where": worst["where"]}
            sessions += math.ceil(MISMATCH_SAMPLES / mismatch.CHUNK)
            print(f"  mismatch  {MISMATCH_POINT} {row['name']}: "
                  f"{row['mismatch']['failing']} of {MISMATCH_SAMPLES} fail", flush=True)
        self.elapsed["mismatch screen"] = (sessions, time.time() - stamp)

    # ---- chosen sizing

    def follow_up(self):
        """CLK capacitance, hand energy, stretch points and finer steps for the chosen sizing."""
        chosen = self.variants[[row["key"] for row in self.rows].index(self.chosen["key"])]
        drawn = next(v for v in self.variants if v.candidate == self.drawn)
        pair = [chosen] if drawn is chosen else [chosen, drawn]
        typical = self.by_label[CHARGE_POINTS[0]]
        jobs = [Job("ac", typical, [chosen]), Job("nodes", typical, [chosen])]
        jobs += [Job("tran", point, pair, index=1, charge=True) for point in self.stretch]
        jobs += [Job("loop", point, pair, index=1) for point in self.stretch]
        jobs += [Job("tran", point, [chosen], index=2, finer=FINER,
                     charge=point[0] in CHARGE_POINTS) for point in self.points]
        jobs += [Job("retention", self.by_label[label], [chosen], index=2, finer=FINER)
                 for label in RETENTION_POINTS]
        found = self.side_by_side(jobs, "chosen sizing")
        results = {(job.kind, job.point[0], job.index): result for job, result in zip(jobs, found)}

        # CLK charge by ac
        tran_charge = max(self.chosen["charge"][typical[0]])
        self.ac_charge, self.ac_curve = results[("ac", typical[0], 0)]
        gap = abs(self.ac_charge - tran_charge) / tran_charge
        if gap > CAP_TOLERANCE:
            raise StudyError(f"CLK charge at {typical[0]}: {tran_charge:.3f} fF by transient, "
                             f"{self.ac_charge:.3f} fF by ac ({100 * gap:.0f} % apart)")

        # hand energy
        capture = self.chosen["capture"][typical[0]]
        self.net_cap = results[("nodes", typical[0], 0)]
        self.hand = hand_energy(self.net_cap, capture["leak"], typical[3],
                                half_period(typical[0]))
        self.hand["simulated_fj"] = self.chosen["energy"][typical[0]]
        ratio = self.hand["simulated_fj"] / self.hand["total_fj"]
        if not 1 / HAND_FACTOR <= ratio <= HAND_FACTOR:
            raise StudyError(f"energy at {typical[0]}: {self.hand['simulated_fj']:.3f} fJ "
                             f"simulated, {self.hand['total_fj']:.3f} fJ from the switched "
                             "capacitance")
        self.hand["ratio"] = ratio

        # stretch points
        self.stretch_rows = {}
        for variant in pair:
            figures = {}
            for point in self.stretch:
                label = point[0]
                tran = results[("tran", label, 1)][variant.key]
                figures[label] = {"mec": results[("loop", label, 1)][variant.key],
                                  "capture": tran, "failures": capture_failures(tran)}
            self.stretch_rows[variant.key] = figures

        # finer steps
        self.step_gap = {"level": 0.0, "energy": 0.0, "charge": 0.0, "retention": 0.0}
        for point in self.points:
            label, vdd = point[0], point[3]
            fine = results[("tran", label, 2)][chosen.key]
            coarse = self.chosen["capture"][label]
            level = max(abs(a - b) for a, b in zip(fine["levels"] + fine["energy_levels"],
                                                   coarse["levels"] + coarse["energy_levels"]))
            energy = abs(fine["energy_fj"] / coarse["energy_fj"] - 1)
            self.step_gap["level"] = max(self.step_gap["level"], level / vdd)
            self.step_gap["energy"] = max(self.step_gap["energy"], energy)
            if coarse["charge_ff"] is not None:
                charge = max(abs(f / c - 1) for f, c in zip(fine["charge_ff"], coarse["charge_ff"]))
                self.step_gap["charge"] = max(self.step_gap["charge"], charge)
            if bool(capture_failures(fine)) != bool(capture_failures(coarse)):
                raise StudyError(f"{label}: the capture verdict changes with a {FINER} times "
                                 "finer step")
        for label in RETENTION_POINTS:
            fine = results[("retention", label, 2)][chosen.key]
            coarse = self.chosen["retention"][label]
            vdd = coarse["vdd"]
            for case, values in coarse["cases"].items():
                gap = max(abs(values[w] - fine["cases"][case][w]) for w in values) / vdd
                self.step_gap["retention"] = max(self.step_gap["retention"], gap)
            if bool(retention_failures(fine)) != bool(retention_failures(coarse)):
                raise StudyError(f"{label}: the retention verdict changes with a finer step")
        worst = max(self.step_gap["level"], self.step_gap["retention"])
        if worst > STEP_TOLERANCE or self.step_gap["energy"] > ENERGY_TOLERANCE \
                or self.step_gap["charge"] > ENERGY_TOLERANCE:
            raise StudyError(f"the finer step moves a Q level by {100 * worst:.1f} % of VDD, "
                             f"the energy by {100 * self.step_gap['energy']:.1f} % or the CLK "
                             f"charge by {100 * self.step_gap['charge']:.1f} %")

    def table(self):
        """CLK charge, energy per cycle and verdict of every candidate."""
        tt, ff = CHARGE_POINTS
        print(f"{'candidate':48s} {'area':>6s} {'Qclk tt':>8s} {'Qclk ff':>8s} "
              + " ".join(f"{label[:6] + ' fJ':>9s}" for label in self.labels) + "  meets")
        for row in self.rows:
            print(f"{row['name']:48s} {row['area']:6.3f} {max(row['charge'][tt]):8.3f} "
                  f"{max(row['charge'][ff]):8.3f} "
                  + " ".join(f"{row['energy'][label]:9.3f}" for label in self.labels)
                  + f"  {'yes' if not row['failures'] else 'no'}")

    def run(self):
        start = time.time()
        self.sweep()
        self.table()
        passing = [row for row in self.rows if not row["failures"]]
        for row in self.rows:
            if row["failures"]:
                print(f"rejected {row['name']}:")
                for reason in row["failures"]:
                    print(f"    {reason}")
        rule = choose if passing else fewest_mismatch_failures
        self.chosen = rule(self.rows, self.limit, self.labels, RETENTION_POINTS,
                           CHARGE_POINTS[1], CHARGE_POINTS[0])
        self.passing = passing
        print(f"chosen {self.chosen['name']}, {len(passing)} of {len(self.rows)} candidates "
              "meet every requirement")
        self.follow_up()
        self.elapsed["total"] = (sum(count for count, _ in self.elapsed.values()),
                                 time.time() - start)
        out = pathlib.Path(self.args.out)
        write_csv(out / f"{self.short}_sizing.csv", self)
        write_report(out / f"{self.short}_sizing.md", self)
        self.summary()
        if not passing:
            raise StudyError(f"none of the {len(self.rows)} candidates meets every requirement; "
                             f"the report gives {self.chosen['name']}, which has the fewest "
                             "failing mismatch samples")

    def summary(self):
        c = self.chosen
        print(f"{'corner':14s} {'master':>7s} {'slave':>7s} {'energy fJ':>10s} {'capture':>8s}")
        for label in self.labels:
            print(f"{label:14s} {shown(c['mec'][label]['master']):>7s} "
                  f"{shown(c['mec'][label]['slave']):>7s} "
                  f"{c['energy'][label]:10.3f} "
                  f"{'pass' if not capture_failures(c['capture'][label]) else 'fail':>8s}")
        for label in CHARGE_POINTS:
            print(f"CLK charge at {label}: {max(c['charge'][label]):.3f} fF (worse edge)")
        print(f"CLK charge at {CHARGE_POINTS[0]} by ac: {self.ac_charge:.3f} fF")
        print(f"energy at {CHARGE_POINTS[0]}: {self.hand['simulated_fj']:.3f} fJ simulated, "
              f"{self.hand['total_fj']:.3f} fJ from the switched capacitance")
        for label in RETENTION_POINTS:
            for (park, store), case in c["retention"][label]["cases"].items():
                print(f"retention {label} CLK {park:4s} stored {store}: final "
                      f"{1e3 * case['final']:.1f} mV")
        for key, figures in self.stretch_rows.items():
            for label, f in figures.items():
                print(f"stretch {key} {label}: master {shown(f['mec']['master'])} slave "
                      f"{shown(f['mec']['slave'])} capture "
                      f"{'pass' if not f['failures'] else 'fail'}")
        print(f"total wall {self.elapsed['total'][1]:.1f} s")


# ---- reports ---------------------------------------------------------------

def limits_text(limit):
    if len({limit[loop] for loop in LOOPS}) == 1:
        return f"{limit[LOOPS[0]]:.2f} VDD"
    return " and ".join(f"{limit[loop]:.2f} VDD for the {loop}" for loop in LOOPS)


def ordered(rows):
    """Rows by CLK inverter, then gate area."""
    order = list(CLOCKS)
    return sorted(rows, key=lambda r: (order.index(r["candidate"].clock), round(r["area"], 6),
                                       r["name"]))


def verdict(ok):
    return "pass" if ok else "fail"


def write_csv(path, study):
    s = study
    with open(path, "w", newline="") as handle:
        handle.write(f"# {path.name}, generated by study/sizing/flop.py, do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(["candidate", "loop_l", "reset_l", "gate_l", "output_l", "clock",
                         "gate_area_um2"]
                        + [f"{label}_{loop}_mec_frac" for label in s.labels for loop in LOOPS]
                        + [f"{label}_capture" for label in s.labels]
                        + [f"{label}_energy_fj" for label in s.labels]
                        + [f"{label}_retention" for label in RETENTION_POINTS]
                        + [f"{label}_clk_charge_ff" for label in CHARGE_POINTS]
                        + ["mismatch_failing", "mismatch_worst_frac"]
                        + ["failures", "meets", "chosen", "committed"])
        for row in s.rows:
            c = row["candidate"]
            writer.writerow(
                [c.name, f"{c.loop:.2f}", f"{c.reset:.2f}", f"{c.gate:.2f}", f"{c.output:.2f}",
                 c.clock, f"{row['area']:.4f}"]
                + [shown(row["mec"][label][loop], 4) for label in s.labels for loop in LOOPS]
                + [verdict(not capture_failures(row["capture"][label])) for label in s.labels]
                + [f"{row['energy'][label]:.4f}" for label in s.labels]
                + [verdict(not retention_failures(row["retention"][label]))
                   for label in RETENTION_POINTS]
                + [f"{max(row['charge'][label]):.4f}" for label in CHARGE_POINTS]
                + (["", ""] if row["mismatch"] is None else
                   [row["mismatch"]["failing"], f"{row['mismatch']['worst']:.4f}"])
                + [len(row["failures"]), int(not row["failures"]), int(row is s.chosen),
                   int(row["committed"])])


def device_table(schematic, candidate):
    sizes = sized(schematic, candidate)
    groups = {device: text for key, (devices, text) in GROUPS.items() for device in devices}
    groups.update({device: "clock inverters" for device in CLOCK_DEVICES})
    lines = ["| Device | Drain | Gate | Source | Body | Model | Group | W (um) | L (um) |",
             "|--------|-------|------|--------|------|-------|-------|-------:|-------:|"]
    for device, (_, drain, gate, source, body, model, _, _) in schematic.devices.items():
        w, l = sizes[device]
        lines.append(f"| {device} | {drain} | {gate} | {source} | {body} | {model} | "
                     f"{groups.get(device, 'fixed')} | {w:.2f} | {l:.2f} |")
    return lines


def leakage_fj(result, half):
    return 1e15 * result["vdd"] * float(np.mean(result["leak"])) * 2 * half


def worst_offset(result):
    """(mV, check) of the Q level furthest from the rail it should be at."""
    offsets = [(1e3 * abs(level - expected * result["vdd"]), what, at)
               for level, (at, expected, what) in zip(result["levels"], CAPTURE_CHECKS)]
    return max(offsets)


def write_report(path, study):
    s = study
    c, cell = s.chosen, s.schematic
    name, short = cell.name, s.short
    drawn_row = next(row for row in s.rows if row["committed"])
    tt, ff = CHARGE_POINTS
    vdd = s.points[0][3]
    lines = [
        f"<!-- {path.name}, generated by study/sizing/flop.py, do not edit -->",
        "",
        f"# {name} sizing",
        "",
        "## 1. Chosen sizing",
        "",
        f"{name} is a static master-slave flop with an active-low clear. CLK drives one "
        "inverter (clkn), and a second inverter makes clkp. The master takes D through a "
        "transmission gate onto m1 while CLK is low, and holds through a NAND of m1 and "
        "RESET_B (m2) and a feedback path from m2 back to m1 that is off while the gate is "
        "on. The slave takes m2 onto s1 while CLK is high and holds through an inverter (s2) "
        "and a feedback path with RESET_B back to s1. Q is driven from s1. Every nFET is at "
        "0.42/0.15 um in every candidate, and the candidates differ in the length of the "
        "pFETs in four groups and in the clock inverters.",
        "",
    ]
    if s.passing:
        lines += [
            f"The chosen sizing is {c['name']}, with a gate area of {c['area']:.4f} um2 and a "
            f"CLK charge of {max(c['charge'][ff]):.3f} fF at {ff} (worse edge). "
            f"{len(s.passing)} of the {len(s.rows)} candidates meet every requirement of "
            "section 2, and this one is first under the choice rule.",
            "",
        ]
    else:
        screened = sum(row["mismatch"] is not None for row in s.rows)
        lines += [
            f"None of the {len(s.rows)} candidates meets every requirement of section 2. Of "
            f"the {screened} that meet the nominal ones, {c['name']} has the fewest failing "
            f"mismatch samples, {c['mismatch']['failing']} of {c['mismatch']['samples']} "
            f"(section 7), and the figures below are of it. It has a gate area of "
            f"{c['area']:.4f} um2 and a CLK charge of {max(c['charge'][ff]):.3f} fF at {ff} "
            "(worse edge).",
            "",
        ]
    if drawn_row is c:
        lines.append(f"The netlist as drawn (`{cell.path.relative_to(ROOT)}`) is this "
                     "candidate.")
    else:
        state = ("meets every requirement" if not drawn_row["failures"] else
                 "fails " + ", ".join(drawn_row["failures"]))
        lines.append(f"The netlist as drawn (`{cell.path.relative_to(ROOT)}`) is "
                     f"{drawn_row['name']}, which {state}. It has a gate area of "
                     f"{drawn_row['area']:.4f} um2 and a CLK charge of "
                     f"{max(drawn_row['charge'][ff]):.3f} fF at {ff}, so it is not the chosen "
                     "sizing.")
    lines += ["", "The devices of the chosen sizing are listed below.", ""]
    lines += device_table(cell, c["candidate"])

    # ---- requirements
    lines += [
        "",
        "## 2. Requirements and choice rule",
        "",
        "A candidate meets the requirements if all of the following hold.",
        "",
        f"- At each of the {len(s.labels)} corners it captures a 1 and a 0 and clears with CLK "
        f"low and with CLK high, with Q within {100 * SETTLE:.0f} % of VDD of its rail at "
        f"every check (section 5). Q must also stand within {100 * RAIL:.0f} % of VDD of "
        "its rail at every check, the output inverter's own rule.",
        f"- At {' and '.join(RETENTION_POINTS)} it holds a stored 0 and a stored 1 for "
        f"{1e3 * RETENTION:.0f} ms with the clock parked low and parked high, D at the "
        f"opposite level, and Q within {100 * SETTLE:.0f} % of VDD of its rail (section 6).",
        f"- At each corner the MEC of the master loop and of the slave loop, while each holds, "
        f"is at least {limits_text(s.limit)} (the "
        f"`loop.{short}_master_mec_frac` and `loop.{short}_slave_mec_frac` rows), for D at "
        "either level (section 4).",
        f"- At {MISMATCH_POINT} under the kit's mismatch models, in each of "
        f"{MISMATCH_SAMPLES} samples, it clears at both clock levels and holds each state "
        f"with D at the other level, with Q, clkn and clkp within "
        f"{100 * mismatch.SHARE:.0f} % of VDD of their rails (section 7). Only the "
        "candidates that meet the requirements above are screened.",
        "",
        f"Among the candidates that meet them, the one with the lowest CLK charge at {ff} "
        f"(the worse of the rising and the falling edge) is chosen. Charges within "
        f"{CHARGE_STEP_FF} fF of the lowest count as equal, because the candidates with the "
        "same CLK inverter differ only by integration noise, and among those the smallest "
        f"gate area (sum of W x L over every device) and then the lowest energy per cycle at "
        f"{tt} decide.",
        "",
        "The loop MEC here is a design check on forced storage nets of a copy of the "
        "schematic. The rows that are signed off come with the loop bench.",
    ]

    # ---- candidates
    lines += [
        "",
        "## 3. Candidates",
        "",
        f"The loop pFETs ({', '.join(GROUPS['loop'][0])}) take each length of "
        f"{', '.join(f'{v:.2f}' for v in LENGTHS)} um, and the clear pFETs "
        f"({', '.join(GROUPS['reset'][0])}) with the gate pFETs "
        f"({', '.join(GROUPS['gate'][0])}) take {SHORT:.2f} um, {LONG:.2f} um or the loop "
        f"length. At a loop length of {LONG:.2f} um the clear and gate pFETs are also split, "
        f"and the output pFET (XPQ) is tried at {LONG:.2f} um. The first CLK inverter is "
        f"tried wider and longer at that length. With every latch pFET at 0.20 um, the pFETs "
        f"of both clock inverters take each length below, with the output pFET at "
        f"{SHORT:.2f} um and at 0.20 um.",
        "",
        "| Clock inverters | XNC0 W/L (um) | XPC0 W/L (um) | XNC1 W/L (um) | XPC1 W/L (um) |",
        "|-----------------|---------------|---------------|---------------|---------------|",
    ]
    lines += ["| " + key + " | " + " | ".join(f"{w:.2f}/{l:.2f}" for w, l in sizes) + " |"
              for key, sizes in CLOCKS.items()]
    lines += [
        "",
        f"Every other W is {MIN_WIDTH} um. The candidates are listed below by CLK inverter "
        "and gate area, with the first reason each one fails, if any.",
        "",
        f"| Candidate | Gate area (um2) | CLK charge {ff} (fF) | Energy {tt} (fJ) | Meets "
        "| Failures | First failure |",
        "|-----------|----------------:|---------------:|------------:|-------|---------:"
        "|---------------|",
    ]
    for row in ordered(s.rows):
        mark = " (chosen)" if row is c else " (drawn)" if row["committed"] else ""
        if row is c and row["committed"]:
            mark = " (chosen, drawn)"
        first = row["failures"][0] if row["failures"] else ""
        lines.append(f"| {row['name']}{mark} | {row['area']:.4f} | "
                     f"{max(row['charge'][ff]):.3f} | {row['energy'][tt]:.3f} | "
                     f"{'yes' if not row['failures'] else 'no'} | {len(row['failures'])} | "
                     f"{first} |")
    lines += ["", f"Every failure of every candidate is printed by the study, and "
              f"`{short}_sizing.csv` holds the figures of each candidate at each corner."]

    # ---- loops
    lines += [
        "",
        "## 4. Loop noise margin",
        "",
        "The master holds with CLK high and the slave with CLK low, with RESET_B high. Each "
        "curve comes from a copy of the flop with one storage net forced. m1 forced gives m2 "
        "(forward NAND), and m2 forced gives m1 (feedback path, loaded by the off input gate "
        "to D). "
        "In the same way s1 gives s2 and s2 gives s1, and D sets m2 through the open master. "
        "The table gives MEC / VDD of the chosen sizing for each D level.",
        "",
        "| Corner | Master D=0 | Master D=1 | Slave D=0 | Slave D=1 | Master | Slave "
        "| Limit | Result |",
        "|--------|-----------:|-----------:|----------:|----------:|-------:|------:"
        "|------:|--------|",
    ]
    for label in s.labels:
        m = c["mec"][label]
        d = m["detail"]
        ok = not loop_failures(m, s.limit)
        lines.append(f"| {label} | {shown(d[('master', '0')])} | {shown(d[('master', '1')])} | "
                     f"{shown(d[('slave', '0')])} | {shown(d[('slave', '1')])} | "
                     f"{shown(m['master'])} | {shown(m['slave'])} | "
                     f"{min(s.limit.values()):.2f} | {verdict(ok)} |")
    weak = [(row["name"], label, loop) for row in s.rows for label in s.labels
            for loop in LOOPS if row["mec"][label][loop] is None
            or row["mec"][label][loop] < s.limit[loop]]
    lines += ["", "The least loop MEC of every candidate over the corners is given below.", "",
              "| Candidate | Master | at | Slave | at |",
              "|-----------|-------:|----|------:|----|"]
    for row in ordered(s.rows):
        cells = []
        for loop in LOOPS:
            value, label = min((row["mec"][l][loop] if row["mec"][l][loop] is not None
                                else -1.0, l) for l in s.labels)
            cells += [shown(value if value >= 0 else None), label]
        lines.append(f"| {row['name']} | " + " | ".join(cells) + " |")
    lines += ["", f"Candidates under the limit at some corner: {len({w[0] for w in weak})} "
              f"of {len(s.rows)}, in {len(weak)} loop and corner cases. A loop shown as "
              "invalid has a curve that rises somewhere as fast as the sweep, so it is no "
              "inverter transfer curve and the loop fails."]

    # ---- capture
    lines += [
        "",
        "## 5. Capture and clear",
        "",
        "The capture bench clears the flop with CLK low, releases the clear, clocks in 1, 0 "
        "and 1, clears with CLK low, clocks in a 1 and clears with CLK high, then releases "
        "the clear and lowers CLK. Q is read just before each following edge, "
        f"{len(CAPTURE_CHECKS)} checks in all, at times given in half periods H. The table "
        "gives, for the chosen sizing, the Q level furthest from its rail.",
        "",
        "| Corner | Half period (us) | Worst Q offset (mV) | Check | Result |",
        "|--------|-----------------:|--------------------:|-------|--------|",
    ]
    for label in s.labels:
        result = c["capture"][label]
        offset, what, at = worst_offset(result)
        lines.append(f"| {label} | {1e6 * half_period(label):g} | {offset:.1f} | {what} at "
                     f"{at:g} H | {verdict(not capture_failures(result))} |")
    failed = [(row["name"], label) for row in s.rows for label in s.labels
              if capture_failures(row["capture"][label])]
    if failed:
        lines += ["", "The candidates below fail the capture bench.", "",
                  "| Candidate | Corner | Failed checks |", "|-----------|--------|---------:|"]
        for row_name, label in failed:
            row = next(r for r in s.rows if r["name"] == row_name)
            lines.append(f"| {row_name} | {label} | "
                         f"{len(capture_failures(row['capture'][label]))} |")

    # ---- retention
    lines += [
        "",
        "## 6. Retention",
        "",
        f"The flop stores D at a rising edge, the clock is then parked high or lowered and "
        f"parked low, D is set to the opposite level, and Q is watched for "
        f"{1e3 * RETENTION:.0f} ms. The half period of the store is "
        + " and ".join(f"{1e6 * retention_half(l):g} us at {l}" for l in RETENTION_POINTS)
        + ". The table gives the chosen sizing.",
        "",
        "| Corner | CLK parked | Stored | Q at start (mV) | Worst Q (mV) | Q at 10 ms (mV) "
        "| Result |",
        "|--------|------------|-------:|----------------:|-------------:|----------------:"
        "|--------|",
    ]
    for label in RETENTION_POINTS:
        result = c["retention"][label]
        for (park, store), case in result["cases"].items():
            worst = case["low"] if store else case["high"]
            ok = settled(case["stored"], store, result["vdd"]) and \
                settled(worst, store, result["vdd"])
            lines.append(f"| {label} | {park} | {store} | {1e3 * case['stored']:.1f} | "
                         f"{1e3 * worst:.1f} | {1e3 * case['final']:.1f} | {verdict(ok)} |")
    failed = [row["name"] for row in s.rows
              if any(retention_failures(row["retention"][l]) for l in RETENTION_POINTS)]
    lines += ["", ("The candidates that fail retention are " + ", ".join(failed) + "."
                   if failed else "Every candidate holds both levels.")]

    # ---- mismatch
    screened = [row for row in ordered(s.rows) if row["mismatch"] is not None]
    lines += [
        "",
        "## 7. Mismatch",
        "",
        f"`benches/mismatch.py` runs {MISMATCH_SAMPLES} copies of the candidate at "
        f"{MISMATCH_POINT} on the kit's `{MISMATCH_POINT[:2]}_mm` section, "
        f"{mismatch.CHUNK} copies to a session with seeds 1 to "
        f"{math.ceil(MISMATCH_SAMPLES / mismatch.CHUNK)}, each copy with one "
        f"{mismatch.LOAD} on Q. It clears the flop at both clock levels and holds each "
        f"state with D at the other level for {1e3 * mismatch.HOLD[MISMATCH_POINT]:g} ms, "
        "and reads Q, clkn and clkp at the end of each hold. The table gives every screened "
        "candidate, with the level furthest from its rail.",
        "",
        "| Candidate | Failing samples | Worst (% of VDD) | Where |",
        "|-----------|----------------:|-----------------:|-------|",
    ]
    for row in screened:
        m = row["mismatch"]
        lines.append(f"| {row['name']} | {m['failing']} | {100 * m['worst']:.1f} | "
                     f"{m['where']} |")

    # ---- clock charge
    limit_text = (f" The `clock_cap.{short}_ff` row of the specification allows at most "
                  f"{s.clock_max:g} fF, and the chosen sizing "
                  f"{'meets' if max(c['charge'][ff]) <= s.clock_max else 'exceeds'} it at "
                  f"{ff}." if s.clock_max is not None else "")
    lines += [
        "",
        "## 8. CLK charge",
        "",
        "A copy of each candidate has its own CLK source, which rises from 0 to VDD over half "
        "a half period, stays for half a half period and falls the same way. The charge this "
        "source delivers, integrated over each edge and the time after it up to the next "
        "edge, is divided by VDD. D is low and RESET_B high. The table gives both edges at "
        f"{tt} and {ff}.{limit_text}",
        "",
        f"| Candidate | {tt} rise (fF) | {tt} fall (fF) | {ff} rise (fF) | {ff} fall (fF) |",
        "|-----------|--------------:|--------------:|--------------:|--------------:|",
    ]
    for row in ordered(s.rows):
        lines.append(f"| {row['name']} | {row['charge'][tt][0]:.3f} | {row['charge'][tt][1]:.3f}"
                     f" | {row['charge'][ff][0]:.3f} | {row['charge'][ff][1]:.3f} |")
    tran_charge = max(c["charge"][tt])
    lines += [
        "",
        f"For the chosen sizing at {tt}, the small-signal capacitance of CLK at "
        f"{AC_FREQUENCY:g} Hz was found at {STEPS + 1} DC levels of CLK from 0 to VDD, and "
        f"its integral over the swing, divided by VDD, is {s.ac_charge:.3f} fF against "
        f"{tran_charge:.3f} fF from the transient "
        f"({100 * abs(s.ac_charge / tran_charge - 1):.1f} % apart, the run stops above "
        f"{100 * CAP_TOLERANCE:.0f} %). The capacitance peaks at "
        f"{max(s.ac_curve):.2f} fF near the switching point of the CLK inverter, where the "
        f"Miller charge of clkn adds to the gate charge, and is {min(s.ac_curve):.2f} fF at "
        f"its least. The frequency is far below the pole of clkn, so the ac figure is the "
        "quasi-static one that a slow edge sees.",
    ]

    # ---- energy
    lines += [
        "",
        "## 9. Energy per cycle",
        "",
        "A copy of each candidate has its own supply on VPWR and VPB, and is clocked with a "
        "period of two half periods while D toggles once per cycle, so Q rises in one "
        "cycle and falls in the next. The energy per cycle is the supply charge over two "
        "full periods times VDD, divided by two. Leakage is included and nothing is "
        "subtracted. The charge drawn from the CLK and D sources belongs to the cells that "
        "drive them and is not counted, and Q has no load. The table gives the chosen "
        "sizing, with the leakage part estimated from the settled supply current before "
        "each edge.",
        "",
        "| Corner | Half period (us) | Energy (fJ) | Leakage part (fJ) |",
        "|--------|-----------------:|------------:|------------------:|",
    ]
    for label in s.labels:
        half = half_period(label)
        lines.append(f"| {label} | {1e6 * half:g} | {c['energy'][label]:.3f} | "
                     f"{leakage_fj(c['capture'][label], half):.3f} |")
    h = s.hand
    lines += [
        "",
        f"The hand estimate at {tt} counts C VDD^2 for each switched net per rise, from the "
        "small-signal capacitance of the net at 1 kHz with the flop holding Q = 0, plus the "
        "leakage part. The clock nets rise once per cycle (half a rise at each clock level "
        "is taken), and m2, s1, s2 and Q once in two cycles. m2 is measured with the slave "
        "gate closed, when it switches, and s1, s2 and Q with it open. Crowbar current and "
        "the internal stack nets are not counted.",
        "",
        "| Net | CLK level | Capacitance (fF) | Rises per cycle |",
        "|-----|-----------|-----------------:|----------------:|",
    ]
    for net, level, rises in SWITCHED:
        lines.append(f"| {net} | {level} | {s.net_cap[(net, level)]:.3f} | {rises:g} |")
    lines += [
        "",
        f"The switched capacitance is {h['switched_ff']:.3f} fF, giving "
        f"{h['dynamic_fj']:.3f} fJ, and with {h['leakage_fj']:.3f} fJ of leakage the estimate "
        f"is {h['total_fj']:.3f} fJ against {h['simulated_fj']:.3f} fJ simulated, a ratio of "
        f"{h['ratio']:.2f}. The run stops if the ratio is outside 1/{HAND_FACTOR:g} to "
        f"{HAND_FACTOR:g}.",
    ]

    # ---- stretch
    lines += [
        "",
        "## 10. Stretch points",
        "",
        f"The stretch rows of the loop figures put {s.points[0][1]} at "
        + ", ".join(f"{p[3]:.2f} V" for p in s.stretch if p[3] != vdd)
        + ", and "
        + " and ".join(f"{p[1]} at {p[2]} C" for p in s.stretch if p[3] == vdd)
        + ". They gate nothing and take no part in the choice. The loop MEC (as MEC / VDD) "
        "and the capture bench are given below.",
        "",
        "| Candidate | Point | Half period (us) | Master | Slave | Capture | CLK charge (fF) "
        "| Energy (fJ) |",
        "|-----------|-------|-----------------:|-------:|------:|---------|----------------:"
        "|------------:|",
    ]
    for key, figures in s.stretch_rows.items():
        row = next(r for r in s.rows if r["key"] == key)
        for label, f in figures.items():
            capture = "pass" if not f["failures"] else f"fail ({len(f['failures'])} checks)"
            lines.append(f"| {row['name']} | {label} | {1e6 * half_period(label):g} | "
                         f"{shown(f['mec']['master'])} | {shown(f['mec']['slave'])} | {capture} | "
                         f"{max(f['capture']['charge_ff']):.3f} | "
                         f"{f['capture']['energy_fj']:.3f} |")
    for key, figures in s.stretch_rows.items():
        row = next(r for r in s.rows if r["key"] == key)
        for label, f in figures.items():
            for loop, reason in f["mec"]["faults"].items():
                lines += ["", f"At {label}, the {loop} loop curves of {row['name']} are not "
                          f"inverter curves ({reason})."]
            if f["failures"]:
                lines += ["", f"At {label}, {row['name']} fails "
                          + ", ".join(f["failures"][:3])
                          + (f" and {len(f['failures']) - 3} more checks"
                             if len(f["failures"]) > 3 else "") + "."]

    # ---- method
    g = s.step_gap
    lines += [
        "",
        "## 11. Method and run time",
        "",
        "Each candidate is a copy of the schematic with w= and l= rewritten on the lines of "
        "the devices it sets, under a subcircuit name of its own, and the rewritten copy is "
        "read back to check every size. The loop decks use a second copy whose m1, m2, s1, "
        "s2, clkn and clkp are ports. Every deck carries the `[spice] options` of "
        "`signoff/kisma.toml` and runs with ngbehavior=hsa on one thread, in a folder of its "
        f"own. The loop sweeps run from 0 to VDD in VDD/{STEPS} steps, {LOOP_CHUNK} candidates "
        "(16 forced copies) to a deck, and every point is solved afresh. In each forced copy "
        "no other loop is closed, so each point has one solution. The MEC is taken with "
        "`mec.mec`, with the forward stage as y = fa(x) and the feedback stage as x = fb(y). "
        "Every loop MEC is found again by the direct square search of `mec.wings_by_search`, "
        f"and the study stops where the two differ by more than {SEARCH_TOLERANCE * 1e3:g} mV. "
        "The second method of the signed-off rows, two opposed DC sources in the storage "
        "nets, comes with the loop bench.",
        "",
        f"Transient edges take {EDGE_FRACTION * 100:g} % of a half period in "
        f"{EDGE_SEGMENTS} pwl segments, and the step is limited to 1/{STEP_LIMIT} of a half "
        "period in the capture decks and to "
        f"{1e6 * RETENTION / 1000:g} us in the retention decks. The chosen sizing was run "
        f"again alone with a {FINER} times finer limit (1/{STEP_LIMIT} of the store half "
        "period for retention). Its Q levels moved by at most "
        f"{100 * max(g['level'], g['retention']):.2f} % of VDD, its energy by "
        f"{100 * g['energy']:.2f} % and its CLK charge by {100 * g['charge']:.2f} %, and the "
        f"run stops above {100 * STEP_TOLERANCE:g} % of VDD or {100 * ENERGY_TOLERANCE:g} %. "
        "A larger step is not safe here, because a step that spans a clock edge can settle a "
        "latch on the wrong state.",
        "",
        f"Sessions ran at most {s.jobs} side by side. The ngspice wall time per point, summed "
        "over its sessions, is given below.",
        "",
        "| Point | Sessions | Wall time (s) |",
        "|-------|---------:|--------------:|",
    ]
    for label in s.labels + [p[0] for p in s.stretch]:
        count, seconds = s.walls.get(label, (0, 0.0))
        lines.append(f"| {label} | {count} | {seconds:.0f} |")
    lines += ["", "The elapsed time of each step is given below.", "",
              "| Step | Sessions | Elapsed (s) |", "|------|---------:|------------:|"]
    for step, (count, seconds) in s.elapsed.items():
        lines.append(f"| {step} | {count} | {seconds:.0f} |")
    changed = (" The inputs " + ", ".join(f"`{p}`" for p in s.changed)
               + " differ from that commit or are not in it." if s.changed else "")
    lines += ["", f"The figures were produced by `{s.command}` at commit {s.commit}.{changed} "
              f"The schematic read was `{cell.path.relative_to(ROOT)}` as git object {s.blob}."]
    path.write_text("\n".join(lines) + "\n")


# ======================================================================
# command line
# ======================================================================

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="sizing study of a static flop")
    parser.add_argument("cell", help="flop cell, read from cells/CELL/CELL.spice")
    parser.add_argument("--jobs", type=int, default=4,
                        help=f"ngspice sessions side by side, at most {MAX_JOBS}")
    parser.add_argument("--config", default=str(spice.CONFIG))
    parser.add_argument("--work", default="/tmp/sizing/flop")
    parser.add_argument("--out", default=str(HERE))
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    try:
        Study(args, argv).run()
    except (StudyError, ValueError) as error:
        raise SystemExit(f"flop: {error}")


if __name__ == "__main__":
    main()
