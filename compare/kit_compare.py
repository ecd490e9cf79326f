#!/usr/bin/env python3
# ======================================================================
# kit_compare.py            KISMA cells against their kit cells
# ======================================================================

import argparse
import concurrent.futures
import csv
import itertools
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import time
import tomllib

sys.dont_write_bytecode = True

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "snm"))
from nearest import NetlistError, Nets, logical_lines, nearest_input  # noqa: E402
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import spice  # noqa: E402
CONFIG = ROOT / "signoff" / "kisma.toml"
EXTRACTED = ROOT / "build" / "extracted"
TEMPLATE = HERE / "kit_compare.spice"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
DEFAULT_CORNERS = ["tt_025C_0v40", "ss_n40C_0v40"]

# ---- cells -----------------------------------------------------------------
PAIRS = {
    # cell               kit cell                     function
    "kisma__inv_1":     ("sky130_fd_sc_hd__inv_1",   "inv"),
    "kisma__nand3_1":   ("sky130_fd_sc_hd__nand3_1", "nand"),
    "kisma__nor3_1":    ("sky130_fd_sc_hd__nor3_1",  "nor"),
    "kisma__stinv_1":   ("sky130_fd_sc_hd__inv_1",   "schmitt"),
}
SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
OUTPUT = "Y"

# ---- limits ----------------------------------------------------------------
SETTLE          = 0.01      # share of VDD from the rail
GROWTH          = 4         # half period step while the output has not settled
SEARCH_RUNS     = 6         # transients per cell side and corner
DELAYS_PER_HALF = 10
FIRST_ESTIMATES = 40        # first half period in step-response estimates
POINTS_PER_HALF = 400
MAX_JOBS        = 4
CHECK_RATIO     = 1.5       # hand checks agree within this factor
NOT_APPLICABLE  = "not applicable"
WEAK_GATE       = 0.5       # gate short of full drive for the slope, share of VDD
OFF_RAIL        = 0.01      # output offset of the capacitance probe, share of VDD
AC_FREQUENCY    = 1e3
FINE_GMIN       = 100       # gmin and abstol divisor of the leakage resolution run
RESOLVED        = 0.1       # largest leakage change at the finer gmin
SENTINEL        = "KIT_COMPARE_READY"

# ---- figures ---------------------------------------------------------------
UNITS = {"delay": "ns", "delay_rise": "ns", "delay_fall": "ns", "energy": "fJ",
         "leakage_mean": "pA", "area": "um2"}
SCALES = {"ns": 1e9, "fJ": 1e15, "pA": 1e12, "um2": 1.0}
CSV_FIELDS = ["cell", "kit_cell", "corner", "figure", "unit", "kisma", "kit", "better"]
DETAIL_FIELDS = ["cell", "corner", "quantity", "unit", "value"]


class CompareError(Exception):
    pass


# ======================================================================
# configuration and inputs
# ======================================================================

def read_toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read {path}: {error}")


def load_config(path):
    main = read_toml(path)
    options = str(main.get("spice", {}).get("options", "")).strip()
    if not options:
        raise CompareError(f"{path} has no [spice] options")

    tables = read_toml(ROOT / main["include"]).get("corner", []) if "include" in main else []
    corners = {}
    for table in tables + main.get("corner", []):
        if "name" not in table:
            raise CompareError(f"a [[corner]] of {path} or its include has no name")
        corners.setdefault(table["name"], {}).update(table)
    return options, corners


def corner_of(corners, name):
    if name not in corners:
        raise CompareError(f"unknown corner {name}; the configuration has {', '.join(corners)}")
    corner = dict(corners[name], name=name)
    for key in ("process", "temp", "vdd"):
        if key not in corner:
            raise CompareError(f"corner {name} has no {key}")
    if corner["process"] not in ("tt", "ss", "ff", "sf", "fs"):
        raise CompareError(f"corner {name} names process {corner['process']}, "
                           "which the combined models do not hold")
    if not isinstance(corner["vdd"], (int, float)) or corner["vdd"] <= 0:
        raise CompareError(f"corner {name} has a supply of {corner['vdd']}")
    return corner


def kit_pair(cell):
    if cell not in PAIRS:
        raise CompareError(f"{cell} has no kit cell in the comparison table "
                           f"(known: {', '.join(PAIRS)})")
    return PAIRS[cell]


def pdk_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    path = pathlib.Path(root) / relative
    if not path.is_file():
        raise CompareError(f"no {path}")
    return path


# ---- netlists --------------------------------------------------------------

def read_netlist(path, cell, hint=""):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CompareError(f"no extracted netlist {path}; run `signoff extract "
                           f"signoff/kisma.toml {cell}` in {ROOT}{hint}")
    ports, devices, inside = None, [], False
    for line in logical_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1] == cell:
                if ports is not None:
                    raise CompareError(f"{path}: {cell} is defined twice")
                ports = [word for word in words[2:] if "=" not in word]
                inside = True
            continue
        if keyword.startswith(".ends"):
            inside = False
        elif inside and keyword[0] in "xm":
            devices.append(words)
    if ports is None:
        raise CompareError(f"{path} holds no subcircuit {cell}")
    if inside:
        raise CompareError(f"{path}: {cell} is not closed by .ends")
    return ports, devices


def signal_inputs(ports, cell):
    missing = [port for port in SUPPLY_PORTS + (OUTPUT,) if port not in ports]
    if missing:
        raise CompareError(f"{cell} has no port {' '.join(missing)}")
    inputs = [port for port in ports if port not in SUPPLY_PORTS and port != OUTPUT]
    if not inputs:
        raise CompareError(f"{cell} has no input")
    return inputs


def nearest_of(netlist, cell):
    try:
        return nearest_input(pathlib.Path(netlist), cell)
    except NetlistError as error:
        raise CompareError(f"{cell}: no input nearest the output: {error}")


# ---- area ------------------------------------------------------------------

def lef_size(path, macro):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CompareError(f"no LEF {path}")
    inside, closed, size = False, False, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not inside:
            inside = words[:2] == ["MACRO", macro]
            continue
        if words[:2] == ["END", macro]:
            closed = True
            break
        if words[:1] == ["SIZE"]:
            match = re.fullmatch(r"\s*SIZE\s+(\d+\.?\d*)\s+BY\s+(\d+\.?\d*)\s*;\s*", line)
            if not match or size is not None:
                raise CompareError(f"{path} line {number}: cannot read '{line.strip()}'")
            size = float(match.group(1)), float(match.group(2))
    if not inside:
        raise CompareError(f"{path} holds no MACRO {macro}")
    if not closed:
        raise CompareError(f"{path}: MACRO {macro} is not closed")
    if size is None:
        raise CompareError(f"{path}: MACRO {macro} has no SIZE")
    if size[0] <= 0 or size[1] <= 0:
        raise CompareError(f"{path}: MACRO {macro} has SIZE {size[0]} BY {size[1]}")
    return size


def cell_lef(cell, kisma):
    if kisma:
        return ROOT / "cells" / cell / f"{cell}.lef"
    return pdk_path(KIT_LEF)


# ======================================================================
# decisions and estimates
# ======================================================================

def slower_edge(rise, fall):
    return ("rise", rise) if rise >= fall else ("fall", fall)


def settled(values, vdd):
    needed = ("t_rise", "t_fall", "y_high", "y_low")
    if not all(key in values for key in needed):
        return False
    return values["y_high"] >= (1 - SETTLE) * vdd and values["y_low"] <= SETTLE * vdd


def better(kisma, kit):
    if kisma is None or kit is None:
        return ""
    if kisma < kit:
        return "kisma"
    if kit < kisma:
        return "kit"
    return "tie"


def round_up(value):
    if not value > 0:
        raise CompareError(f"cannot round up {value}")
    decade = 10 ** math.floor(math.log10(value))
    return next(step * decade for step in (1, 2, 5, 10) if step * decade >= value * (1 - 1e-9))


def find_period(measure, first_half, vdd, limit=SEARCH_RUNS):
    half, runs = first_half, 0
    aimed, fallback = False, None
    while runs < limit:
        values = measure(half)
        runs += 1
        if settled(values, vdd):
            target = round_up(DELAYS_PER_HALF * slower_edge(values["t_rise"], values["t_fall"])[1])
            if aimed or target == half:
                return half, values, runs
            fallback = (half, values)
            half, aimed = target, True
        elif aimed and fallback and fallback[0] > half:
            # the output needs more than ten delays to settle, so the longer
            # period that did settle is kept
            return fallback[0], fallback[1], runs
        else:
            half *= GROWTH
    raise CompareError(f"the output did not settle within {limit} transients "
                       f"(first half period {first_half:g} s)")


def edge_estimate(charge, current, slope, transition, vdd):
    """Delay from the input's 50 % crossing, for a device whose current grows
    by e every `slope` volts of gate drive, on a linear input ramp."""
    rate = 0.8 * vdd / transition
    to_full = vdd / 2 / rate
    tau = slope / rate
    step = charge / current
    if step >= tau:
        return to_full - tau + step
    return to_full + tau * math.log(step / tau)


def gate_slope(full, weak, drop, where):
    if not full > weak > 0:
        raise CompareError(f"{where}: current {weak:g} A with the gate short of full drive "
                           f"is not below {full:g} A")
    return drop / math.log(full / weak)


def option_value(options, name):
    match = re.search(rf"(?i)\b{name}\s*=\s*(\S+)", options)
    if not match:
        raise CompareError(f"[spice] options '{options}' hold no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise CompareError(f"[spice] options give {name} = {match.group(1)}")


def scaled_options(options, divisor):
    return " ".join(f"{name}={option_value(options, name) / divisor:g}"
                    for name in ("gmin", "abstol"))


def resolved(value, fine):
    return fine is not None and abs(value - fine) <= RESOLVED * abs(value)


def within(simulated, estimate, limit=CHECK_RATIO):
    return estimate > 0 and simulated > 0 and 1 / limit <= simulated / estimate <= limit


# ======================================================================
# testbench
# ======================================================================

def fill(template, fields):
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = sorted(set(re.findall(r"@[A-Z_0-9]+@", text)))
    if leftover:
        raise CompareError(f"unfilled template fields {' '.join(leftover)}")
    return text


def instance(name, cell, ports, nodes):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise CompareError(f"{name}: no node for port {' '.join(missing)}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def side_level(function, sides, high_node):
    if function in ("inv", "schmitt"):
        if sides:
            raise CompareError(f"an inverter has side inputs {' '.join(sides)}")
        return None
    return high_node if function == "nand" else "0"


def state_label(state):
    return "".join(f"{pin}{state[pin]}" for pin in sorted(state))


def check_state(function, inputs):
    """Inputs that turn the parallel network off, its device kind and the output."""
    if function == "nor":
        return {pin: 0 for pin in inputs}, "nfet", "high"
    return {pin: 1 for pin in inputs}, "pfet", "low"


def solo_devices(devices, function, inputs):
    """Off devices of the check state that join a rail to a node held at the other rail.

    Node levels come from the on devices at switch level, with the output
    at the level that the function gives, so that a Schmitt cell's
    feedback devices, gated by the output, are read as on or off too.
    """
    state, kind, level = check_state(function, inputs)
    levels = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0} | state
    levels[OUTPUT] = 1 if level == "high" else 0
    rails = {"VPWR": "solo_vdd", "VGND": "0"}
    fets = []
    for words in devices:
        model = next((word for word in words[1:] if "fet" in word.lower()), "")
        drain, gate, source, body = words[1:5]
        if gate not in levels:
            raise CompareError(f"{words[0]} is driven by inner net {gate}")
        on = levels[gate] == (1 if "nfet" in model.lower() else 0)
        fets.append((words, on))

    nets = Nets()
    find = nets.find
    for words, on in fets:
        if on:
            nets.join(words[3], words[1])
    held = {}
    for rail in rails:
        held.setdefault(find(rail), set()).add(rail)
    if any(len(found) > 1 for found in held.values()):
        raise CompareError(f"the on devices join VPWR to VGND in state {state_label(state)}")

    lines = []
    for words, on in fets:
        if on:
            continue
        drain, gate, source, body = words[1:5]
        for rail, other in ((drain, source), (source, drain)):
            if rail not in rails:
                continue
            other_rail = held.get(find(other), {None}).copy().pop()
            if other_rail == rail:
                break
            if other_rail is None:
                raise CompareError(f"{words[0]} joins {rail} to {other}, which no on device holds "
                                   "at a rail, so the off network is not parallel and the "
                                   "leakage check cannot run")
            nodes = {rail: rails[rail], other: rails[other_rail]}
            gate_node = "solo_gate" if gate in inputs else rails["VPWR" if levels[gate] else "VGND"]
            body_node = rails["VPWR" if levels[body] else "VGND"]
            lines.append(f"{words[0]}_solo {nodes[drain]} {gate_node} {nodes[source]} {body_node} "
                         f"{' '.join(words[5:])}")
            break
    if not lines:
        raise CompareError(f"no off device joins a rail to a node held at the other rail "
                           f"in state {state_label(state)}")
    return lines, state_label(state), kind


def write_deck(cell, netlist, ports, devices, inputs, nearest, function, corner, options):
    vdd = corner["vdd"]
    sides = [pin for pin in inputs if pin != nearest]
    chain_side = side_level(function, sides, "vpwr")
    probe_side = side_level(function, sides, "vprobe")

    def nodes(supply, switched, output, side, rails=None):
        mapping = {"VPWR": supply, "VPB": supply, "VGND": "0", "VNB": "0"} | (rails or {})
        mapping[nearest] = switched
        mapping[OUTPUT] = output
        for pin in sides:
            mapping[pin] = side or f"side_{pin.lower()}"
        return mapping

    side_sources = [f"vside_{pin.lower()} side_{pin.lower()} 0 "
                    f"{vdd if chain_side == 'vpwr' else 0}" for pin in sides]
    chain = [instance("xdriver", cell, ports, nodes("vpwr", "stim", "a", chain_side)),
             instance("xdut", cell, ports, nodes("vdut", "a", "y", None)),
             "vsense y y_load 0"]
    chain += [instance(f"xload{k}", cell, ports, nodes("vpwr", "y_load", f"z{k}", chain_side))
              for k in range(4)]
    probes = [instance("xdown", cell, ports, nodes("vprobe", "down_in", "down_out", probe_side,
                                                   rails={"VGND": "down_gnd"})),
              instance("xup", cell, ports, nodes("vprobe", "up_in", "up_out", probe_side,
                                                 rails={"VPWR": "up_vdd"})),
              instance("xself", cell, ports, nodes("vprobe", "self_in", "self_out", probe_side)),
              instance("xin", cell, ports, nodes("vprobe", "load_in", "in_out", probe_side))]
    solo, _, kind = solo_devices(devices, function, inputs)

    fields = {
        "CELL": cell, "CORNER": corner["name"],
        "MODELS": pdk_path(MODELS), "PROCESS": corner["process"],
        "NETLIST": netlist, "OPTIONS": options, "TEMP": corner["temp"],
        "VDD": vdd, "HALF_VDD": f"{vdd / 2:g}",
        "SIDES": "\n".join(side_sources) or "* none",
        "CHAIN": "\n".join(chain), "PROBES": "\n".join(probes),
        "SOLO": "\n".join(solo), "SOLO_GATE": vdd if kind == "pfet" else 0,
    }
    return fill(TEMPLATE.read_text(), fields)


# ======================================================================
# ngspice session
# ======================================================================

RESULT = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
FAILURES = ("simulation(s) aborted", "timestep too small", "singular matrix",
            "no such vector", "unknown subckt", "could not find a valid modelname",
            "error on line", "fatal")


class Session:
    """One ngspice process in pipe mode, fed batches of commands."""

    def __init__(self, folder, deck):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "deck.spice").write_text(deck)
        self.transcript = open(self.folder / "commands.txt", "w")
        self.log = open(self.folder / "ngspice.log", "w")
        self.fell_back = False
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", "deck.spice"], cwd=self.folder, text=True, bufsize=1,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                env=dict(os.environ, OMP_NUM_THREADS="1"))
        except OSError as error:
            self.transcript.close()
            self.log.close()
            raise CompareError(f"cannot start ngspice: {error}")
        self.run([])

    def stopped(self):
        return CompareError(f"ngspice stopped; see {self.folder / 'ngspice.log'}")

    def run(self, commands, measures_may_fail=False, fallback_allowed=False):
        text = "".join(f"{command}\n" for command in commands) + f"echo {SENTINEL}\n"
        self.transcript.write(text)
        self.transcript.flush()
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise self.stopped()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise self.stopped()
            self.log.write(line)
            if line.strip() == SENTINEL:
                break
            lines.append(line)
        self.log.flush()

        values = {}
        self.fell_back = False
        for line in lines:
            if line.startswith("ngspice "):
                continue
            lower = line.lower()
            failed = False
            if "stepping failed" in lower:
                # ngspice then falls back to a pseudo-transient, whose end
                # point need not be the operating point at ss
                self.fell_back = True
                failed = not fallback_allowed
            elif "measure" in lower and "error" in lower or "failed!" in lower:
                failed = not measures_may_fail
            elif lower.lstrip().startswith("error") or any(f in lower for f in FAILURES):
                failed = True
            else:
                match = RESULT.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
            if failed:
                raise CompareError(f"ngspice: {line.strip()} (see {self.folder / 'ngspice.log'})")
        return values

    def close(self):
        try:
            if self.process.poll() is None:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.close()
                except BrokenPipeError:
                    pass
            self.process.wait()
        finally:
            self.transcript.close()
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is not None and self.process.poll() is None:
            self.process.kill()
        self.close()


def need(values, keys, where):
    missing = [key for key in keys if key not in values]
    if missing:
        raise CompareError(f"{where}: ngspice printed no {' '.join(missing)}")
    return [values[key] for key in keys]


# ======================================================================
# one cell side at one corner
# ======================================================================

def transient_commands(half, vdd):
    edge = half / 1000
    mid, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    start, middle, end = 3 * half, 4 * half, 5 * half
    return [
        f"alter @vstim[pulse] = [ 0 {vdd} {half:.6g} {edge:.6g} {edge:.6g} "
        f"{half - edge:.6g} {2 * half:.6g} ]",
        f"tran {half / POINTS_PER_HALF:.6g} {5.01 * half:.6g}",
        f"meas tran t_rise trig v(a) val={mid} fall=2 targ v(y) val={mid} rise=2",
        f"meas tran t_fall trig v(a) val={mid} rise=2 targ v(y) val={mid} fall=2",
        f"meas tran slew_in_rise trig v(a) val={low} rise=2 targ v(a) val={high} rise=2",
        f"meas tran slew_in_fall trig v(a) val={high} fall=2 targ v(a) val={low} fall=2",
        f"meas tran slew_out_rise trig v(y) val={low} rise=2 targ v(y) val={high} rise=2",
        f"meas tran slew_out_fall trig v(y) val={high} fall=2 targ v(y) val={low} fall=2",
        f"meas tran q_cycle integ i(vdut) from={start:.6g} to={end:.6g}",
        f"meas tran q_load_rise integ i(vsense) from={start:.6g} to={middle:.6g}",
        f"meas tran q_load_fall integ i(vsense) from={middle:.6g} to={end:.6g}",
        f"meas tran y_high find v(y) at={middle:.6g}",
        f"meas tran y_low find v(y) at={end:.6g}",
        "destroy all",
    ]


def characterise(cell, function, corner, options, work, hint=""):
    start = time.time()
    vdd = corner["vdd"]
    where = f"{cell} at {corner['name']}"
    netlist = EXTRACTED / f"{cell}.spice"
    ports, devices = read_netlist(netlist, cell, hint)
    inputs = signal_inputs(ports, cell)
    nearest = nearest_of(netlist, cell)
    if nearest not in inputs:
        raise CompareError(f"{cell}: the nearest input {nearest} is not an input port")
    sides = [pin for pin in inputs if pin != nearest]
    side_bit = 1 if function == "nand" else 0
    schmitt = function == "schmitt"
    deck = write_deck(cell, netlist, ports, devices, inputs, nearest, function, corner, options)
    folder = pathlib.Path(work) / corner["name"] / cell

    with Session(folder, deck) as session:

        # output and input capacitance
        # The output is held 1 % off the rail. At exactly zero drain-source
        # voltage BSIM4 swaps drain and source on rounding noise, and the
        # output capacitance then jumps by a tenth between decks.
        probe = {}
        for bit in (0, 1):
            probe |= session.run([
                f"alter vself_in dc = {vdd * bit}",
                f"alter vself_out dc = {vdd * (OFF_RAIL if bit else 1 - OFF_RAIL):.6g}",
                f"alter vload_in dc = {vdd * bit}",
                f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                f"let c_self_{bit} = real(-imag(i(vself_out)) / (2 * pi * frequency))",
                f"let c_in_{bit} = real(-imag(i(vload_in)) / (2 * pi * frequency))",
                f"print c_self_{bit}", f"print c_in_{bit}", "destroy all"])
        c_self = sum(need(probe, ["c_self_0", "c_self_1"], where)) / 2
        c_in = sum(need(probe, ["c_in_0", "c_in_1"], where)) / 2

        # pull-down and pull-up currents
        # A Schmitt cell's feedback devices conduct into the rails, so its
        # currents are read at the held output, and with the gate at VDD/2
        # both of its networks conduct, so it has no slope and no delay check.
        weak = WEAK_GATE * vdd
        points = {"mid":   (vdd, vdd / 2, 0, vdd / 2),
                  "start": (vdd, vdd, 0, 0)}
        if not schmitt:
            points["weak"] = (vdd - weak, vdd / 2, weak, vdd / 2)
        read = ("-i(vdown_out)", "i(vup_out)") if schmitt else ("i(vdown_gnd)", "-i(vup_vdd)")
        for name, (down_in, down_out, up_in, up_out) in points.items():
            probe |= session.run([
                f"alter vdown_in dc = {down_in:.6g}", f"alter vdown_out dc = {down_out:.6g}",
                f"alter vup_in dc = {up_in:.6g}", f"alter vup_out dc = {up_out:.6g}",
                "op", f"let i_down_{name} = {read[0]}", f"let i_up_{name} = {read[1]}",
                "let solo_leak = -i(vsolo)",
                f"print i_down_{name}", f"print i_up_{name}", "print solo_leak", "destroy all"])
        currents = {name: need(probe, [f"i_down_{name}", f"i_up_{name}"], where)
                    for name in points}
        if min(c_self, c_in, *itertools.chain(*currents.values())) <= 0:
            raise CompareError(f"{where}: a probe reads a non-positive value "
                               f"(C {c_self:g} F and {c_in:g} F, I {currents} A)")
        i_down = (currents["mid"][0] + currents["start"][0]) / 2
        i_up = (currents["mid"][1] + currents["start"][1]) / 2
        slope_down = slope_up = None
        if not schmitt:
            slope_down = gate_slope(currents["mid"][0], currents["weak"][0], weak,
                                    f"{where} pull-down")
            slope_up = gate_slope(currents["mid"][1], currents["weak"][1], weak,
                                  f"{where} pull-up")
        solo_leak = need(probe, ["solo_leak"], where)[0]

        # leakage per input state
        # The driver inverts stim onto the nearest input. Every state is
        # repeated at a hundredth of gmin and abstol to find the values that
        # the simulator floor sets.
        states = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
        leakage, fine = {}, {}
        for table, divisor in ((leakage, 1), (fine, FINE_GMIN)):
            session.run([f"option {scaled_options(options, divisor)}"])
            for state in states:
                commands = [f"alter vstim dc = {vdd * (1 - state[nearest])}"]
                commands += [f"alter vside_{pin.lower()} dc = {vdd * state[pin]}" for pin in sides]
                commands += ["op", "let leak = -i(vdut)", "print leak", "destroy all"]
                values = session.run(commands, fallback_allowed=divisor != 1)
                leak = None if session.fell_back else need(values, ["leak"], where)[0]
                table[state_label(state)] = leak
        session.run([f"option {scaled_options(options, 1)}", "alter vstim dc = 0"] +
                    [f"alter vside_{pin.lower()} dc = {vdd * side_bit}" for pin in sides])

        # period search and FO4 transient
        step = (4 * c_in + c_self) * vdd / 2 / min(i_down, i_up)
        first_half = round_up(FIRST_ESTIMATES * step)
        half, values, runs = find_period(
            lambda half: session.run(transient_commands(half, vdd), measures_may_fail=True),
            first_half, vdd)

    keys = ["t_rise", "t_fall", "slew_in_rise", "slew_in_fall", "slew_out_rise",
            "slew_out_fall", "q_cycle", "q_load_rise", "q_load_fall"]
    (t_rise, t_fall, slew_in_rise, slew_in_fall, slew_out_rise, slew_out_fall,
     q_cycle, q_load_rise, q_load_fall) = need(values, keys, where)

    # figures
    energy = -q_cycle * vdd
    fo4_low = state_label({pin: side_bit for pin in sides} | {nearest: 0})
    fo4_high = state_label({pin: side_bit for pin in sides} | {nearest: 1})
    leak_share = vdd * 0.5 * (leakage[fo4_low] + leakage[fo4_high]) * 2 * half
    mean = sum(leakage.values()) / len(leakage)
    fine_mean = None if None in fine.values() else sum(fine.values()) / len(fine)
    figures = {"delay": slower_edge(t_rise, t_fall)[1], "delay_rise": t_rise,
               "delay_fall": t_fall, "energy": energy, "leakage_mean": mean}
    figures |= {f"leakage_{label}": value for label, value in leakage.items()}
    unresolved = [label for label in leakage if not resolved(leakage[label], fine[label])]
    if not resolved(mean, fine_mean):
        unresolved.append("mean")

    # hand checks
    c_fall = abs(q_load_fall) / vdd + c_self
    c_rise = abs(q_load_rise) / vdd + c_self
    fall_estimate = rise_estimate = NOT_APPLICABLE
    if not schmitt:
        fall_estimate = 1e9 * edge_estimate(c_fall * vdd / 2, i_down, slope_down, slew_in_rise,
                                            vdd)
        rise_estimate = 1e9 * edge_estimate(c_rise * vdd / 2, i_up, slope_up, slew_in_fall, vdd)
    dynamic = (abs(q_load_rise) + c_self * vdd) * vdd
    _, check_label, _ = solo_devices(devices, function, inputs)

    details = [
        ("nearest_input",         "",    nearest),
        ("half_period",           "us",  half * 1e6),
        ("first_half_period",     "us",  first_half * 1e6),
        ("transients",            "",    runs),
        ("slew_in_rise",          "ns",  slew_in_rise * 1e9),
        ("slew_in_fall",          "ns",  slew_in_fall * 1e9),
        ("slew_out_rise",         "ns",  slew_out_rise * 1e9),
        ("slew_out_fall",         "ns",  slew_out_fall * 1e9),
        ("c_self",                "fF",  c_self * 1e15),
        ("c_in",                  "fF",  c_in * 1e15),
        ("c_load_rise",           "fF",  abs(q_load_rise) / vdd * 1e15),
        ("c_load_fall",           "fF",  abs(q_load_fall) / vdd * 1e15),
        ("i_down",                "nA",  i_down * 1e9),
        ("i_up",                  "nA",  i_up * 1e9),
        ("slope_down",            "mV",  NOT_APPLICABLE if schmitt else slope_down * 1e3),
        ("slope_up",              "mV",  NOT_APPLICABLE if schmitt else slope_up * 1e3),
        ("check_fall_estimate",   "ns",  fall_estimate),
        ("check_rise_estimate",   "ns",  rise_estimate),
        ("check_energy_dynamic",  "fJ",  dynamic * 1e15),
        ("energy_leakage",        "fJ",  leak_share * 1e15),
        ("check_energy_estimate", "fJ",  (dynamic + leak_share) * 1e15),
        ("check_leakage_state",   "",    check_label),
        ("check_leakage_solo",    "pA",  solo_leak * 1e12),
        ("leakage_fine_mean",     "pA",  "none" if fine_mean is None else fine_mean * 1e12),
        ("leakage_unresolved",    "",    " ".join(unresolved) or "none"),
        ("wall",                  "s",   time.time() - start),
    ]
    return figures, details


def check_pairs(figures, details):
    detail = {quantity: value for quantity, _, value in details}
    pairs = {
        "fall delay": (figures["delay_fall"] * 1e9, detail["check_fall_estimate"]),
        "rise delay": (figures["delay_rise"] * 1e9, detail["check_rise_estimate"]),
        "energy":     (figures["energy"] * 1e15, detail["check_energy_estimate"]),
        "leakage":    (figures[f"leakage_{detail['check_leakage_state']}"] * 1e12,
                       detail["check_leakage_solo"]),
    }
    return {name: pair for name, pair in pairs.items() if pair[1] != NOT_APPLICABLE}


# ======================================================================
# results files
# ======================================================================

def read_table(path, fields):
    path = pathlib.Path(path)
    if not path.exists():
        return []
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != fields:
        raise CompareError(f"{path} has columns {reader.fieldnames}, expected {fields}")
    rows = list(reader)
    if any(None in row or None in row.values() for row in rows):
        raise CompareError(f"{path} has a row with the wrong number of columns")
    return rows


def write_table(path, fields, rows, title):
    banner = ["# " + "=" * 70,
              f"# {path.name:<25} {title}",
              "# " + "=" * 70,
              "# Generated by compare/kit_compare.py; not edited."]
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(banner) + "\n")
        writer = csv.DictWriter(handle, fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def number_text(value):
    return f"{value:.4g}"


def figure_unit(figure):
    return "pA" if figure.startswith("leakage_") else UNITS[figure]


def figure_order(figure):
    order = ["delay", "delay_rise", "delay_fall", "energy", "leakage_mean"]
    if figure in order:
        return (order.index(figure), "")
    if figure == "area":
        return (len(order) + 1, "")
    return (len(order), figure)


def merge(rows, details, done, corner_names):
    """Fold finished cell sides into the stored rows; other sides keep theirs."""
    keyed = {(row["cell"], row["corner"], row["figure"]): row for row in rows}
    rerun = {(side_cell, corner) for _, side_cell, _, corner, _, _ in done}
    kept = [row for row in details if (row["cell"], row["corner"]) not in rerun]

    for cell, side_cell, side, corner, figures, side_details in done:
        for row in keyed.values():
            if row["cell"] == cell and row["corner"] == corner:
                row[side] = ""
        for figure, value in figures.items():
            unit = figure_unit(figure)
            row = keyed.setdefault((cell, corner, figure), {
                "cell": cell, "kit_cell": PAIRS[cell][0], "corner": corner,
                "figure": figure, "unit": unit, "kisma": "", "kit": "", "better": ""})
            row["unit"] = unit
            row[side] = number_text(value * SCALES[unit])
        for quantity, unit, value in side_details:
            text = number_text(value) if isinstance(value, float) else str(value)
            kept.append({"cell": side_cell, "corner": corner, "quantity": quantity,
                         "unit": unit, "value": text})

    merged = []
    for row in keyed.values():
        if row["kisma"] == "" and row["kit"] == "":
            continue
        try:
            kisma = float(row["kisma"]) if row["kisma"] else None
            kit = float(row["kit"]) if row["kit"] else None
        except ValueError:
            raise CompareError(f"results row {row} holds a value that is not a number")
        row["better"] = better(kisma, kit)
        merged.append(row)

    cells = list(PAIRS)

    def rank(name, names):
        return (names.index(name) if name in names else len(names), name)

    merged.sort(key=lambda row: (rank(row["cell"], cells), rank(row["corner"], corner_names),
                                 figure_order(row["figure"])))
    kept.sort(key=lambda row: (rank(row["cell"], cells + [PAIRS[c][0] for c in cells]),
                               rank(row["corner"], corner_names)))
    return merged, kept


# ======================================================================
# report
# ======================================================================

def table_lines(header, rows, right=()):
    lines = ["| " + " | ".join(header) + " |",
             "|" + "|".join("-" * (len(name) + 1) + (":" if index in right else "-")
                            for index, name in enumerate(header)) + "|"]
    lines += ["| " + " | ".join(str(cell) if str(cell) else " " for cell in row) + " |"
              for row in rows]
    return lines


def write_report(path, rows, details, corners, options):
    detail = {(row["cell"], row["corner"], row["quantity"]): row["value"] for row in details}
    run_corners = [name for name in corners if any(row["corner"] == name for row in rows)]
    pairs = [cell for cell in PAIRS if any(row["cell"] == cell for row in rows)]
    sides = [(side_cell, corner) for cell in pairs for side_cell in (cell, PAIRS[cell][0])
             for corner in run_corners if (side_cell, corner, "half_period") in detail]

    def value(side_cell, corner, quantity):
        return detail.get((side_cell, corner, quantity), "")

    def nearest(side_cell):
        found = {value(side_cell, corner, "nearest_input") for corner in run_corners} - {""}
        return " ".join(sorted(found)) or "not run"

    def figure_value(side_cell, corner, figure):
        side = "kisma" if side_cell in PAIRS else "kit"
        for row in rows:
            if row["corner"] == corner and row["figure"] == figure and \
                    side_cell == (row["cell"] if side == "kisma" else row["kit_cell"]):
                return row[side]
        return ""

    def ratio(simulated, estimate):
        try:
            return f"{float(simulated) / float(estimate):.2f}"
        except (ValueError, ZeroDivisionError):
            return ""

    def note(row):
        marks = []
        if row["figure"].startswith("leakage_"):
            state = row["figure"][len("leakage_"):]
            for side, side_cell in (("KISMA", row["cell"]), ("kit", row["kit_cell"])):
                if state in value(side_cell, row["corner"], "leakage_unresolved").split():
                    marks.append(side)
        elif row["figure"] == "energy":
            for side, side_cell in (("KISMA", row["cell"]), ("kit", row["kit_cell"])):
                share = value(side_cell, row["corner"], "energy_leakage")
                total = figure_value(side_cell, row["corner"], "energy")
                if "mean" in value(side_cell, row["corner"], "leakage_unresolved").split() \
                        and share and total and float(share) > RESOLVED * float(total):
                    marks.append(side)
        if not marks:
            return ""
        return ("both" if len(marks) == 2 else marks[0]) + " set by gmin"

    lines = [
        "<!-- " + "=" * 66 + " -->",
        f"<!-- {path.name:<25} generated by compare/kit_compare.py{' ' * 5} -->",
        "<!-- " + "=" * 66 + " -->",
        "",
        "# KISMA Cells Against the Kit at 0.40 V",
        "",
        "## 1. Conditions",
        "",
        "Each KISMA cell is compared with the sky130_fd_sc_hd cell of the same function and "
        "drive. Both sides are simulated on the netlists written by `signoff extract "
        "signoff/kisma.toml`, which carry Magic's wiring capacitance and the drawn junction "
        "areas, on the combined sky130A models with the simulator options of `[spice] options` "
        f"in `signoff/kisma.toml` ({options}).",
        "",
        "The cell under test is driven on its switched input by a copy of itself, which an "
        "ideal pulse drives, and loads the same input of four copies of itself (FO4). The "
        "switched input is the one nearest the output, found from the extracted netlist by "
        "`snm/nearest.py`. The other inputs of every copy are held at their non-controlling "
        "level. The cell under test has a supply of its own, from which its energy and leakage "
        "are read. The pairs are listed below.",
        "",
    ]
    lines += table_lines(
        ["Cell", "Kit cell", "Switched input (KISMA)", "Switched input (kit)", "Side inputs at"],
        [(cell, PAIRS[cell][0], nearest(cell), nearest(PAIRS[cell][0]),
          {"inv": "none", "schmitt": "none", "nand": "VDD", "nor": "0"}[PAIRS[cell][1]]) for cell in pairs])
    lines += ["", "The corners are taken from `signoff/kisma.limits.toml`.", ""]
    lines += table_lines(["Corner", "Process", "Temperature (C)", "VDD (V)"],
                         [(name, corners[name]["process"], corners[name]["temp"],
                           f"{corners[name]['vdd']:.2f}") for name in run_corners],
                         right=(2, 3))
    lines += ["", "The figures are defined below. Lower is better for every figure.", ""]
    lines += table_lines(["Figure", "Unit", "Definition"], [
        ("delay", "ns", "slower of the rise and fall delays"),
        ("delay_rise, delay_fall", "ns", "input 50 % to output 50 % of the cell under test, "
         "second input cycle"),
        ("energy", "fJ", "charge drawn from the supply of the cell under test over the second "
         "full input cycle, times VDD"),
        ("leakage_mean", "pA", "mean leakage over every input state"),
        ("leakage_STATE", "pA", "static supply current of the cell under test in STATE "
         "(A0B1C1 is A low, B and C high)"),
        ("area", "um2", "SIZE of the MACRO, from `cells/CELL/CELL.lef` or the PDK's "
         "`sky130_fd_sc_hd.lef`"),
    ])
    lines += [
        "",
        "The energy holds the charging of the output node and of the four loads, the crowbar "
        "current and the leakage of the cell under test over the whole period. The leakage "
        "share is estimated from the mean of the two FO4 input states times the period "
        f"(section {len(run_corners) + 2}).",
        "",
        f"The first half period of a run is {FIRST_ESTIMATES} step-response estimates "
        "(4 Cin + Cout) x VDD/2 / I, where Cin and Cout are the small-signal capacitances of "
        "the switched input and of the output of a spare copy, and I is the weaker of its "
        "pull-down and pull-up currents. The half period grows fourfold until the output "
        f"settles within {SETTLE:.0%} of VDD of each rail at the end of each half period. It is "
        f"then set to {DELAYS_PER_HALF} times the slower delay, rounded up to 1, 2 or 5 in its "
        f"decade, and the run is repeated. A side that needs more than {SEARCH_RUNS} transients "
        "fails.",
    ]

    section = 2
    for corner in run_corners:
        lines += ["", f"## {section}. Results at {corner}", "",
                  f"The figures at {corner} are given below. A blank value has not been run, "
                  "and a leakage figure that changes by more than "
                  f"{RESOLVED:.0%} when gmin and abstol are divided by {FINE_GMIN} is marked as "
                  "set by gmin.", ""]
        body = [(row["cell"], row["kit_cell"], row["figure"], row["unit"], row["kisma"],
                 row["kit"], row["better"], note(row))
                for row in rows if row["corner"] == corner]
        lines += table_lines(["Cell", "Kit cell", "Figure", "Unit", "KISMA", "Kit", "Better",
                              "Note"], body, right=(4, 5))
        section += 1

    lines += ["", f"## {section}. Runs", "",
              "The half period, the 10 % to 90 % transition times at the input and output of "
              "the cell under test, and the leakage share of the energy are given below for "
              "each run. The mean leakage at a hundredth of gmin and abstol shows where the "
              "simulator floor sets the leakage.", ""]
    lines += table_lines(
        ["Cell", "Corner", "Half period (us)", "Transients", "Input rise (ns)",
         "Input fall (ns)", "Output rise (ns)", "Output fall (ns)", "Leakage share (fJ)",
         "Mean leakage (pA)", "At gmin/100 (pA)", "Wall (s)"],
        [(side_cell, corner) + tuple(value(side_cell, corner, quantity) for quantity in
                                     ("half_period", "transients", "slew_in_rise", "slew_in_fall",
                                      "slew_out_rise", "slew_out_fall", "energy_leakage"))
         + (figure_value(side_cell, corner, "leakage_mean"),
            value(side_cell, corner, "leakage_fine_mean"), value(side_cell, corner, "wall"))
         for side_cell, corner in sides], right=tuple(range(2, 12)))
    section += 1

    lines += ["", f"## {section}. Hand Checks", "",
              "Each kind of figure is compared with an estimate built from the probes of the "
              "same deck, for every cell at every corner. A ratio of simulated to estimated "
              f"value outside 1/{CHECK_RATIO} to {CHECK_RATIO} fails the run, which is tight "
              "enough to catch an error of a factor of 2 or a swapped edge.", "",
              f"### {section}.1 Delay", "",
              "The step response is C x VDD/2 / I. C is the charge that the four loads take "
              "over the output edge, divided by VDD, plus Cout. I is the mean current of a "
              "spare copy with its output held at its starting rail and at VDD/2 and its "
              "inputs in the final FO4 state, read in its own ground pin (fall) or supply pin "
              "(rise). The input is taken as a linear ramp with the simulated 10 % to 90 % "
              "time t_in, which reaches the rail t_full = 0.625 t_in after its 50 % crossing. "
              "The device's current grows by e for every S of gate voltage, where S is found "
              "from the same copy with its gate at VDD/2, so the ramp takes tau = S / (0.8 VDD "
              "/ t_in) to add S. The delay estimate is t_full - tau + step when the step "
              "response is longer than tau, and t_full + tau ln(step / tau) when the input is "
              "the slower. A Schmitt cell has no delay estimate: it switches at its trip point "
              "rather than at VDD/2, and with its gate at VDD/2 both of its networks conduct. "
              "Its currents are read at the held output, because its feedback devices "
              "conduct into the rails.", ""]

    def delay_row(side_cell, corner):
        fall = figure_value(side_cell, corner, "delay_fall")
        rise = figure_value(side_cell, corner, "delay_rise")
        fall_estimate = value(side_cell, corner, "check_fall_estimate")
        rise_estimate = value(side_cell, corner, "check_rise_estimate")
        return (side_cell, corner, value(side_cell, corner, "c_load_fall"),
                value(side_cell, corner, "c_self"), value(side_cell, corner, "i_down"),
                value(side_cell, corner, "i_up"), value(side_cell, corner, "slope_down"),
                value(side_cell, corner, "slope_up"), fall_estimate, fall,
                ratio(fall, fall_estimate), rise_estimate, rise, ratio(rise, rise_estimate))

    lines += table_lines(["Cell", "Corner", "C load (fF)", "Cout (fF)", "I down (nA)",
                          "I up (nA)", "S down (mV)", "S up (mV)", "Fall est. (ns)",
                          "Fall sim. (ns)", "Ratio", "Rise est. (ns)", "Rise sim. (ns)", "Ratio"],
                         [delay_row(*side) for side in sides], right=tuple(range(2, 14)))

    lines += ["", f"### {section}.2 Energy", "",
              "The dynamic energy is the charge that the four loads take over the output rise "
              "plus Cout x VDD, times VDD. The estimate adds the leakage share of section "
              f"{section - 1}. The simulated energy also holds the crowbar current, so it lies "
              "a little above the estimate.", ""]
    lines += table_lines(
        ["Cell", "Corner", "C load (fF)", "Cout (fF)", "Dynamic (fJ)", "Leakage (fJ)",
         "Estimate (fJ)", "Simulated (fJ)", "Ratio"],
        [(side_cell, corner, value(side_cell, corner, "c_load_rise"),
          value(side_cell, corner, "c_self"), value(side_cell, corner, "check_energy_dynamic"),
          value(side_cell, corner, "energy_leakage"),
          value(side_cell, corner, "check_energy_estimate"),
          figure_value(side_cell, corner, "energy"),
          ratio(figure_value(side_cell, corner, "energy"),
                value(side_cell, corner, "check_energy_estimate")))
         for side_cell, corner in sides], right=tuple(range(2, 9)))

    lines += ["", f"### {section}.3 Leakage", "",
              "One state of each cell is simulated a second time. The state has every input at "
              "the level that turns the series network on (high for INV and NAND, low for NOR), "
              "so each device of the parallel network is off with the full supply across it. "
              "Those devices are copied from the extracted netlist and biased alone, with the "
              "gate, drain, source and body at the levels that they have in the cell. In a "
              "Schmitt cell the feedback devices hold the middle of each stack at a rail, so "
              "the rail-side device of the off stack and the off feedback device carry the "
              "leakage.", ""]
    lines += table_lines(
        ["Cell", "Corner", "State", "Devices alone (pA)", "Cell (pA)", "Ratio"],
        [(side_cell, corner, value(side_cell, corner, "check_leakage_state"),
          value(side_cell, corner, "check_leakage_solo"),
          figure_value(side_cell, corner,
                       f"leakage_{value(side_cell, corner, 'check_leakage_state')}"),
          ratio(figure_value(side_cell, corner,
                             f"leakage_{value(side_cell, corner, 'check_leakage_state')}"),
                value(side_cell, corner, "check_leakage_solo")))
         for side_cell, corner in sides], right=(3, 4, 5))
    section += 1

    commands = {}
    for side_cell, corner in sides:
        run = (value(side_cell, corner, "command"),
               value(side_cell, corner, "commit") or "not recorded")
        commands.setdefault(run, []).append(f"{side_cell} at {corner}")
    lines += ["", f"## {section}. Reproduction", "",
              "The figures come from the commands below, run from the project root on the "
              "extracted netlists of the commit listed with each command. A commit ending in "
              "-dirty was a tree with uncommitted changes, and runs made before the tool "
              "recorded the commit show it as not recorded. The kit cells' "
              "netlists are written by `signoff extract signoff/kisma.toml KIT_CELL`, or by the "
              "tool itself when it is given `--extract-kit`. Each run keeps its deck, command "
              "transcript and ngspice log in a folder of its own under the work folder.", ""]
    lines += table_lines(["Command", "Commit", "Runs"],
                         [(f"`{command}`", commit, ", ".join(runs))
                          for (command, commit), runs in commands.items()])
    path.write_text("\n".join(lines) + "\n")


# ======================================================================
# main
# ======================================================================

def git_commit(root=ROOT):
    """Commit of the work tree at root, as the sizing study reads it."""
    try:
        return spice.git_commit(root)
    except spice.StudyError as error:
        raise CompareError(str(error)) from None


def extract_kit(cells):
    command = ["signoff", "extract", "signoff/kisma.toml"] + cells
    print("running " + " ".join(command), flush=True)
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise CompareError(f"cannot run signoff: {error}")
    if run.returncode != 0:
        raise CompareError(f"{' '.join(command)} failed:\n{run.stdout}{run.stderr}")


def plan(cells, side):
    sides = []
    for cell in cells:
        kit_cell, function = kit_pair(cell)
        if side in ("both", "kisma"):
            sides.append((cell, cell, "kisma", function))
        if side in ("both", "kit"):
            # the kit has no Schmitt cell, and its inverter gets every check
            sides.append((cell, kit_cell, "kit", "inv" if function == "schmitt" else function))
    return sides


def check_inputs(sides):
    areas = {}
    for _, side_cell, side, _ in sides:
        hint = " or pass --extract-kit" if side == "kit" else ""
        read_netlist(EXTRACTED / f"{side_cell}.spice", side_cell, hint)
        width, height = lef_size(cell_lef(side_cell, side == "kisma"), side_cell)
        areas[side_cell] = width * height
    return areas


def main(argv=None):
    parser = argparse.ArgumentParser(description="KISMA cells against their kit cells")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corner", action="append", dest="corners",
                        help=f"repeatable; default {' and '.join(DEFAULT_CORNERS)}")
    parser.add_argument("--side", choices=("both", "kisma", "kit"), default="both")
    parser.add_argument("--extract-kit", action="store_true",
                        help="run signoff extract for the kit cells first")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--work", default="/tmp/kit_compare")
    parser.add_argument("--out", default=str(HERE))
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    command = "compare/kit_compare.py " + " ".join(shlex.quote(word) for word in words)

    try:
        if not 1 <= args.jobs <= MAX_JOBS:
            raise CompareError(f"--jobs must be 1 to {MAX_JOBS}")
        commit = git_commit()
        options, corners = load_config(args.config)
        chosen = [corner_of(corners, name) for name in args.corners or DEFAULT_CORNERS]
        sides = plan(args.cells, args.side)
        if args.extract_kit:
            extract_kit(sorted({side_cell for _, side_cell, side, _ in sides if side == "kit"}))
        areas = check_inputs(sides)

        # one ngspice session per cell side and corner
        start = time.time()
        done, failures = [], []
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            jobs = {}
            for corner in chosen:
                for cell, side_cell, side, function in sides:
                    hint = " or pass --extract-kit" if side == "kit" else ""
                    job = pool.submit(characterise, side_cell, function, corner, options,
                                      args.work, hint)
                    jobs[job] = (cell, side_cell, side, corner["name"])
            for job in concurrent.futures.as_completed(jobs):
                cell, side_cell, side, corner = jobs[job]
                try:
                    figures, details = job.result()
                except CompareError as error:
                    failures.append(f"{side_cell} at {corner}: {error}")
                    continue
                figures["area"] = areas[side_cell]
                details += [("command", "", command), ("commit", "", commit)]
                found = {quantity: value for quantity, _, value in details}
                print(f"{side_cell:26s} {corner:14s} {found['wall']:6.1f} s  "
                      f"{found['transients']} transients, half period "
                      f"{found['half_period']:g} us", flush=True)
                done.append((cell, side_cell, side, corner, figures, details))
        print(f"total wall {time.time() - start:.1f} s")
        if failures:
            raise CompareError("\n".join(failures))

        # hand checks
        outside = []
        for _, side_cell, _, corner, figures, details in done:
            for name, (simulated, estimate) in check_pairs(figures, details).items():
                if not within(simulated, estimate):
                    outside.append(f"{side_cell} at {corner}: {name} simulated {simulated:.4g}, "
                                   f"estimate {estimate:.4g}")

        out = pathlib.Path(args.out)
        results, detail_file = out / "results.csv", out / "details.csv"
        rows, detail_rows = merge(read_table(results, CSV_FIELDS),
                                  read_table(detail_file, DETAIL_FIELDS), done, list(corners))
        write_table(results, CSV_FIELDS, rows, "KISMA cells against the kit")
        write_table(detail_file, DETAIL_FIELDS, detail_rows, "kit comparison probes and checks")
        write_report(out / "kit_compare.md", rows, detail_rows, corners, options)
        if outside:
            raise CompareError(f"hand checks outside 1/{CHECK_RATIO} to {CHECK_RATIO}:\n"
                               + "\n".join(outside))
    except CompareError as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
