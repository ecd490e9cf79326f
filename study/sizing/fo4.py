# ======================================================================
# fo4.py                    energy per FO4 cycle of sized gates
# ======================================================================

import sys

# keep the study folder free of bytecode
sys.dont_write_bytecode = True
import spice
from spice import StudyError

FIRST_HALF = 10e-6
MAX_RUNS = 4
SETTLE = 0.01
CHECK_FREQUENCY = 1e8


def deck(corner, options, entries, half, check):
    """Driver, cell under test and four loads per entry, each a copy of the entry.

    The cell under test has its own supply (u) so that its charge is read
    from one source. Drivers and loads share a second supply (d) per entry.
    """
    label, lib, temp, vdd = corner
    period, edge = 2 * half, half / 1000
    lines = [
        f"* FO4 energy, {lib} {temp}C {vdd:.2f}V, {len(entries)} cells under test",
        f".lib {spice.model_library()} {lib}",
        f".options {options}",
        f".temp {temp}",
        "",
    ]
    texts = {}
    for entry in entries:
        texts.setdefault(entry.name, entry.text)
    lines += [text.rstrip() for text in texts.values()]
    lines += ["", f"vstim stim 0 dc 0 pulse(0 {vdd} {half:.6g} {edge:.6g} {edge:.6g} "
                  f"{half - edge:.6g} {period:.6g})"]
    for k, entry in enumerate(entries):
        lines += [
            f"vd{k} d{k} 0 {vdd}",
            f"vu{k} u{k} 0 {vdd}",
            f"es{k} s{k} 0 stim 0 1",
            f"xd{k} {entry.pins(f'd{k}', '0', f's{k}', f'a{k}')} {entry.name}",
            f"xu{k} {entry.pins(f'u{k}', '0', f'a{k}', f'y{k}')} {entry.name}",
            f"vl{k} y{k} l{k} 0",
        ]
        lines += [f"xl{k}_{m} {entry.pins(f'd{k}', '0', f'l{k}', f'z{k}_{m}')} {entry.name}"
                  for m in range(4)]

    # output capacitance of a spare copy, input held at each rail
    lines += [
        "",
        f"vc0 c0 0 dc {vdd / 2} ac 1",
        f"vc1 c1 0 dc {vdd / 2} ac 1",
        f"vh h 0 {vdd}",
        f"xc0 {check.pins('h', '0', '0', 'c0')} {check.name}",
        f"xc1 {check.pins('h', '0', 'h', 'c1')} {check.name}",
    ]

    # The driver inverts, so the cell under test sees its input high while
    # the stimulus is low.
    count = len(entries)
    half_vdd = vdd / 2
    lines += ["", ".control", "alter vstim dc = 0", "op"]
    lines += [f"let leak_high_{k} = -i(vu{k})" for k in range(count)]
    lines += [f"print leak_high_{k}" for k in range(count)]
    lines += ["let i_up = i(vc0)", "let i_down = -i(vc1)", "print i_up", "print i_down"]
    lines += [f"alter vstim dc = {vdd}", "op"]
    lines += [f"let leak_low_{k} = -i(vu{k})" for k in range(count)]
    lines += [f"print leak_low_{k}" for k in range(count)]
    lines += [
        f"ac lin 1 {CHECK_FREQUENCY:g} {CHECK_FREQUENCY:g}",
        f"let c_low = -imag(i(vc0)) / (2 * pi * {CHECK_FREQUENCY:g})",
        f"let c_high = -imag(i(vc1)) / (2 * pi * {CHECK_FREQUENCY:g})",
        "print c_low",
        "print c_high",
        "alter vstim dc = 0",
        f"tran {half / 400:.6g} {5.01 * half:.6g}",
    ]
    # The second cycle is measured: y rises near 3 half periods and falls near 4.
    for k in range(count):
        lines += [
            f"meas tran q_rise_{k} integ i(vu{k}) from={3 * half:.6g} to={4 * half:.6g}",
            f"meas tran q_fall_{k} integ i(vu{k}) from={4 * half:.6g} to={5 * half:.6g}",
            f"meas tran q_load_{k} integ i(vl{k}) from={3 * half:.6g} to={4 * half:.6g}",
            f"meas tran y_high_{k} find v(y{k}) at={4 * half:.6g}",
            f"meas tran y_low_{k} find v(y{k}) at={5 * half:.6g}",
            f"meas tran i_end_low_{k} find i(vu{k}) at={3.99 * half:.6g}",
            f"meas tran i_end_high_{k} find i(vu{k}) at={4.99 * half:.6g}",
            f"meas tran t_rise_{k} trig v(a{k}) val={half_vdd} fall=2 "
            f"targ v(y{k}) val={half_vdd} rise=2",
            f"meas tran t_fall_{k} trig v(a{k}) val={half_vdd} rise=2 "
            f"targ v(y{k}) val={half_vdd} fall=2",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


FIGURES = ["leak_high", "leak_low", "q_rise", "q_fall", "q_load", "y_high", "y_low",
           "i_end_low", "i_end_high", "t_rise", "t_fall"]


def energy(corner, options, entries, folder, check):
    """Per entry name: energy in fJ and the charges, currents and delays behind it.

    The half period starts at FIRST_HALF and doubles until every output
    settles within SETTLE x VDD of its rail before the next edge.
    """
    vdd = corner[3]
    half = FIRST_HALF
    for run in range(MAX_RUNS):
        wall, log = spice.run_ngspice(folder, deck(corner, options, entries, half, check),
                                      raw_name=None)
        values = spice.measurements(log)
        missing = [f"{name}_{k}" for k in range(len(entries)) for name in FIGURES
                   if f"{name}_{k}" not in values]
        missing += [name for name in ("c_low", "c_high", "i_up", "i_down") if name not in values]
        if missing:
            raise StudyError(f"{folder}: ngspice gave no {', '.join(missing[:4])}")
        slow = [entry.name for k, entry in enumerate(entries)
                if values[f"y_high_{k}"] < (1 - SETTLE) * vdd or values[f"y_low_{k}"] > SETTLE * vdd]
        if not slow:
            break
        half *= 2
    else:
        raise StudyError(f"{', '.join(slow[:3])} did not settle with a half period of "
                         f"{half / 2:g} s after {MAX_RUNS} runs")

    found = {"_run": {"half": half, "runs": run + 1, "wall": wall,
                      "c_own": 0.5 * (values["c_low"] + values["c_high"]),
                      "c_low": values["c_low"], "c_high": values["c_high"],
                      "i_up": values["i_up"], "i_down": values["i_down"],
                      "check": check.name}}
    for k, entry in enumerate(entries):
        figures = {name: values[f"{name}_{k}"] for name in FIGURES}
        figures["i_end_low"] = -figures["i_end_low"]
        figures["i_end_high"] = -figures["i_end_high"]
        figures["energy_fj"] = -1e15 * vdd * (figures["q_rise"] + figures["q_fall"])
        figures["leak_fj"] = 1e15 * vdd * (figures["leak_high"] + figures["leak_low"]) * half
        found[entry.name] = figures
    return found


def hand_check(figures, c_own, vdd, half):
    """Energy in fJ built from the load charge, own output capacitance, crowbar and leakage.

    The crowbar charge of the falling output is what the supply gives while
    the output falls, less leakage, and the rising output is taken to draw
    as much again.
    """
    load = figures["q_load"]
    own = c_own * vdd
    crowbar = -figures["q_fall"] - figures["leak_high"] * half
    leakage = (figures["leak_high"] + figures["leak_low"]) * half
    parts = {
        "load": 1e15 * vdd * load,
        "own": 1e15 * vdd * own,
        "crowbar": 1e15 * vdd * 2 * crowbar,
        "leakage": 1e15 * vdd * leakage,
    }
    parts["total"] = sum(parts.values())
    parts["simulated"] = figures["energy_fj"]
    return parts


def delay_check(figures, c_own, i_up, i_down, vdd):
    """Rise and fall delay in s estimated as C x VDD/2 / I, with C the load and own output."""
    capacitance = figures["q_load"] / vdd + c_own
    return {"capacitance": capacitance,
            "rise": capacitance * vdd / 2 / i_up, "fall": capacitance * vdd / 2 / i_down}
