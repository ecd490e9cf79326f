# ======================================================================
# kit_compare.py            kisma and kit inv_1 FO4 comparison
# ======================================================================

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

# keep the study folder free of bytecode
sys.dont_write_bytecode = True
import inv_1_dc

HERE = pathlib.Path(__file__).resolve().parent
VDD = 0.40

CELLS = [
    # name                      width  height  first half period (s)
    ("kisma__inv_1",            1.38,  5.44,   2e-6),
    ("sky130_fd_sc_hd__inv_1",  1.38,  2.72,   2e-6),
]


# ---- drawn kisma size ------------------------------------------------------

def drawn_size(schematic):
    nfet, pfet = inv_1_dc.drawn_size(schematic)
    if len(nfet) != 2 or nfet[0] != nfet[1] or len(pfet) != 1:
        raise SystemExit(f"{schematic}: the testbench copy of kisma__inv_1 holds two equal "
                         f"nFET fingers and one pFET, the cell has nFET {nfet} and pFET {pfet}")
    return nfet[0], pfet[0]


# ---- one transient ---------------------------------------------------------

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    leftover = re.findall(r"@[A-Z_0-9]+@", text)
    if leftover:
        raise ValueError(f"unfilled fields {sorted(set(leftover))}")
    return text


def simulate(cell, half, size, folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit(f"{pathlib.Path(__file__).name}: PDK_ROOT is not set")
    fields = {
        "MODELS": f"{root}/sky130A/libs.tech/combined/sky130.lib.spice",
        "KIT_CELLS": f"{root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "CELL": cell, "WN": f"{size[0]:.3f}", "WP": f"{size[1]:.3f}",
        "VDD": f"{VDD}", "HALF_VDD": f"{VDD / 2}",
        "VDD_10": f"{0.1 * VDD:.4f}", "VDD_90": f"{0.9 * VDD:.4f}",
        "HALF": f"{half:.6g}", "EDGE": f"{half / 1000:.6g}",
        "WIDTH": f"{half - half / 1000:.6g}", "PERIOD": f"{2 * half:.6g}",
        "STEP": f"{half / 400:.6g}", "STOP": f"{5.01 * half:.6g}",
        "CYCLE_START": f"{3 * half:.6g}", "FALL_START": f"{4 * half:.6g}",
        "CYCLE_END": f"{5 * half:.6g}",
    }
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(inv_1_dc.SPICEINIT)
    (folder / "deck.spice").write_text(fill((HERE / "kit_compare.spice").read_text(), fields))
    run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                         text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)

    values = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def settled(values):
    needed = ["t_rise", "t_fall", "q_cycle", "q_load", "y_high", "y_low"]
    return (all(key in values for key in needed)
            and values["y_high"] > 0.99 * VDD and values["y_low"] < 0.01 * VDD)


def round_up(value):
    decade = 10 ** math.floor(math.log10(value))
    return next(step * decade for step in (1, 2, 5, 10) if step * decade >= value)


def characterise(cell, first_half, size, work):
    start = time.time()
    half, runs = first_half, 0

    # widen the period until the output settles
    while True:
        values = simulate(cell, half, size, work / cell)
        runs += 1
        if settled(values):
            break
        if runs == 8:
            raise SystemExit(f"{cell}: output did not settle at half period {half:g} s")
        half *= 4

    # rerun with a half period of about ten delays
    half = round_up(10 * max(values["t_rise"], values["t_fall"]))
    values = simulate(cell, half, size, work / cell)
    runs += 1
    if not settled(values):
        raise SystemExit(f"{cell}: output did not settle at half period {half:g} s")
    values.update(half=half, runs=runs, wall=time.time() - start)
    return cell, values


# ---- report ----------------------------------------------------------------

def write_report(path, results, size):
    cells = [cell for cell, _, _, _ in CELLS]
    area = {cell: width * height for cell, width, height, _ in CELLS}
    table = []

    def row(label, unit, scale, fmt, key):
        table.append((label, unit, [fmt.format(scale * key(results[c])) for c in cells]))

    row("Input fall time, 90% to 10%",    "ns",  1e9,  "{:.0f}",  lambda v: v["slew_a_fall"])
    row("Input rise time, 10% to 90%",    "ns",  1e9,  "{:.0f}",  lambda v: v["slew_a_rise"])
    row("Rise delay, 50% to 50%",         "ns",  1e9,  "{:.0f}",  lambda v: v["t_rise"])
    row("Fall delay, 50% to 50%",         "ns",  1e9,  "{:.0f}",  lambda v: v["t_fall"])
    row("Output rise time, 10% to 90%",   "ns",  1e9,  "{:.0f}",  lambda v: v["slew_y_rise"])
    row("Output fall time, 90% to 10%",   "ns",  1e9,  "{:.0f}",  lambda v: v["slew_y_fall"])
    row("Input period",                   "us",  1e6,  "{:.0f}",  lambda v: 2 * v["half"])
    row("Energy from VPWR per cycle",     "fJ",  1e15, "{:.3f}", lambda v: -v["q_cycle"] * VDD)
    row("of which leakage (estimate)",    "fJ",  1e15, "{:.3f}",
        lambda v: VDD * 0.5 * (v["leak_a_low"] + v["leak_a_high"]) * 2 * v["half"])
    row("Leakage, input low",             "pA",  1e12, "{:.3f}", lambda v: v["leak_a_low"])
    row("Leakage, input high",            "pA",  1e12, "{:.3f}", lambda v: v["leak_a_high"])
    row("Cell area",                      "um2", 1.0,  "{:.2f}", lambda v: 0.0)
    table[-1] = ("Cell area", "um2", [f"{area[c]:.2f}" for c in cells])

    lines = [
        "# inv_1 comparison with the kit at 0.40 V",
        "",
        "## 1. Conditions",
        "",
        f"Both inverters are simulated as schematics at tt, 25 C and VDD = {VDD:.2f} V. "
        "The kisma__inv_1 schematic is sized as drawn, with two "
        f"sky130_fd_pr__nfet_01v8_lvt fingers of W = {size[0]:g} um and one "
        f"sky130_fd_pr__pfet_01v8 of W = {size[1]:g} um (L = 0.15 um). "
        "The kit cell is sky130_fd_sc_hd__inv_1 as included from the PDK "
        "(nfet_01v8 0.65 um, pfet_01v8_hvt 1.00 um). Each cell under test is driven by a copy "
        "of itself from an ideal pulse and loaded by four copies of itself (FO4). "
        "Neither netlist carries diffusion areas or wiring, so junction and routing "
        "capacitance are absent from both.",
        "",
        "## 2. Results",
        "",
        "The delays and energy are taken from the second input cycle. The energy is the "
        "whole charge drawn from the supply of the cell under test over one full input cycle, "
        "times VDD, with nothing subtracted. It contains the charging of the output node and "
        "the FO4 inputs, crowbar current and the leakage of that cell for the whole period, "
        "and the leakage share is estimated from the two static currents. Leakage is the "
        "static supply current of the cell under test with its input held low or high.",
        "",
        "| Quantity | Unit | kisma__inv_1 | sky130_fd_sc_hd__inv_1 |",
        "|----------|------|-------------:|-----------------------:|",
    ]
    for label, unit, values in table:
        lines.append(f"| {label} | {unit} | {values[0]} | {values[1]} |")

    lines += [
        "",
        "## 3. Hand check of the fall delay",
        "",
        "The fall delay is estimated as C x VDD/2 / I. C is the charge that leaves the four "
        "load inputs during the output fall, divided by VDD (the drain capacitance of the "
        "cell under test itself is left out). I is the pull-down current of a spare copy "
        "with its input at VDD and its output held at VDD/2.",
        "",
        "| Cell | C (fF) | I (nA) | Estimate (ns) | Simulated (ns) | Simulated / estimate |",
        "|------|-------:|-------:|--------------:|---------------:|---------------------:|",
    ]
    for cell in cells:
        values = results[cell]
        capacitance = abs(values["q_load"]) / VDD
        estimate = capacitance * VDD / 2 / values["i_pull_down"]
        lines.append(f"| {cell} | {1e15 * capacitance:.2f} | {1e9 * values['i_pull_down']:.2f} | "
                     f"{1e9 * estimate:.1f} | {1e9 * values['t_fall']:.1f} | "
                     f"{values['t_fall'] / estimate:.2f} |")
    kit = results[cells[1]]
    lines += [
        "",
        "The simulated delay is longer than the estimate mainly because the input is a "
        "ramp, not a step, so the pull-down device reaches full drive only part-way "
        "through the transition while the pull-up still conducts. The gap is wider for "
        f"the kit cell, whose input takes {1e6 * kit['slew_a_rise']:.1f} us to rise against "
        f"a fall delay of {1e6 * kit['t_fall']:.1f} us.",
    ]
    path.write_text("\n".join(lines) + "\n")


# ---- main ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default=str(inv_1_dc.CELL_SPICE))
    parser.add_argument("--work", default="/tmp/sizing/fo4")
    parser.add_argument("--out", default=str(HERE))
    args = parser.parse_args()

    size = drawn_size(args.schematic)
    work = pathlib.Path(args.work)
    start = time.time()
    with concurrent.futures.ThreadPoolExecutor(len(CELLS)) as pool:
        jobs = [pool.submit(characterise, cell, half, size, work) for cell, _, _, half in CELLS]
        results = dict(job.result() for job in jobs)
    for cell, values in results.items():
        print(f"{cell:24s} {values['runs']} runs {values['wall']:6.1f} s  half period {values['half']:g} s")
    print(f"total wall {time.time() - start:.1f} s")
    write_report(pathlib.Path(args.out) / "kit_compare.md", results, size)


if __name__ == "__main__":
    main()
