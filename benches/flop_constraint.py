#!/usr/bin/env python3
# ======================================================================
# flop_constraint.py        flop setup and hold by a second transient
# ======================================================================

import argparse
import bisect
import dataclasses
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import mec  # noqa: E402
import spice  # noqa: E402

CELL    = "kisma__dfrlc_1"
RUNS    = ("far", "inside", "outside")
SHARE   = 0.1
SETTLED = 0.01
WINDOW  = 20
FAR     = 10

# At 200 time steps a window the outside run's CLK to Q at setup rise (1, 1)
# of tt comes out 5 % short of its value at 800 and 3200 steps, enough to
# carry its pushout across the limit. 800 agrees with 3200 to 0.5 %.
STEPS = 800

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CRITERION = re.compile(r"ends within (\S+) % of its rail and crosses VDD/2 no more than "
                       r"(\S+) % later than with the event far away")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- Liberty
TOKEN = re.compile(r'(?P<space>\s+)|(?P<comment>/\*.*?\*/)|(?P<string>"[^"]*")'
                   r'|(?P<mark>[(){}:;,])|(?P<word>[^\s(){}:;,"]+)', re.S)


class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.attributes = {}
        self.groups = []
        self.comments = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]


def tokens(text, path):
    text = re.sub(r"\\\r?\n", "\n", text)
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CheckError(f"{path}:{line}: cannot read '{text[position:position + 20].strip()}'")
        kind, value = match.lastgroup, match.group()
        if kind == "word" and value.startswith("/*"):
            raise CheckError(f"{path}:{line}: the comment is never closed")
        if kind != "space":
            found.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, items, path):
        self.items = items
        self.path = path
        self.at = 0

    def take(self, wanted):
        if self.at >= len(self.items):
            raise CheckError(f"{self.path}: the file ends where {wanted} is expected")
        item = self.items[self.at]
        self.at += 1
        if item[0] == "comment":
            return self.take(wanted)
        return item

    def refuse(self, item, wanted):
        raise CheckError(f"{self.path}:{item[2]}: '{item[1]}' where {wanted} is expected")

    def arguments(self):
        values = []
        while True:
            item = self.take("a value or ')'")
            if item[1] == ")" and not values:
                return values
            if item[0] not in ("word", "string"):
                self.refuse(item, "a value")
            values.append(item[1].strip('"'))
            item = self.take("',' or ')'")
            if item[1] == ")":
                return values
            if item[1] != ",":
                self.refuse(item, "',' or ')'")

    def body(self, group, top=False):
        while True:
            if self.at >= len(self.items):
                if top:
                    return
                raise CheckError(f"{self.path}: the file ends inside {group.kind} "
                                 f"({group.name}) of line {group.line}")
            kind, text, line = self.items[self.at]
            self.at += 1
            if kind == "comment":
                group.comments.append(text)
                continue
            if text == "}" and not top:
                return
            if kind != "word":
                self.refuse((kind, text, line), "an attribute or group")
            mark = self.take("':' or '('")
            if mark[1] == ":":
                value = self.take("a value")
                if value[0] not in ("word", "string"):
                    self.refuse(value, "a value")
                end = self.take("';'")
                if end[1] != ";":
                    self.refuse(end, "';'")
                group.attributes[text] = value[1].strip('"')
            elif mark[1] == "(":
                args = self.arguments()
                after = self.take("'{' or ';'")
                if after[1] == "{":
                    child = Group(text, args, line)
                    group.groups.append(child)
                    self.body(child)
                elif after[1] == ";":
                    group.attributes[text] = args
                else:
                    self.refuse(after, "'{' or ';'")
            else:
                self.refuse(mark, "':' or '('")


def read_liberty(path):
    """The file as a tree of groups; comments before the library stay on the root."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} cannot be read: {error}") from None
    root = Group("file", [str(path)], 0)
    Parser(tokens(text, path), path).body(root, top=True)
    return root


def only(found, what):
    if not found:
        raise CheckError(f"no {what}")
    if len(found) > 1:
        raise CheckError(f"{len(found)} of {what}")
    return found[0]


def comment_text(comments):
    words = []
    for comment in comments:
        for line in comment.removeprefix("/*").removesuffix("*/").splitlines():
            words += line.strip().lstrip("*").split()
    return " ".join(words)


def number(text, what):
    if not isinstance(text, str) or not re.fullmatch(NUMBER, text.strip()):
        raise CheckError(f"{what} gives '{text}', not a number")
    value = float(text)
    if not math.isfinite(value):
        raise CheckError(f"{what} is not finite")
    return value


def criterion(comments):
    """End band and pushout, as shares, from the header's sentence."""
    match = CRITERION.search(comment_text(comments))
    if not match:
        raise CheckError("the header comment does not state the band and pushout of the "
                         "constraint criterion")
    band = number(match.group(1), "the criterion's band")
    pushout = number(match.group(2), "the criterion's pushout")
    if not 0 < band < 50 or not 0 < pushout:
        raise CheckError(f"the criterion's band {band:g} % or pushout {pushout:g} % "
                         "is out of range")
    return band / 100, pushout / 100


@dataclasses.dataclass
class Table:
    index_1: list
    index_2: list
    values: list


def row(text, what):
    return [number(word.strip(), what) for word in str(text).split(",")]


def table(group, kind, templates, what):
    """A two-index table; an index missing in the table comes from its template."""
    found = only(group.children(kind), f"{kind} table in {what}")
    template = templates.get(found.name, {})
    indices = []
    for key in ("index_1", "index_2"):
        text = found.attributes.get(key, template.get(key))
        if not text or len(text) != 1:
            raise CheckError(f"the {kind} table of {what} has no {key}")
        index = row(text[0], f"{key} of the {kind} table of {what}")
        if any(b <= a for a, b in zip(index, index[1:])):
            raise CheckError(f"{key} of the {kind} table of {what} does not increase")
        indices.append(index)
    rows = found.attributes.get("values")
    if not isinstance(rows, list) or len(rows) != len(indices[0]):
        raise CheckError(f"the {kind} table of {what} needs {len(indices[0])} rows of values")
    values = [row(text, f"values of the {kind} table of {what}") for text in rows]
    if any(len(line) != len(indices[1]) for line in values):
        raise CheckError(f"a row of the {kind} table of {what} does not hold "
                         f"{len(indices[1])} values")
    return Table(indices[0], indices[1], values)


def bracket(index, x):
    """Lower entry of the segment of index that holds x (or the end one) and its weight."""
    if len(index) == 1:
        return 0, 0.0
    low = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
    return low, (x - index[low]) / (index[low + 1] - index[low])


def lookup(found, x, y):
    """Bilinear value of the table at (x, y), extrapolated from the end segments."""
    i, wx = bracket(found.index_1, x)
    j, wy = bracket(found.index_2, y)
    i1, j1 = min(i + 1, len(found.index_1) - 1), min(j + 1, len(found.index_2) - 1)
    v = found.values
    return ((1 - wx) * ((1 - wy) * v[i][j] + wy * v[i][j1])
            + wx * ((1 - wy) * v[i1][j] + wy * v[i1][j1]))


def timing(pin, related, kind, what):
    return only([group for group in pin.children("timing")
                 if group.attributes.get("related_pin") == related
                 and group.attributes.get("timing_type") == kind],
                f"timing () of {what} with related_pin {related} and timing_type {kind}")


@dataclasses.dataclass
class Point:
    value: float
    clock_slew: float
    data_slew: float
    load: float
    delay: float
    band: float
    pushout: float
    voltage: float
    temperature: float
    thresholds: dict


def read_point(path, cell_name, kind, edge, i, j):
    """Everything the check needs of one constraint entry, times in ns, load in fF."""
    root = read_liberty(path)
    library = only(root.children("library"), f"library group in {path}")
    band, pushout = criterion(root.comments)

    # units and thresholds
    if library.attributes.get("time_unit") != "1ns":
        raise CheckError(f"{path}: time_unit is not 1ns")
    if [word.lower() for word in library.attributes.get("capacitive_load_unit", [])] != ["1", "ff"]:
        raise CheckError(f"{path}: capacitive_load_unit is not (1, ff)")
    thresholds = {}
    for key in THRESHOLDS:
        if key not in library.attributes:
            raise CheckError(f"{path} has no {key}")
        thresholds[key] = number(library.attributes[key], key)
    for side in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{side}"]
        upper = thresholds[f"slew_upper_threshold_pct_{side}"]
        middle = thresholds[f"input_threshold_pct_{side}"]
        if not 0 <= lower < upper <= 100 or not 0 < middle < 100:
            raise CheckError(f"{path}: the {side} thresholds {lower:g}, {middle:g} and "
                             f"{upper:g} % are out of order")
    if thresholds["slew_derate_from_library"] <= 0:
        raise CheckError(f"{path}: slew_derate_from_library is not positive")
    voltage = number(library.attributes.get("nom_voltage", ""), "nom_voltage")
    temperature = number(library.attributes.get("nom_temperature", ""), "nom_temperature")
    templates = {group.name: group.attributes for group in library.groups
                 if group.kind == "lu_table_template"}

    # constraint entry
    cell = only(library.children("cell", cell_name), f"cell {cell_name} in {path}")
    data = only(cell.children("pin", "D"), f"pin D in {cell_name}")
    what = f"{cell_name} pin D {kind}_rising"
    constraint = table(timing(data, "CLK", f"{kind}_rising", f"{cell_name} pin D"),
                       f"{edge}_constraint", templates, what)
    rows, columns = len(constraint.index_1), len(constraint.index_2)
    if not (0 <= i < rows and 0 <= j < columns):
        raise CheckError(f"point ({i}, {j}) is outside the {rows} x {columns} "
                         f"{edge}_constraint table of {what}")

    # CLK to Q
    output = only(cell.children("pin", "Q"), f"pin Q in {cell_name}")
    arc = timing(output, "CLK", "rising_edge", f"{cell_name} pin Q")
    rise = table(arc, "cell_rise", templates, f"{cell_name} pin Q rising_edge")
    fall = table(arc, "cell_fall", templates, f"{cell_name} pin Q rising_edge")

    # A slew index in another unit than time_unit is taken for a garbled table,
    # because the check would otherwise simulate edges that the value was never
    # characterised with.
    low, high = rise.index_1[0], rise.index_1[-1]
    for key, index in (("index_1", constraint.index_1), ("index_2", constraint.index_2)):
        if index[0] < low * (1 - 1e-6) or index[-1] > high * (1 + 1e-6):
            raise CheckError(f"{key} of the {edge}_constraint table of {what} spans "
                             f"{index[0]:g} to {index[-1]:g} ns, outside the {low:g} to "
                             f"{high:g} ns of the CLK to Q table")

    clock_slew = constraint.index_1[i]
    load = rise.index_2[0]
    delay = max(lookup(rise, clock_slew, load), lookup(fall, clock_slew, load))
    if delay <= 0:
        raise CheckError(f"CLK to Q of {cell_name} at {clock_slew:g} ns is not positive")
    return Point(constraint.values[i][j], clock_slew, constraint.index_2[j], load, delay,
                 band, pushout, voltage, temperature, thresholds)


# ---------------------------------------------------------------- configuration
def corner(config, name):
    """(process, temperature, supply) of the named corner."""
    merged = {}
    for found in spice.limit_tables(config)["corner"]:
        merged.setdefault(found.get("name"), {}).update(found)
    if name not in merged:
        raise CheckError(f"no corner {name} in {config}")
    settings = merged[name]
    missing = [key for key in ("process", "temp", "vdd") if key not in settings]
    if missing:
        raise CheckError(f"corner {name} has no {', '.join(missing)}")
    temperature = settings["temp"]
    if not isinstance(temperature, (int, float)) or not isinstance(settings["vdd"], (int, float)):
        raise CheckError(f"corner {name} gives a temp or vdd that is not a number")
    return str(settings["process"]), temperature, float(settings["vdd"])


# ---------------------------------------------------------------- stimulus
def ramp(point, slew, rising):
    """Rail to rail time of an edge and its time from start to the input threshold."""
    side = "rise" if rising else "fall"
    levels = point.thresholds
    swing = (levels[f"slew_upper_threshold_pct_{side}"]
             - levels[f"slew_lower_threshold_pct_{side}"]) / 100
    full = slew * levels["slew_derate_from_library"] / swing
    share = levels[f"input_threshold_pct_{side}"] / 100
    return full, full * (share if rising else 1 - share)


def offsets(point, margin):
    value = point.value
    return {"far": value + margin,
            "inside": value + SHARE * abs(value),
            "outside": value - SHARE * abs(value)}


@dataclasses.dataclass
class Plan:
    clock: list
    reset: list
    data: dict
    old: int
    new: int
    clock_time: float
    clock_start: float
    settle: float
    stop: float
    max_step: float
    times: dict


def schedule(point, kind, edge):
    """Edges of every source as (start, length, level), times in ns.

    Each run clears the flop, clocks in its old Q, sets D before the
    measured pair and then moves D by its own offset around one shared
    CLK edge.
    """
    moved = 1 if edge == "rise" else 0
    old = 1 - moved if kind == "setup" else moved
    before = 1 - moved
    clock_full, clock_mid = ramp(point, point.clock_slew, True)
    data_full, data_mid = ramp(point, point.data_slew, moved == 1)
    window = WINDOW * point.delay + clock_full + data_full
    times = offsets(point, FAR * point.delay + clock_full + data_full)

    # preparation
    reset = [(window, clock_full, 1)]
    clock = [(2 * window, clock_full, 1), (3 * window, clock_full, 0)]
    prepared = [] if before == old else [(4 * window, data_full, before)]
    settle = 5 * window

    # measured pair
    sign = 1 if kind == "setup" else -1
    clock_time = settle + max(clock_mid, data_mid + max(sign * t for t in times.values()))
    clock.append((clock_time - clock_mid, clock_full, 1))
    data = {name: prepared + [(clock_time - sign * t - data_mid, data_full, moved)]
            for name, t in times.items()}
    last = max([clock_time - clock_mid + clock_full]
               + [edges[-1][0] + data_full for edges in data.values()])
    new = moved if kind == "setup" else before
    return Plan(clock, reset, data, old, new, clock_time, clock_time - clock_mid, settle,
                last + window, window / STEPS, times)


def pwl(first, edges, vdd):
    points = [(0.0, first * vdd)]
    level = first
    for start, length, new in sorted(edges):
        if start <= points[-1][0]:
            raise CheckError(f"edges overlap at {start:g} ns")
        points += [(start, level * vdd), (start + length, new * vdd)]
        level = new
    return " ".join(f"{time * 1e-9:.12g} {volts:.6g}" for time, volts in points)


def deck(point, plan, netlist, cell, corner_name, setting, options, title):
    process, temperature, vdd = setting
    lines = spice.deck_head(title, (corner_name, process, temperature, vdd), options)
    lines += [f".include {netlist}",
              "",
              f"vpwr vpwr 0 {vdd}",
              f"vclk clk 0 pwl({pwl(0, plan.clock, vdd)})",
              f"vreset_b reset_b 0 pwl({pwl(0, plan.reset, vdd)})"]
    for name in RUNS:
        lines += [f"vd_{name} d_{name} 0 pwl({pwl(plan.old, plan.data[name], vdd)})",
                  f"x{name} clk d_{name} reset_b 0 0 vpwr vpwr q_{name} {cell}",
                  f"c{name} q_{name} 0 {point.load:g}f"]
    probes = " ".join(["v(clk)"] + [f"v(q_{name})" for name in RUNS])
    lines += ["",
              ".control",
              f"tran {plan.max_step / 10 * 1e-9:.6g} {plan.stop * 1e-9:.12g} 0 "
              f"{plan.max_step * 1e-9:.6g}",
              f"write flop.raw {probes}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- judging
def last_crossing(times, volts, level, after):
    """Time of the last crossing of level, or None if it comes before the given time."""
    above = np.asarray(volts) >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if not len(changes):
        return None
    k = changes[-1]
    t0, t1, v0, v1 = times[k], times[k + 1], volts[k], volts[k + 1]
    crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return crossing if crossing >= after else None


def settled(volts, rail, vdd):
    return abs(volts - rail * vdd) <= SETTLED * vdd


def span(ns):
    for scale, unit in ((1e6, "ms"), (1e3, "us")):
        if abs(ns) >= scale:
            return f"{ns / scale:.3g} {unit}"
    return f"{ns:.3g} ns"


def offset_text(ns):
    return f"{ns:.0f}" if abs(ns) >= 1000 else f"{ns:.4g}"


def judge(end, delay, rail, vdd, band, pushout, reference=None):
    """Whether a run stores its new level, and the words that say how it ended."""
    if abs(end - rail * vdd) > band * vdd:
        return False, f"Q ends at {end:.3f} V"
    if delay is None:
        return False, "Q does not cross VDD/2 after the CLK edge"
    if reference is None:
        return True, f"CLK to Q {span(delay)}"
    ratio = delay / reference
    if ratio > 1 + pushout:
        return False, (f"CLK to Q {span(delay)}, {ratio:.2f} x the far run, more than "
                       f"{1 + pushout:.2f}")
    return True, f"CLK to Q {span(delay)}, {ratio:.2f} x the far run"


def verdict(head, value, plan, results, vdd, band, pushout):
    """Exit code and line from (settle level, end level, delay) of every run."""
    for name in RUNS:
        level = results[name][0]
        if not settled(level, plan.old, vdd):
            return 1, (f"FAIL {head}: Q of the {name} run is at {level:.4f} V before the "
                       f"measured edges, not within {SETTLED:.0%} of its rail")
    far = judge(*results["far"][1:], plan.new, vdd, band, pushout)
    if not far[0]:
        return 1, f"FAIL {head}: the reference run does not store ({far[1]})"
    reference = results["far"][2]
    inside = judge(*results["inside"][1:], plan.new, vdd, band, pushout, reference)
    outside = judge(*results["outside"][1:], plan.new, vdd, band, pushout, reference)
    passed = inside[0] and not outside[0]
    text = (f"{'PASS' if passed else 'FAIL'} {head}: {offset_text(value)} ns in the Liberty; "
            f"at {offset_text(plan.times['inside'])} ns the flop "
            f"{'stores' if inside[0] else 'does not store'} ({inside[1]}), "
            f"at {offset_text(plan.times['outside'])} ns it "
            f"{'stores as well' if outside[0] else 'does not'} ({outside[1]})")
    return (0 if passed else 1), text


def results_of(vectors, plan, vdd):
    times = vectors["time"] * 1e9
    found = {}
    for name in RUNS:
        volts = vectors[f"v(q_{name})"]
        crossing = last_crossing(times, volts, vdd / 2, plan.clock_start)
        found[name] = (float(np.interp(plan.settle, times, volts)), float(volts[-1]),
                       None if crossing is None else float(crossing - plan.clock_time))
    return found


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(description="Check one setup or hold entry of the "
                                     "flop's Liberty by a transient of its netlist.")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--config", default=str(spice.CONFIG))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--kind", required=True, choices=("setup", "hold"))
    parser.add_argument("--edge", required=True, choices=("rise", "fall"))
    parser.add_argument("--point", required=True, nargs=2, type=int, metavar=("I", "J"))
    parser.add_argument("--work")
    args = parser.parse_args(argv)
    i, j = args.point
    head = f"{args.kind} {args.edge} at ({i}, {j})"
    work = pathlib.Path(args.work or ROOT / "build" / "flop_constraint"
                        / f"{args.corner}_{args.kind}_{args.edge}_{i}_{j}")

    try:
        setting = corner(args.config, args.corner)
        point = read_point(args.lib, args.cell, args.kind, args.edge, i, j)
        _, temperature, vdd = setting
        if abs(point.voltage - vdd) > 1e-6 or abs(point.temperature - temperature) > 1e-6:
            raise CheckError(f"{args.lib} is for {point.voltage:g} V and "
                             f"{point.temperature:g} C, corner {args.corner} for {vdd:g} V "
                             f"and {temperature:g} C")
        netlist = pathlib.Path(args.netlist).resolve()
        if not netlist.is_file():
            raise CheckError(f"{args.netlist} is missing")
        if not re.search(rf"^\s*\.subckt\s+{re.escape(args.cell)}\s", netlist.read_text(),
                         re.IGNORECASE | re.MULTILINE):
            raise CheckError(f"{args.netlist} has no .subckt {args.cell}")

        plan = schedule(point, args.kind, args.edge)
        title = f"{args.cell} {head}"
        text = deck(point, plan, netlist, args.cell, args.corner, setting,
                    spice.spice_options(args.config), title)
        spice.run_ngspice(work, text, raw_name="flop.raw")
        try:
            vectors = mec.read_raw(work / "flop.raw")
        except ValueError as error:
            raise CheckError(str(error)) from None
        wanted = ["time", "v(clk)"] + [f"v(q_{name})" for name in RUNS]
        missing = [name for name in wanted if name not in vectors]
        if missing:
            raise CheckError(f"{work / 'flop.raw'} lacks {', '.join(missing)}")
        if abs(vectors["time"][-1] * 1e9 - plan.stop) > 1e-6 * plan.stop:
            raise CheckError(f"the transient in {work} ends at {vectors['time'][-1]:g} s, "
                             f"not at {plan.stop * 1e-9:g} s")
    except (CheckError, spice.StudyError) as error:
        print(f"flop_constraint: {head}: {error}", file=sys.stderr)
        return 2

    code, line = verdict(head, point.value, plan, results_of(vectors, plan, vdd), vdd,
                         point.band, point.pushout)
    print(line)
    return code


if __name__ == "__main__":
    sys.exit(main())
