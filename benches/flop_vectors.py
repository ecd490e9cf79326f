#!/usr/bin/env python3
# ======================================================================
# flop_vectors.py           flop logic vectors at a bounded time step
# ======================================================================

import argparse
import concurrent.futures
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import spice  # noqa: E402

PINS = ("CLK", "D", "RESET_B")
SHARE = 0.1
SAMPLE = 0.9


class VectorError(Exception):
    pass


# ---------------------------------------------------------------- vectors
def cell_table(config, cell):
    """The [[cell]] table of the configuration that names cell."""
    for table in spice.load_toml(config).get("cell", []):
        if table.get("name") == cell:
            return table
    raise VectorError(f"{config} has no [[cell]] for {cell}")


def levels(rows):
    """Input levels after each vector; every input starts at 0."""
    state = dict.fromkeys(PINS, 0)
    found = []
    for row in rows:
        words = str(row).lstrip("?").replace(",", " ").split()
        if not words:
            raise VectorError(f"vector '{row}' sets no input")
        for word in words:
            pin, _, level = word.partition("=")
            if pin not in state or level not in ("0", "1"):
                raise VectorError(f"vector '{row}' holds '{word}'; write PIN=0 or PIN=1 of {' '.join(PINS)}")
            state[pin] = int(level)
        found.append(dict(state))
    return found


def expected(steps):
    """Q after each step: a rising CLK takes D, RESET_B low clears and wins.

    None marks a step before the first clear or capture. A step that moves
    CLK and D together has no defined result, so it is refused.
    """
    before = dict.fromkeys(PINS, 0)
    state = None
    result = []
    for at, now in enumerate(steps):
        if now["CLK"] != before["CLK"] and now["D"] != before["D"]:
            raise VectorError(f"step {at} moves CLK and D together")
        if now["RESET_B"] == 0:
            state = 0
        elif before["CLK"] == 0 and now["CLK"] == 1:
            state = now["D"]
        result.append(state)
        before = now
    return result


# ---------------------------------------------------------------- deck
def waveforms(steps, step, edge, vdd):
    """PWL points of each input: each change starts where its vector does."""
    points = {pin: [(0.0, 0.0)] for pin in PINS}
    last = dict.fromkeys(PINS, 0)
    for at, now in enumerate(steps):
        start = at * step
        for pin in PINS:
            if now[pin] != last[pin]:
                points[pin].append((start, last[pin] * vdd))
                points[pin].append((start + edge, now[pin] * vdd))
                last[pin] = now[pin]
    return points


def deck(cell, netlist, corner, options, steps, step, edge, max_step, load):
    label, lib, temp, vdd = corner
    points = waveforms(steps, step, edge, vdd)
    lines = [f"* {cell} logic vectors, {lib} {temp}C {vdd:.2f}V",
             f".lib {spice.model_library()} {lib}",
             f".options {options}",
             f".temp {temp}",
             f".include {netlist}",
             "",
             f"vpwr vpwr 0 {vdd}"]
    for pin in PINS:
        text = " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points[pin])
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({text})")
    lines += [f"xdut clk d reset_b 0 0 vpwr vpwr q {cell}",
              f"cload q 0 {load:g}",
              "", ".control",
              f"tran {max_step / 10:.6g} {len(steps) * step:.9g} 0 {max_step:.6g}"]
    lines += [f"meas tran q{at} find v(q) at={(at + SAMPLE) * step:.9g}" for at in range(len(steps))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- judging
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def samples(log, count):
    """Q at each step from the meas lines of the log, all of them present."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*q(\d+)\s*=\s*(\S+)", line)
        if not match:
            continue
        if not re.fullmatch(NUMBER, match.group(2)):
            raise VectorError(f"meas q{match.group(1)} gives '{match.group(2)}', not a number")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise VectorError(f"meas q{match.group(1)} is not finite")
        found[int(match.group(1))] = value
    missing = [at for at in range(count) if at not in found]
    if missing:
        raise VectorError(f"the log holds no Q for step(s) {', '.join(map(str, missing[:5]))}")
    return [found[at] for at in range(count)]


def judge(values, wanted, vdd):
    """Steps where Q is not within SHARE of the rail that wanted names."""
    wrong = []
    for at, (volts, level) in enumerate(zip(values, wanted)):
        if level is None:
            continue
        good = volts <= SHARE * vdd if level == 0 else volts >= (1 - SHARE) * vdd
        if not good:
            wrong.append((at, volts, level))
    if not any(level is not None for level in wanted):
        raise VectorError("no step has a known Q, so nothing was judged")
    return wrong


# ---------------------------------------------------------------- runs
def run_corner(args, corner, steps, wanted, step, options, max_step, folder):
    text = deck(args.cell, pathlib.Path(args.netlist).resolve(), corner, options, steps,
                step, args.edge_us * 1e-6, max_step, args.load_ff * 1e-15)
    wall, log = spice.run_ngspice(folder, text, raw_name=None)
    values = samples(log, len(steps))
    return values, judge(values, wanted, corner[3]), wall


def classes(values, vdd):
    """Each sample as 0, 1 or None (between the limits)."""
    return [0 if volts <= SHARE * vdd else 1 if volts >= (1 - SHARE) * vdd else None
            for volts in values]


def converged(coarse, fine, vdd):
    """Steps whose level changes when the time step is cut."""
    return [at for at, (a, b) in enumerate(zip(classes(coarse, vdd), classes(fine, vdd))) if a != b]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(spice.CONFIG))
    parser.add_argument("--cell", default="kisma__dfrlc_1")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--work", default="build/flop_vectors")
    parser.add_argument("--corner", action="append", help="process label (default: all)")
    parser.add_argument("--edge-us", type=float, default=25.0)
    parser.add_argument("--max-step-ns", type=float, default=200.0)
    parser.add_argument("--repeat", action="append", default=[],
                        help="corner rerun at a quarter of the time step, which must agree")
    parser.add_argument("--load-ff", type=float, default=1.0)
    parser.add_argument("--jobs", type=int, default=5)
    args = parser.parse_args(argv)

    try:
        if not pathlib.Path(args.netlist).is_file():
            raise VectorError(f"{args.netlist} is missing")
        table = cell_table(args.config, args.cell)
        if "vectors" not in table or "step_ns" not in table:
            raise VectorError(f"the [[cell]] of {args.cell} needs vectors and step_ns")
        steps = levels(table["vectors"])
        wanted = expected(steps)
        step = float(table["step_ns"]) * 1e-9
        options = spice.spice_options(args.config)
        corners = spice.corners(args.config)
        labels = {corner[0] for corner in corners}
        unknown = sorted(set(args.corner or []) - labels) + sorted(set(args.repeat) - labels)
        if unknown:
            raise VectorError(f"no corner {', '.join(unknown)} in {args.config}")
        if args.corner:
            corners = [corner for corner in corners if corner[0] in args.corner]
    except (VectorError, spice.StudyError) as error:
        print(f"flop_vectors: {error}", file=sys.stderr)
        return 2

    failed = 0
    work = pathlib.Path(args.work)
    max_step = args.max_step_ns * 1e-9
    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
        runs = {corner: pool.submit(run_corner, args, corner, steps, wanted, step, options,
                                    max_step, work / corner[0])
                for corner in corners}
        repeats = {corner: pool.submit(run_corner, args, corner, steps, wanted, step, options,
                                       max_step / 4, work / f"{corner[0]}_fine")
                   for corner in corners if corner[0] in args.repeat}
        for corner, future in runs.items():
            label, _, temp, vdd = corner
            try:
                values, wrong, wall = future.result()
                if corner in repeats:
                    fine, _, fine_wall = repeats[corner].result()
                    moved = converged(values, fine, vdd)
                    if moved:
                        raise VectorError(f"Q at step(s) {', '.join(map(str, moved[:5]))} changes when "
                                          f"the time step is cut to {args.max_step_ns / 4:g} ns")
                    wall += fine_wall
            except (VectorError, spice.StudyError) as error:
                print(f"ERROR {label} {temp}C: {error}")
                failed += 1
                continue
            judged = sum(level is not None for level in wanted)
            if wrong:
                at, volts, level = wrong[0]
                print(f"FAIL  {label} {temp}C: {len(wrong)} of {judged} steps differ; first at step "
                      f"{at}, Q {volts:.3f} V where {level} is wanted ({wall:.0f} s)")
                failed += 1
            else:
                again = " and at a quarter of the time step" if corner in repeats else ""
                print(f"PASS  {label} {temp}C: {judged} steps agree{again} ({wall:.0f} s)")
    print(f"{len(corners) - failed} of {len(corners)} corners pass "
          f"(step {step * 1e3:g} ms, edge {args.edge_us:g} us, max time step {args.max_step_ns:g} ns)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
