# ======================================================================
# test_char_check.py        second measurement of characterised figures
# ======================================================================

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char_check"
CONFIG = ROOT / "signoff" / "kisma.toml"
CELL = "kisma__inv_1"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
TYPICAL = "tt_025C_0v40"
SLOW = "ss_n40C_0v40"
END_MARKER = "KISMA CHECK END"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# largest share of the second measurement that the Liberty may differ by
DELAY_TOLERANCE = 0.02
CAP_TOLERANCE = 0.03
# settled means within this share of VDD of the rail
SETTLE = 0.01
# the 20 to 80 % slew as a share of the full ramp
SLEW_SHARE = 0.6
# gmin of the second set of operating points, S
FINE_GMIN = 1e-18

# Charge the input with 0.3 nA rather than 0.4 nA. At 0.4 nA Y is still
# 7.8 mV, 2 % of VDD, above ground when A reaches VDD at tt; at 0.3 nA it
# is 1.5 mV and A takes about 5 us.
CHARGE_CURRENT = 0.3e-9


class CheckError(Exception):
    pass


NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise CheckError(f"{where}: '{text}' is not a number")
    return float(text)


def share(figure, measured):
    return abs(figure - measured) / abs(measured)


# ------------------------------------------------------------ configuration
def read_toml(path):
    if not path.is_file():
        raise CheckError(f"{path.relative_to(ROOT)} is missing")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def load_config():
    settings = read_toml(CONFIG)
    options = settings.get("spice", {}).get("options", "").strip()
    if not options:
        raise CheckError(f"{CONFIG.relative_to(ROOT)} has no [spice] options")
    tables = list(settings.get("corner", []))
    if "include" in settings:
        tables = read_toml(ROOT / settings["include"]).get("corner", []) + tables
    corners = {}
    for table in tables:
        corners.setdefault(table["name"], {}).update(table)
    for name in (TYPICAL, SLOW):
        missing = [key for key in ("process", "vdd", "temp") if key not in corners.get(name, {})]
        if missing:
            raise CheckError(f"corner {name} has no {', '.join(missing)} in the configuration")
    return options, corners


def option_value(options, name):
    match = re.search(rf"(?<!\S){name}=(\S+)", options)
    if not match:
        raise CheckError(f"the [spice] options '{options}' set no {name}")
    return number(match.group(1), f"[spice] option {name}")


def with_gmin(options, gmin):
    text, count = re.subn(r"(?<!\S)gmin=\S+", f"gmin={gmin:g}", options)
    if count != 1:
        raise CheckError(f"the [spice] options '{options}' set gmin {count} times, not once")
    return text


SPICE_OPTIONS, CORNERS = load_config()

# resolution of the output level at VDD/2, V
LEVEL_RESOLUTION = 1e-4
# Liberty leakage resolution at ss, pW: a current of abstol across VDD
LEAKAGE_RESOLUTION = option_value(SPICE_OPTIONS, "abstol") * CORNERS[SLOW]["vdd"] * 1e12


# ------------------------------------------------------------ Liberty reader
LIBERTY_TOKEN = re.compile(r'/\*.*?\*/|"[^"]*"|[(){}:;,]|\\|\s+|[^\s(){}:;,"\\]+', re.S)
PUNCTUATION = set("(){}:;,")


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = []
        self.groups = []

    def __str__(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or name in group.args)]

    def child(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            what = kind if name is None else f'{kind} ("{name}")'
            raise CheckError(f"{self} holds {len(found) or 'no'} {what}, not one")
        return found[0]

    def attribute(self, name):
        found = [value for key, value in self.attributes if key == name]
        if len(found) != 1:
            raise CheckError(f"{self} holds {len(found) or 'no'} {name}, not one")
        return found[0]

    def number(self, name):
        return number(self.attribute(name), f"{self} {name}")


def liberty_tokens(text):
    tokens = []
    position = 0
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            raise CheckError(f"Liberty: cannot read '{text[position:position + 20]}'")
        token = match.group()
        position = match.end()
        if token.isspace() or token == "\\" or token.startswith("/*"):
            continue
        tokens.append(token)
    return tokens


def parse_liberty(text):
    tokens = liberty_tokens(text) + [None] * 4
    top = Group("file", [])
    stack = [top]
    index = 0
    while tokens[index] is not None:
        token = tokens[index]
        group = stack[-1]
        if token == "}":
            if len(stack) == 1:
                raise CheckError("Liberty: a '}' closes no group")
            stack.pop()
            index += 1
        elif tokens[index + 1] == ":":
            value, end = tokens[index + 2], tokens[index + 3]
            if value is None or value in PUNCTUATION or end != ";":
                raise CheckError(f"Liberty: {token} in {group} is not 'name : value ;'")
            group.attributes.append((token, value.strip('"')))
            index += 4
        elif tokens[index + 1] == "(":
            close = index + 2
            args = []
            while tokens[close] not in (")", None):
                if tokens[close] != ",":
                    args.append(tokens[close].strip('"'))
                close += 1
            after = tokens[close + 1] if tokens[close] is not None else None
            if after == "{":
                child = Group(token, args)
                group.groups.append(child)
                stack.append(child)
            elif after == ";":
                group.attributes.append((token, args))
            else:
                raise CheckError(f"Liberty: {token} (...) in {group} is followed by '{after}'")
            index = close + 2
        else:
            raise CheckError(f"Liberty: cannot read '{token}' in {group}")
    if len(stack) != 1:
        raise CheckError(f"Liberty: the text ends inside {stack[-1]}")
    return top.child("library")


def numbers(text, where):
    return [number(item, where) for item in text.split(",")]


def table(cell, pin, related, kind):
    where = f"{cell} pin {pin} {kind}"
    timings = [group for group in cell.child("pin", pin).find("timing")
               if ("related_pin", related) in group.attributes]
    if len(timings) != 1:
        raise CheckError(f"{cell} pin {pin} holds {len(timings) or 'no'} timing groups "
                         f"from {related}, not one")
    group = timings[0].child(kind)
    index_1 = numbers(*group.attribute("index_1"), f"{where} index_1")
    index_2 = numbers(*group.attribute("index_2"), f"{where} index_2")
    rows = [numbers(row, f"{where} values") for row in group.attribute("values")]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise CheckError(f"{where}: the values are not {len(index_1)} by {len(index_2)}")
    return index_1, index_2, rows


def leakage(cell, when):
    found = [group for group in cell.find("leakage_power") if ("when", when) in group.attributes]
    if len(found) != 1:
        raise CheckError(f'{cell} holds {len(found) or "no"} leakage_power groups when "{when}"')
    return found[0].number("value")


def middle(values, where):
    if len(values) % 2 == 0:
        raise CheckError(f"{where} has {len(values)} entries and no middle one")
    return len(values) // 2


# ------------------------------------------------------------ ngspice output
FAILURE = re.compile(r"^error\b|\berror:|failed!$|\baborted\b|timestep too small", re.I)
VALUE = re.compile(r"([a-z][a-z0-9_]*)\s*=\s*(\S+)")


def parse_output(text):
    values = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if line == END_MARKER:
            ended = True
        elif FAILURE.search(line):
            raise CheckError(f"ngspice reported '{line}'")
        elif match := VALUE.match(line):
            name, value = match.group(1), number(match.group(2), f"ngspice value {match.group(1)}")
            if values.get(name, value) != value:
                raise CheckError(f"ngspice printed {name} twice with different values")
            values[name] = value
    if not ended:
        raise CheckError(f"the ngspice output has no '{END_MARKER}' line; the run was cut short")
    return values


def value(values, name):
    if name not in values:
        raise CheckError(f"ngspice printed no {name}")
    return values[name]


# ------------------------------------------------------------ decks and runs
PLACEHOLDER = re.compile(r"@([A-Z_]+)@")


def fill(name, values):
    text = (CASES / name).read_text()
    wanted = set(PLACEHOLDER.findall(text))
    if wanted != set(values):
        raise CheckError(f"{name} takes {sorted(wanted)}, not {sorted(values)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def build_file(relative):
    path = ROOT / relative
    if not path.is_file():
        pytest.fail(f"{relative} is missing; make writes it before the tests run", pytrace=False)
    return path


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; it must name the folder that holds sky130A",
                    pytrace=False)
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        pytest.fail(f"PDK_ROOT holds no combined models at {path}", pytrace=False)
    return path


def netlist():
    path = build_file(f"build/extracted/{CELL}.spice")
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", path.read_text(), re.M | re.I)
    if not match:
        pytest.fail(f"{path.relative_to(ROOT)} holds no .subckt {CELL}", pytrace=False)
    ports = match.group(1).split()
    if ports != PORTS:
        pytest.fail(f"{CELL} has ports {' '.join(ports)}; the decks wire {' '.join(PORTS)}",
                    pytrace=False)
    return path


def library(corner):
    path = build_file(f"build/lib/kisma__{corner}.lib")
    top = parse_liberty(path.read_text())
    conditions = top.child("operating_conditions", corner)
    for key, setting in (("voltage", "vdd"), ("temperature", "temp")):
        if conditions.number(key) != CORNERS[corner][setting]:
            raise CheckError(f"{path.name} has {key} {conditions.number(key)}, "
                             f"the configuration {CORNERS[corner][setting]}")
    return top


def deck_values(corner, **extra):
    settings = CORNERS[corner]
    return {"MODELS": models(), "PROCESS": settings["process"], "NETLIST": netlist(),
            "OPTIONS": SPICE_OPTIONS, "TEMP": f"{settings['temp']:g}",
            "VDD": f"{settings['vdd']:g}", **extra}


def run_ngspice(folder, deck):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        pytest.fail(f"ngspice is not on the PATH of {sys.executable}", pytrace=False)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    (folder / "ngspice.out").write_text(run.stdout)
    if run.returncode != 0:
        tail = "\n".join(run.stdout.strip().splitlines()[-5:])
        raise CheckError(f"ngspice exited with {run.returncode} in {folder}\n{tail}")
    return parse_output(run.stdout)


def check_thresholds(top):
    for edge in ("rise", "fall"):
        for name, setting in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                              ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80)):
            assert top.number(f"{name}_{edge}") == setting, \
                f"the Liberty's {name}_{edge} is not {setting}"
    waveform = top.child("normalized_driver_waveform")
    slews = numbers(*waveform.attribute("index_1"), "driver waveform index_1")
    levels = numbers(*waveform.attribute("index_2"), "driver waveform index_2")
    for slew, row in zip(slews, waveform.attribute("values")):
        times = numbers(row, "driver waveform values")
        ramp = [level * slew / SLEW_SHARE for level in levels]
        assert times == pytest.approx(ramp, rel=1e-3), \
            f"the Liberty's driver waveform at slew {slew} ns is {times}, not the ramp {ramp}"


# ------------------------------------------------------------ typical bench
# One session at tt holds both benches, the FO4 point's delays and the
# input charge, and its figures are kept for the second of the two tests.
TYPICAL_BENCH = {}


def typical_bench(tmp_path_factory):
    if "point" in TYPICAL_BENCH:
        return TYPICAL_BENCH["point"]
    top = library(TYPICAL)
    check_thresholds(top)
    cell = top.child("cell", CELL)
    slews, loads, rise = table(cell, "Y", "A", "cell_rise")
    fall_slews, fall_loads, fall = table(cell, "Y", "A", "cell_fall")
    if (fall_slews, fall_loads) != (slews, loads):
        raise CheckError(f"{CELL} cell_rise and cell_fall have different indices")
    i = middle(slews, "index_1")
    j = middle(loads, "index_2")
    point = {"slew": slews[i], "load": loads[j], "cell_rise": rise[i][j], "cell_fall": fall[i][j],
             "rise_capacitance": cell.child("pin", "A").number("rise_capacitance")}

    deck = fill("tt_bench.sp", deck_values(TYPICAL, SLEW=f"{point['slew'] * 1e-9:.6g}",
                                           LOAD=f"{point['load'] * 1e-15:.6g}",
                                           CURRENT=f"{CHARGE_CURRENT:g}"))
    point["values"] = run_ngspice(tmp_path_factory.mktemp("tt_bench"), deck)
    TYPICAL_BENCH["point"] = point
    return point


def check_settled(values, name, rail, vdd):
    level = value(values, name)
    assert abs(level - rail) <= SETTLE * vdd, \
        f"{name} is {level:.4g} V, not within {SETTLE:.0%} of the {rail:g} V rail"


def test_fo4_delay(tmp_path_factory):
    point = typical_bench(tmp_path_factory)
    values = point["values"]
    vdd = CORNERS[TYPICAL]["vdd"]
    check_settled(values, "y_before_rise", vdd, vdd)
    check_settled(values, "y_before_fall", 0.0, vdd)
    check_settled(values, "y_end", vdd, vdd)

    measured = {edge: value(values, f"{edge}_delay") * 1e9 for edge in ("rise", "fall")}
    liberty = {"rise": point["cell_rise"], "fall": point["cell_fall"]}
    where = f"at slew {point['slew']:g} ns, load {point['load']:g} fF"
    for edge in ("rise", "fall"):
        print(f"\ncell_{edge} {where}: Liberty {liberty[edge]:g} ns, "
              f"measured {measured[edge]:.6g} ns, "
              f"{(liberty[edge] - measured[edge]) / measured[edge]:+.3%}")

    for edge, other in (("rise", "fall"), ("fall", "rise")):
        figure = liberty[edge]
        found = measured[edge]
        assert share(figure, found) <= DELAY_TOLERANCE, \
            f"cell_{edge} {where} is {figure:g} ns, measured {found:.6g} ns"
        assert share(liberty[other], found) > DELAY_TOLERANCE, \
            f"cell_{other} {liberty[other]:g} ns would pass for the measured {edge} {found:.6g} ns"
        for wrong in (2 * figure, figure / 2):
            assert share(wrong, found) > DELAY_TOLERANCE, \
                f"a cell_{edge} of {wrong:g} ns would pass for the measured {found:.6g} ns"


# The charge into A depends on the terminal voltages alone, so the charge
# a constant current I0 delivers while A goes from 0 V to VDD, I0 times
# the time taken, equals the charge the characteriser integrates over its
# ramp, as long as Y has finished falling when A reaches VDD. The slow
# charge gives Y that time, and the deck reads Y at that moment.
def test_pin_capacitance(tmp_path_factory):
    point = typical_bench(tmp_path_factory)
    values = point["values"]
    vdd = CORNERS[TYPICAL]["vdd"]
    check_settled(values, "a_before_charge", 0.0, vdd)
    check_settled(values, "y_before_charge", vdd, vdd)
    check_settled(values, "y_at_full", 0.0, vdd)

    measured = CHARGE_CURRENT * value(values, "charge_time") / vdd * 1e15
    figure = point["rise_capacitance"]
    print(f"\nrise_capacitance of A at load {point['load']:g} fF: Liberty {figure:g} fF, "
          f"measured {measured:.6g} fF, {(figure - measured) / measured:+.3%}")
    assert share(figure, measured) <= CAP_TOLERANCE, \
        f"rise_capacitance of A is {figure:g} fF, measured {measured:.6g} fF"
    for wrong in (2 * figure, figure / 2):
        assert share(wrong, measured) > CAP_TOLERANCE, \
            f"a rise_capacitance of {wrong:g} fF would pass for the measured {measured:.6g} fF"


# ------------------------------------------------------------ gmin at ss
def test_gmin_at_slow_corner(tmp_path):
    top = library(SLOW)
    cell = top.child("cell", CELL)
    vdd = CORNERS[SLOW]["vdd"]
    states = {"a0": "!A", "a1": "A"}
    liberty = {state: leakage(cell, when) for state, when in states.items()}

    deck = fill("ss_gmin.sp", deck_values(SLOW, FINE_OPTIONS=with_gmin(SPICE_OPTIONS, FINE_GMIN)))
    values = run_ngspice(tmp_path, deck)

    configured = option_value(SPICE_OPTIONS, "gmin")
    level = {run: value(values, f"level_{run}") for run in ("configured", "fine")}
    movement = level["fine"] - level["configured"]
    print(f"\nv(Y) at A = VDD/2: {level['configured']:.7g} V at gmin {configured:g}, "
          f"{level['fine']:.7g} V at gmin {FINE_GMIN:g}, moved {movement * 1e3:+.4f} mV")
    lines = [f"v(Y) at VDD/2 moved {movement * 1e3:+.4f} mV"]
    power = {}
    for state, when in states.items():
        for run in ("configured", "fine"):
            power[state, run] = vdd * value(values, f"supply_{state}_{run}") * 1e12
        coarse, fine = power[state, "configured"], power[state, "fine"]
        line = (f'leakage when "{when}": Liberty {liberty[state]:.6g} pW, '
                f"{coarse:.6g} pW at gmin {configured:g}, {fine:.6g} pW at gmin {FINE_GMIN:g}; "
                f"fine minus Liberty {fine - liberty[state]:+.3g} pW, "
                f"fine minus configured {fine - coarse:+.3g} pW")
        print(line)
        lines.append(line)
    report = "\n".join(lines)

    assert power["a0", "fine"] != power["a0", "configured"], \
        f"the leakage did not move with gmin; the second gmin was not applied\n{report}"
    assert abs(movement) < LEVEL_RESOLUTION, \
        f"v(Y) at VDD/2 moved more than {LEVEL_RESOLUTION * 1e3:g} mV\n{report}"
    for state, when in states.items():
        assert abs(power[state, "fine"] - liberty[state]) <= LEAKAGE_RESOLUTION, \
            f'leakage when "{when}" at gmin {FINE_GMIN:g} is off the Liberty by more than ' \
            f"{LEAKAGE_RESOLUTION:g} pW\n{report}"
        assert abs(power[state, "fine"] - power[state, "configured"]) <= LEAKAGE_RESOLUTION, \
            f'leakage when "{when}" moved more than {LEAKAGE_RESOLUTION:g} pW with gmin\n{report}'


# ------------------------------------------------------------ reader cases
SAMPLE_LIBERTY = r"""
library ("sample") {
    /* one inverter */
    cell ("kisma__inv_1") {
        leakage_power () {
            value : 0.25;
            when : "!A";
        }
        pin ("A") {
            rise_capacitance : 3.8;
        }
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    index_1 ("1, 2, 3");
                    index_2 ("10, 20, 30");
                    values ("1.5, 2.5, 3.5", \
                            "4.5, 5.5, 6.5", \
                            "7.5, 8.5, 9.5");
                }
            }
        }
    }
}
"""

SAMPLE_OUTPUT = """\
Circuit: kisma__inv_1 FO4 delay and input charge, second measurement
No. of Data Rows : 11033
fall_delay          =  5.954254e-07 targ=  2.012925e-06 trig=  1.417500e-06
level_fine = 1.568097e-01
KISMA CHECK END
"""


def test_liberty_reader_reads_sample():
    cell = parse_liberty(SAMPLE_LIBERTY).child("cell", CELL)
    slews, loads, rows = table(cell, "Y", "A", "cell_rise")
    assert (slews, loads) == ([1, 2, 3], [10, 20, 30])
    assert rows[middle(slews, "index_1")][middle(loads, "index_2")] == 5.5
    assert leakage(cell, "!A") == 0.25
    assert cell.child("pin", "A").number("rise_capacitance") == 3.8


def test_liberty_reader_refuses_garbled_number():
    cell = parse_liberty(SAMPLE_LIBERTY.replace("5.5,", "5.5.1,")).child("cell", CELL)
    with pytest.raises(CheckError, match="'5.5.1' is not a number"):
        table(cell, "Y", "A", "cell_rise")


def test_liberty_reader_refuses_missing_table():
    cell = parse_liberty(SAMPLE_LIBERTY).child("cell", CELL)
    with pytest.raises(CheckError, match="no cell_fall"):
        table(cell, "Y", "A", "cell_fall")
    with pytest.raises(CheckError, match='when "A"'):
        leakage(cell, "A")


def test_liberty_reader_refuses_truncated_text():
    with pytest.raises(CheckError, match="ends inside"):
        parse_liberty(SAMPLE_LIBERTY.rstrip().rstrip("}"))


def test_output_parser_reads_values():
    values = parse_output(SAMPLE_OUTPUT)
    assert values == {"fall_delay": 5.954254e-07, "level_fine": 0.1568097}


def test_output_parser_refuses_output_without_end_marker():
    with pytest.raises(CheckError, match="cut short"):
        parse_output(SAMPLE_OUTPUT.replace(END_MARKER, ""))


@pytest.mark.parametrize("line", [
    "Error: measure  rise_delay  trig(TRIG) : out of interval",
    " meas tran rise_delay trig v(ad) val=2.000000e-01 fall=1"
    " targ v(yd) val=2.000000e-01 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.1e-05, timestep = 2.5e-21",
])
def test_output_parser_refuses_failure(line):
    with pytest.raises(CheckError, match="ngspice reported"):
        parse_output(SAMPLE_OUTPUT.replace("KISMA", f"{line}\nKISMA"))


def test_output_parser_refuses_garbled_number():
    with pytest.raises(CheckError, match="not a number"):
        parse_output(SAMPLE_OUTPUT.replace("1.568097e-01", "1.568097e-0l"))
