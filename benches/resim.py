#!/usr/bin/env python3
# ======================================================================
# resim.py                  Liberty figures at a converged time step
# ======================================================================
"""Re-simulates Liberty figures of one cell at one point, on its extracted
netlist, halving the maximum time step until no figure moves by MOVE or
more, and compares each figure with the Liberty within LIMIT.

    resim.py arc LIB CELL PIN OUTPUT --slew I --load J [--side PIN=LEVEL ...]
    resim.py caps LIB CELL

arc gives the delay and transition of both output edges at entry (I, J)
of the tables, with the other inputs held at the given levels. caps gives
the rise and fall capacitance of a flop's data and clear pins, as
datasheet section 6.2 defines them, each in the state in which the
characteriser's calibration measures it. The decks share no code with
char/; the Liberty reader of benches/flop_constraint.py and the ngspice
runner of study/sizing/spice.py are taken.
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import flop_constraint as liberty  # noqa: E402
import spice  # noqa: E402

# the mission's re-simulation rule: within 5 % or 2 ps
LIMIT = 0.05
ABSOLUTE_NS = 0.002
# converged: halving the maximum step moves no figure by this share or more
MOVE = 0.005
# the most halvings before a point is undecided
HALVINGS = 6
# the first maximum step is the shortest edge at the point over this count
START_STEPS = 10
# settled: within this share of VDD of the rail
SETTLED = 0.01
# each edge gets this many times its Liberty delay plus transition to settle
SETTLE_SPAN = 20
END_MARKER = "RESIM END"
OUTPUT_THRESHOLDS = ("output_threshold_pct_rise", "output_threshold_pct_fall")


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- judging
def converge(simulate, start, move=MOVE, halvings=HALVINGS):
    """Figures of simulate(step) at the first step whose halving moves none by move or more.

    simulate takes the maximum step in ns and returns {name: value}. The
    figures of the shorter step are returned with the list of
    (step, figures) of every run.
    """
    if start <= 0:
        raise CheckError(f"a first step of {start:g} ns is not positive")
    step = start
    before = simulate(step)
    history = [(step, before)]
    worst = None
    for _ in range(halvings):
        step /= 2
        after = simulate(step)
        history.append((step, after))
        if set(after) != set(before):
            raise CheckError(f"the run at {step:g} ns gives {sorted(after)}, "
                             f"the one before {sorted(before)}")
        moves = {}
        for name, value in after.items():
            if value == 0:
                raise CheckError(f"{name} is 0 at a step of {step:g} ns")
            moves[name] = abs(value - before[name]) / abs(value)
        worst = max(moves, key=moves.get)
        if moves[worst] < move:
            return after, history
        before = after
    raise CheckError(f"undecided: after {halvings} halvings to {step:g} ns, {worst} "
                     f"still moves by {moves[worst]:.2%}, not under {move:.1%}")


def judge(found, figure, absolute=0.0, limit=LIMIT):
    """(passes, error) of a Liberty figure against its re-simulated value."""
    if found == 0:
        raise CheckError("a re-simulated figure of 0 gives no share")
    error = (figure - found) / abs(found)
    return abs(error) <= limit or abs(figure - found) <= absolute, error


def values(text, names):
    """The named values that ngspice printed; a failure or a cut run fails."""
    if END_MARKER not in text.splitlines():
        raise CheckError("the ngspice output has no end marker; the run was cut short")
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([a-z_][a-z_0-9]*)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match and match.group(1).lower() in names:
            name, word = match.group(1).lower(), match.group(2)
            if not re.fullmatch(liberty.NUMBER, word):
                raise CheckError(f"ngspice printed '{word}' for {name}, not a number")
            if name in found:
                raise CheckError(f"ngspice printed {name} twice")
            found[name] = float(word)
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"ngspice printed no {', '.join(missing)}")
    return found


def settled(level, rail, vdd, what):
    if abs(level - rail) > SETTLED * vdd:
        raise CheckError(f"{what} is {level:.4g} V, not within {SETTLED:.0%} of the "
                         f"{rail:g} V rail")


# ---------------------------------------------------------------- Liberty
class Library:
    """The parts of one Liberty file that the re-simulation needs."""

    def __init__(self, path, config=spice.CONFIG):
        self.path = pathlib.Path(path)
        try:
            root = liberty.read_liberty(self.path)
            self.group = liberty.only(root.children("library"), f"library group in {path}")
            attributes = self.group.attributes
            if attributes.get("time_unit") != "1ns":
                raise CheckError(f"{path}: time_unit is not 1ns")
            if [word.lower() for word in attributes.get("capacitive_load_unit", [])] \
                    != ["1", "ff"]:
                raise CheckError(f"{path}: capacitive_load_unit is not (1, ff)")
            self.thresholds = {key: liberty.number(attributes.get(key, ""), f"{path} {key}")
                               for key in liberty.THRESHOLDS + OUTPUT_THRESHOLDS}
            self.name = attributes.get("default_operating_conditions", "")
            if not self.name:
                raise CheckError(f"{path} names no default_operating_conditions")
            self.process, self.temperature, self.vdd = liberty.corner(config, self.name)
            for key, setting in (("nom_voltage", self.vdd),
                                 ("nom_temperature", self.temperature)):
                value = liberty.number(attributes.get(key, ""), f"{path} {key}")
                if abs(value - setting) > 1e-6:
                    raise CheckError(f"{path} gives {key} {value:g}; corner {self.name} "
                                     f"gives {setting:g}")
            self.templates = {group.name: group.attributes for group in self.group.groups
                              if group.kind == "lu_table_template"}
        except liberty.CheckError as error:
            raise CheckError(str(error)) from None

    def cell(self, name):
        try:
            return liberty.only(self.group.children("cell", name), f"cell {name} in {self.path}")
        except liberty.CheckError as error:
            raise CheckError(str(error)) from None

    def table(self, cell, output, related, kind, timing_type):
        what = f"{cell.name} pin {output} from {related}"
        try:
            pin = liberty.only(cell.children("pin", output), f"pin {output} in {cell.name}")
            arc = liberty.timing(pin, related, timing_type, what)
            return arc, liberty.table(arc, kind, self.templates, what)
        except liberty.CheckError as error:
            raise CheckError(str(error)) from None

    def capacitance(self, cell, pin, edge):
        try:
            group = liberty.only(cell.children("pin", pin), f"pin {pin} in {cell.name}")
            return liberty.number(group.attributes.get(f"{edge}_capacitance", ""),
                                  f"{edge}_capacitance of {cell.name} pin {pin}")
        except liberty.CheckError as error:
            raise CheckError(str(error)) from None

    def ramp(self, slew, rising):
        """Rail-to-rail time of an input edge of the given slew."""
        side = "rise" if rising else "fall"
        swing = (self.thresholds[f"slew_upper_threshold_pct_{side}"]
                 - self.thresholds[f"slew_lower_threshold_pct_{side}"]) / 100
        if swing <= 0:
            raise CheckError(f"{self.path}: the {side} slew thresholds are out of order")
        return slew * self.thresholds["slew_derate_from_library"] / swing

    def level(self, kind, side):
        return self.thresholds[f"{kind}_pct_{side}"] / 100 * self.vdd


# ---------------------------------------------------------------- decks
def ports(netlist, cell):
    """Port names of the cell's .subckt line."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise CheckError(f"{netlist} is missing; make extract writes it")
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CheckError(f"{netlist} has no .subckt {cell}")
    return match.group(1).split()


def instance(cell, names):
    nodes = []
    for port in names:
        if port in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif port in ("VGND", "VNB"):
            nodes.append("0")
        else:
            nodes.append(port.lower())
    return f"xdut {' '.join(nodes)} {cell}"


def pwl(first, edges, vdd):
    """pwl() of a level starting at first, with (start ns, length ns, new level) edges."""
    level = first
    for start, _, new in sorted(edges):
        if new == level:
            raise CheckError(f"the edge at {start:g} ns leaves the level as it is")
        level = new
    try:
        return f"pwl({liberty.pwl(first, edges, vdd)})"
    except liberty.CheckError as error:
        raise CheckError(str(error)) from None


def head(title, library, netlist):
    lines = spice.deck_head(title, (library.name, library.process, library.temperature,
                                    library.vdd), spice.spice_options())
    return lines + [f".include {pathlib.Path(netlist).resolve()}", f"vpwr vpwr 0 {library.vdd:g}"]


def run(work, text, names):
    try:
        _, log = spice.run_ngspice(work, text, raw_name=None)
    except spice.StudyError as error:
        raise CheckError(str(error)) from None
    return values(log, names)


# ---------------------------------------------------------------- arc
class Arc:
    """Both output edges of one input at one table entry."""

    def __init__(self, library, cell, pin, output, i, j, sides, netlist):
        self.library = library
        self.cell = cell
        self.pin = pin
        self.output = output
        self.sides = sides
        self.netlist = netlist
        group = library.cell(cell)
        self.liberty = {}
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            arc, found = library.table(group, output, pin, kind, "combinational")
            if not (0 <= i < len(found.index_1) and 0 <= j < len(found.index_2)):
                raise CheckError(f"entry ({i}, {j}) is outside the {kind} table of "
                                 f"{cell} {pin} to {output}")
            self.liberty[kind] = found.values[i][j]
            self.slew, self.load = found.index_1[i], found.index_2[j]
        sense = arc.attributes.get("timing_sense")
        if sense not in ("positive_unate", "negative_unate"):
            raise CheckError(f"{cell} {pin} to {output} has timing_sense '{sense}'; "
                             "the re-simulation takes a unate arc")
        # output edge after the input rises, then after it falls
        self.edges = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
        names = ports(netlist, cell)
        for name in [pin, output] + list(sides):
            if name not in names:
                raise CheckError(f"{cell} has no port {name}")
        others = [name for name in names if name not in ("VPWR", "VPB", "VGND", "VNB", pin,
                                                          output)]
        missing = [name for name in others if name not in sides]
        if missing:
            raise CheckError(f"no level is given for {', '.join(missing)}")
        self.ports = names
        self.rise_ramp = library.ramp(self.slew, True)
        self.fall_ramp = library.ramp(self.slew, False)
        spans = [SETTLE_SPAN * (self.liberty[f"cell_{edge}"] + self.liberty[f"{edge}_transition"])
                 for edge in self.edges]
        self.t0 = self.rise_ramp
        self.t1 = self.t0 + self.rise_ramp + spans[0]
        self.stop = self.t1 + self.fall_ramp + spans[1]

    def start(self):
        shortest = min(self.rise_ramp, self.fall_ramp, self.liberty["rise_transition"],
                       self.liberty["fall_transition"])
        return shortest / START_STEPS

    def deck(self, step):
        lib = self.library
        vdd = lib.vdd
        out = self.output.lower()
        lines = head(f"{self.cell} {self.pin} to {self.output} re-simulated at {step:g} ns",
                     lib, self.netlist)
        lines.append(f"v{self.pin.lower()} {self.pin.lower()} 0 "
                     + pwl(0, [(self.t0, self.rise_ramp, 1), (self.t1, self.fall_ramp, 0)], vdd))
        for name, level in self.sides.items():
            lines.append(f"v{name.lower()} {name.lower()} 0 {level * vdd:g}")
        lines += [instance(self.cell, self.ports), f"cl {out} 0 {self.load:g}f", "",
                  ".control",
                  f"tran {step * 1e-9:.6g} {self.stop * 1e-9:.12g} 0 {step * 1e-9:.6g}"]
        pin = self.pin.lower()
        for k, (in_side, out_side, start) in enumerate(
                (("rise", self.edges[0], self.t0), ("fall", self.edges[1], self.t1)), 1):
            td = f"{start * 1e-9:.12g}"
            low = lib.level("slew_lower_threshold", out_side)
            high = lib.level("slew_upper_threshold", out_side)
            first, last = (low, high) if out_side == "rise" else (high, low)
            lines += [f"meas tran d{k} trig v({pin}) val={lib.level('input_threshold', in_side):g}"
                      f" td={td} {in_side}=1 targ v({out}) "
                      f"val={lib.level('output_threshold', out_side):g} td={td} {out_side}=1",
                      f"meas tran s{k} trig v({out}) val={first:g} td={td} {out_side}=1 "
                      f"targ v({out}) val={last:g} td={td} {out_side}=1",
                      f"meas tran v{k} find v({out}) at={td}"]
        lines += [f"meas tran v3 find v({out}) at={self.stop * 1e-9:.12g}",
                  f"echo {END_MARKER}", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, work):
        def at(step):
            found = run(pathlib.Path(work) / f"step_{step:.6g}",
                        self.deck(step), ["d1", "s1", "d2", "s2", "v1", "v2", "v3"])
            vdd = self.library.vdd
            first, second = self.edges
            settled(found["v1"], 0.0 if first == "rise" else vdd, vdd,
                    f"{self.output} before the rising {self.pin}")
            settled(found["v2"], vdd if first == "rise" else 0.0, vdd,
                    f"{self.output} before the falling {self.pin}")
            settled(found["v3"], 0.0 if first == "rise" else vdd, vdd, f"{self.output} at the end")
            return {f"cell_{first}": found["d1"] * 1e9, f"{first}_transition": found["s1"] * 1e9,
                    f"cell_{second}": found["d2"] * 1e9,
                    f"{second}_transition": found["s2"] * 1e9}
        return at


# ---------------------------------------------------------------- flop pin capacitance
class Caps:
    """Rise and fall capacitance of a flop's data and clear pins.

    The flop runs through steps of one span each, as the characteriser's
    calibration does: the clear is released with the clock and data low,
    data rises, the clock takes the 1 and falls, data falls, the clock
    takes a 1 again and stays high, and the clear is asserted. Each pin's
    charge is counted from the start of its edge to the end of its step,
    less its current at that end times that time.
    """

    def __init__(self, library, cell, netlist):
        self.library = library
        self.cell = cell
        self.netlist = netlist
        group = library.cell(cell)
        try:
            ff = liberty.only(group.children("ff"), f"ff group of {cell}")
        except liberty.CheckError as error:
            raise CheckError(str(error)) from None
        terms = {}
        for key in ("clocked_on", "next_state", "clear"):
            text = ff.attributes.get(key, "")
            match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", text)
            if not match:
                raise CheckError(f"the ff group of {cell} gives {key} '{text}', not one pin")
            terms[key] = match.groups()
        if terms["clocked_on"][0] or terms["next_state"][0]:
            raise CheckError(f"{cell} has an inverted clock or data pin")
        self.clock = terms["clocked_on"][1]
        self.data = terms["next_state"][1]
        self.clear = terms["clear"][1]
        # the level of the clear pin that clears
        self.active = 0 if terms["clear"][0] == "!" else 1
        outputs = [pin for pin in group.children("pin")
                   if pin.attributes.get("direction") == "output"]
        if len(outputs) != 1:
            raise CheckError(f"{cell} has {len(outputs)} output pins, not one")
        self.output = outputs[0].name
        arc, rise = library.table(group, self.output, self.clock, "cell_rise", "rising_edge")
        _, fall = library.table(group, self.output, self.clock, "cell_fall", "rising_edge")
        i, j = len(rise.index_1) // 2, len(rise.index_2) // 2
        self.slew, self.load = rise.index_1[i], rise.index_2[j]
        delay = max(rise.values[i][j], fall.values[i][j])
        self.ramp = max(library.ramp(self.slew, True), library.ramp(self.slew, False))
        self.span = self.ramp + SETTLE_SPAN * delay
        self.liberty = {f"{pin}_{edge}": library.capacitance(group, pin, edge)
                        for pin in (self.data, self.clear) for edge in ("rise", "fall")}
        self.ports = ports(netlist, cell)
        for pin in (self.clock, self.data, self.clear, self.output):
            if pin not in self.ports:
                raise CheckError(f"{cell} has no port {pin}")
        release = 1 - self.active
        # (step, pin, new level); the measured steps are named by pin and edge
        self.steps = [(1, self.clear, release), (2, self.data, 1), (3, self.clock, 1),
                      (4, self.clock, 0), (5, self.data, 0), (6, self.data, 1),
                      (7, self.clock, 1), (8, self.clear, self.active)]
        self.measured = {f"{self.clear}_{'rise' if release else 'fall'}": 1,
                         f"{self.data}_rise": 2, f"{self.data}_fall": 5,
                         f"{self.clear}_{'fall' if release else 'rise'}": 8}
        # the output after steps 3, 5 and 8
        self.expect = {3: 1, 5: 1, 8: 0}
        self.stop = 9 * self.span

    def start(self):
        return self.ramp / START_STEPS

    def deck(self, step):
        lib = self.library
        vdd = lib.vdd
        first = {self.clock: 0, self.data: 0, self.clear: self.active}
        edges = {pin: [] for pin in first}
        for index, pin, level in self.steps:
            edges[pin].append((index * self.span, self.ramp, level))
        lines = head(f"{self.cell} pin capacitance re-simulated at {step:g} ns", lib,
                     self.netlist)
        for pin in first:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(first[pin], edges[pin], vdd)}")
        out = self.output.lower()
        lines += [instance(self.cell, self.ports), f"cl {out} 0 {self.load:g}f", "",
                  ".control",
                  f"tran {step * 1e-9:.6g} {self.stop * 1e-9:.12g} 0 {step * 1e-9:.6g}"]
        for name, index in self.measured.items():
            pin = name.rsplit("_", 1)[0].lower()
            start = index * self.span
            for tag, end in (("q", start + self.span), ("h", start + self.span / 2)):
                lines += [f"meas tran {tag}_{name.lower()} integ i(v{pin}) "
                          f"from={start * 1e-9:.12g} to={end * 1e-9:.12g}",
                          f"meas tran i{tag}_{name.lower()} find i(v{pin}) at={end * 1e-9:.12g}"]
        for index in self.expect:
            lines.append(f"meas tran out{index} find v({out}) at={(index + 1) * self.span * 1e-9:.12g}")
        lines += [f"echo {END_MARKER}", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def capacitance(self, found, tag, name):
        """Charge less the standing current over VDD, in fF, positive for both edges."""
        key = name.lower()
        length = self.span if tag == "q" else self.span / 2
        charge = found[f"{tag}_{key}"] - found[f"i{tag}_{key}"] * length * 1e-9
        sign = -1 if name.endswith("_rise") else 1
        return sign * charge / self.library.vdd * 1e15

    def simulate(self, work):
        names = [f"{tag}_{name.lower()}" for name in self.measured for tag in
                 ("q", "iq", "h", "ih")] + [f"out{index}" for index in self.expect]

        def at(step):
            found = run(pathlib.Path(work) / f"step_{step:.6g}", self.deck(step), names)
            vdd = self.library.vdd
            for index, level in self.expect.items():
                settled(found[f"out{index}"], level * vdd, vdd,
                        f"{self.output} at the end of step {index}")
            figures = {}
            for name in self.measured:
                whole = self.capacitance(found, "q", name)
                half = self.capacitance(found, "h", name)
                if whole <= 0:
                    raise CheckError(f"the {name} charge gives {whole:.4g} fF")
                if abs(whole - half) >= MOVE * abs(whole):
                    raise CheckError(f"the {name} charge has not settled: {half:.4g} fF at "
                                     f"half its step, {whole:.4g} fF at its end")
                figures[name] = whole
            return figures
        return at


# ---------------------------------------------------------------- command
def report(kind, point, found, history, absolute):
    """Lines of the report and the count of figures outside the limit."""
    lines = [f"{kind}, steps {', '.join(f'{step:.4g}' for step, _ in history)} ns"]
    failing = 0
    for name, figure in point.liberty.items():
        ok, error = judge(found[name], figure, absolute)
        failing += not ok
        lines.append(f"  {name:24s} Liberty {figure:12.6g}  re-simulated {found[name]:12.6g}  "
                     f"{error:+7.2%}  {'ok' if ok else 'FAILS'}")
    return lines, failing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Re-simulate Liberty figures at one point "
                                     "with a converged time step.")
    parser.add_argument("kind", choices=("arc", "caps"))
    parser.add_argument("lib")
    parser.add_argument("cell")
    parser.add_argument("pins", nargs="*", help="arc: input and output")
    parser.add_argument("--slew", type=int, default=0)
    parser.add_argument("--load", type=int, default=0)
    parser.add_argument("--side", action="append", default=[], metavar="PIN=LEVEL")
    parser.add_argument("--netlist")
    parser.add_argument("--work")
    args = parser.parse_args(argv)
    netlist = args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice"
    try:
        library = Library(args.lib)
        work = pathlib.Path(args.work or ROOT / "build" / "resim"
                            / f"{library.name}_{args.cell}_{args.kind}")
        if args.kind == "arc":
            if len(args.pins) != 2:
                raise CheckError("arc takes an input and an output pin")
            sides = {}
            for text in args.side:
                match = re.fullmatch(r"(\w+)=([01])", text)
                if not match:
                    raise CheckError(f"--side {text} is not PIN=0 or PIN=1")
                sides[match.group(1)] = int(match.group(2))
            point = Arc(library, args.cell, *args.pins, args.slew, args.load, sides, netlist)
            title = (f"{args.cell} {args.pins[0]} to {args.pins[1]} at {library.name}, "
                     f"slew {point.slew:g} ns, load {point.load:g} fF")
            absolute = ABSOLUTE_NS
        else:
            if args.pins:
                raise CheckError("caps takes no pins")
            point = Caps(library, args.cell, netlist)
            title = (f"{args.cell} pin capacitance at {library.name}, slew {point.slew:g} ns, "
                     f"load {point.load:g} fF (fF)")
            absolute = 0.0
        found, history = converge(point.simulate(work), point.start())
        lines, failing = report(title, point, found, history, absolute)
    except CheckError as error:
        print(f"resim: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
