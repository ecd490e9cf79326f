#!/usr/bin/env python3
# ======================================================================
# hysteresis.py             switching points from the hysteresis sweeps
# ======================================================================

import argparse
import math
import os
import pathlib
import sys


class SweepError(Exception):
    pass


# ---------------------------------------------------------------- reading
def read_sweep(path):
    """Input and output columns of one wrdata file, every line checked."""
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path} cannot be read: {error}") from None
    if not text.strip():
        raise SweepError(f"{path} is empty")

    # wrdata ends every line, so a missing last newline is a cut file
    if not text.endswith("\n"):
        raise SweepError(f"{path} is truncated: its last line is not complete")

    # names line of set wr_vecnames
    lines = text.splitlines()
    first = lines[0].split()
    start = 1
    if len(first) == 2 and first[0] == "v-sweep" and number(first[1]) is None:
        lines = lines[1:]
        start = 2

    inputs, outputs = [], []
    for index, line in enumerate(lines, start):
        words = line.split()
        values = [number(word) for word in words]
        if len(words) != 2 or None in values:
            raise SweepError(f"{path}:{index}: expected two numbers, found '{line.strip()}'")
        inputs.append(values[0])
        outputs.append(values[1])
    if len(inputs) < 2:
        raise SweepError(f"{path} holds {len(inputs)} point(s), too few for a sweep")
    return inputs, outputs


def number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def supply(text):
    value = number(text)
    if value is None or value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a supply in volts")
    return value


# ---------------------------------------------------------------- checks
def check_sweep(path, inputs, start, end):
    """The input moves one way only and covers start to end."""
    direction = 1 if end > start else -1
    for index in range(1, len(inputs)):
        if (inputs[index] - inputs[index - 1]) * direction <= 0:
            sense = "rising" if direction > 0 else "falling"
            raise SweepError(f"{path}: input is not {sense} at point {index + 1} "
                             f"({inputs[index - 1]:.6g} V then {inputs[index]:.6g} V)")

    steps = sorted(abs(inputs[index] - inputs[index - 1]) for index in range(1, len(inputs)))
    step = steps[len(steps) // 2]
    if abs(inputs[0] - start) > step / 2:
        raise SweepError(f"{path}: sweep starts at {inputs[0]:.6g} V, not at {start:.6g} V")

    # A step that does not divide the span stops at the last whole step
    # short of the end, so the end may fall short by less than one step.
    short = (end - inputs[-1]) * direction
    if short >= step or short < -step / 2:
        raise SweepError(f"{path}: sweep ends at {inputs[-1]:.6g} V, not at {end:.6g} V "
                         f"(step {step:.3g} V)")


def crossing(path, inputs, outputs, level):
    """Input at the one place where the output crosses level."""
    places = [index for index in range(1, len(outputs))
              if (outputs[index] >= level) != (outputs[index - 1] >= level)]
    if not places:
        raise SweepError(f"{path}: output never crosses {level:.6g} V "
                         f"(it stays within {min(outputs):.6g} to {max(outputs):.6g} V)")
    if len(places) > 1:
        where = ", ".join(f"{inputs[index]:.6g}" for index in places[:5])
        raise SweepError(f"{path}: output crosses {level:.6g} V {len(places)} times "
                         f"(near {where} V)")

    index = places[0]
    x0, x1 = inputs[index - 1], inputs[index]
    y0, y1 = outputs[index - 1], outputs[index]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


# ---------------------------------------------------------------- figures
def switching_points(folder, cell, vdd):
    """Rising and falling switching points of one cell, in volts."""
    points = {}
    for name, start, end in (("up", 0.0, vdd), ("down", vdd, 0.0)):
        path = folder / f"{cell}_{name}.txt"
        inputs, outputs = read_sweep(path)
        check_sweep(path, inputs, start, end)
        points[name] = crossing(path, inputs, outputs, vdd / 2)
    return points["up"], points["down"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hysteresis of each named cell, in mV.")
    parser.add_argument("cells", nargs="+", help="cell names as in the deck, e.g. stinv_1")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the sweep files (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=supply, default=None,
                        help="supply in volts (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    if not args.dir:
        parser.error("no folder: give --dir or set SIGNOFF_DIR")
    vdd = args.vdd
    if vdd is None:
        try:
            vdd = supply(os.environ.get("SIGNOFF_VDD", ""))
        except argparse.ArgumentTypeError as error:
            parser.error(f"SIGNOFF_VDD: {error}")

    failed = False
    for cell in args.cells:
        try:
            rise, fall = switching_points(pathlib.Path(args.dir), cell, vdd)
        except SweepError as error:
            print(f"hysteresis.py: {cell}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{cell}_rise_mv = {rise * 1e3:.3f}")
        print(f"{cell}_fall_mv = {fall * 1e3:.3f}")
        print(f"{cell}_mv = {(rise - fall) * 1e3:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
