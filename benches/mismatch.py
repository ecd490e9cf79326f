#!/usr/bin/env python3
# ======================================================================
# mismatch.py               hold and switch counts under mismatch
# ======================================================================

# Each session holds several copies of the cell. The kit draws every
# device's mismatch as its subcircuit is expanded, so the copies differ
# from one another, and the session's seed fixes the draws. Each session
# ends with an operating point of the same copies, which must agree with
# the transient's settled levels.

import argparse
import concurrent.futures
import dataclasses
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import dc_sizing  # noqa: E402
import spice  # noqa: E402
from spice import StudyError  # noqa: E402

LOAD = "kisma__inv_1"
VALUES = "values.txt"
SHARE = 0.10
CROSS_TOLERANCE = 0.005
EDGE_SEGMENTS = 20
STEP_LIMIT = 400

# Hold per state, long against the settling of a node that leakage alone
# drives (about 20 us at fs_025C_0v40 for 2 fF and 40 pA)
HOLD = {
    "tt_025C_0v40": 200e-6,
    "ss_n40C_0v40": 40e-3,
    "ff_125C_0v40": 20e-6,
    "sf_025C_0v40": 2e-3,
    "fs_025C_0v40": 2e-3,
}
# edge time, as a share of the hold
EDGE_FRACTION = 1 / 100

# Schmitt ramp per direction, in holds; slow enough that the input moves
# well under a millivolt during the cell's own delay
RAMP_HOLDS = 10


class MismatchError(StudyError):
    pass


# ---------------------------------------------------------------- corner
@dataclasses.dataclass(frozen=True)
class Corner:
    label: str
    process: str
    temp: int
    vdd: float
    options: str
    mismatch: bool = True

    @property
    def section(self):
        return f"{self.process}_mm" if self.mismatch else self.process

    @property
    def hold(self):
        if self.label not in HOLD:
            raise MismatchError(f"no hold time is set for {self.label}")
        return HOLD[self.label]


def corner(label, config=spice.CONFIG, mismatch=True):
    for _, process, temp, vdd in spice.corners(config):
        if dc_sizing.stretch_label(process, temp, vdd) == label:
            return Corner(label, process, temp, vdd, spice.spice_options(config), mismatch)
    raise MismatchError(f"{label} is not a corner of {config}")


def head(title, where):
    return [
        f"* {title}, {where.section} {where.temp}C {where.vdd:.2f}V",
        f".lib {spice.model_library()} {where.section}",
        f".options {where.options}",
        f".temp {where.temp}",
        "",
    ]


def subckt_names(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MismatchError(f"{path} is missing")
    names = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.append(words[1])
    return names


def netlists(cell, netlist, load):
    """The cell's and the load's netlist files, each checked for its subcircuit."""
    for path, name in ((netlist, cell), (load, LOAD)):
        if name not in subckt_names(path):
            raise MismatchError(f"{path} holds no subcircuit {name}")
    return [pathlib.Path(netlist).resolve(), pathlib.Path(load).resolve()]


def pwl(start, changes, vdd, hold):
    """pwl() text of a level that flips at the given times in holds."""
    return spice.pwl(start, changes, vdd, hold, EDGE_FRACTION, EDGE_SEGMENTS, "holds")


# ---------------------------------------------------------------- flop
# Clear at both clock levels, then each held state with D at the other
# level. Times in holds; a check reads just before the next event.
FLOP_CLOCK = [(1, 1), (2, 0), (5, 1), (7, 0), (8, 1)]
FLOP_DATA = [(4, 1), (6, 0), (9, 1)]
FLOP_RESET = [(3, 1)]
FLOP_CHECKS = [
    # time  CLK  Q  state
    (1,     0,   0, "clear, CLK low"),
    (2,     1,   0, "clear, CLK high"),
    (5,     0,   0, "hold 0, CLK low, D high"),
    (7,     1,   1, "hold 1, CLK high, D low"),
    (8,     0,   1, "hold 1, CLK low, D low"),
    (10,    1,   0, "hold 0, CLK high, D high"),
]
FLOP_END = 10
FLOP_NETS = ("q", "clkn", "clkp")
CLEAR_CHECKS = 2
EARLY = 0.01


def flop_probe(k, net):
    return f"v(q{k})" if net == "q" else f"v(xs{k}.{net})"


def flop_expected(check, net):
    _, clock, q, _ = check
    return {"q": q, "clkn": 1 - clock, "clkp": clock}[net]


def flop_circuit(cell, files, count, where):
    vdd, hold = where.vdd, where.hold
    lines = head(f"{cell} held states, {count} mismatch samples", where)
    lines += [f".include {path}" for path in files]
    lines += [
        "",
        f"vpwr vpwr 0 {vdd}",
        f"vclk clk 0 dc 0 {pwl(0, FLOP_CLOCK, vdd, hold)}",
        f"vd d 0 dc 0 {pwl(0, FLOP_DATA, vdd, hold)}",
        f"vrb rb 0 dc 0 {pwl(0, FLOP_RESET, vdd, hold)}",
        "",
    ]
    for k in range(count):
        lines.append(f"xs{k} clk d rb 0 0 vpwr vpwr q{k} {cell}")
        lines.append(f"xl{k} q{k} 0 0 vpwr vpwr y{k} {LOAD}")
    return circuit_text(lines)


def flop_control(count, where):
    """The transient, then the two clear states again by operating point."""
    vdd, hold = where.vdd, where.hold
    limit = hold / STEP_LIMIT
    control = [f"tran {limit:.6g} {FLOP_END * hold:.9g} 0 {limit:.6g}"]
    names = []
    for k in range(count):
        for index, check in enumerate(FLOP_CHECKS):
            at = (check[0] - EARLY) * hold
            for net in FLOP_NETS:
                control.append(f"meas tran {net}_{k}_{index} find {flop_probe(k, net)} "
                               f"at={at:.9g}")
                names.append(f"{net}_{k}_{index}")
    control += written(names)
    for index, check in enumerate(FLOP_CHECKS[:CLEAR_CHECKS]):
        control += [f"alter vclk dc={check[1] * vdd}", "op"]
        names = []
        for k in range(count):
            for net in FLOP_NETS:
                control.append(f"let op{net}_{k}_{index} = {flop_probe(k, net)}")
                names.append(f"op{net}_{k}_{index}")
        control += written(names, append=True)
    return control


def flop_levels(values, count, checks, where, prefix=""):
    """Per sample, per check, per net: the level read, every one required."""
    levels = []
    for k in range(count):
        sample = []
        for index in range(len(checks)):
            row = {}
            for net in FLOP_NETS:
                row[net] = level(values, f"{prefix}{net}_{k}_{index}", where)
            sample.append(row)
        levels.append(sample)
    return levels


def flop_judge(levels, vdd, checks=FLOP_CHECKS, share=SHARE):
    """Per sample: the worst distance from the expected rail over VDD, and where; fails over share."""
    results = []
    for sample in levels:
        worst, where = -1.0, None
        for check, row in zip(checks, sample):
            for net in FLOP_NETS:
                distance = abs(row[net] - flop_expected(check, net) * vdd) / vdd
                if distance > worst:
                    worst, where = distance, f"{net}, {check[3]}"
        results.append({"worst": worst, "where": where, "fails": worst > share})
    return results


def flop_chunk(values, count, where):
    levels = flop_levels(values, count, FLOP_CHECKS, where)
    clear = flop_levels(values, count, FLOP_CHECKS[:CLEAR_CHECKS], where, prefix="op")
    gap = max(abs(a[net] - b[net]) for tran, dc in zip(levels, clear)
              for a, b in zip(tran, dc) for net in FLOP_NETS) / where.vdd
    return flop_judge(levels, where.vdd), gap


# ---------------------------------------------------------------- Schmitt
# A rises from 0 to VDD over RAMP_HOLDS holds, holds, falls back and holds
def switch_times(hold):
    rise0 = hold
    rise1 = rise0 + RAMP_HOLDS * hold
    fall0 = rise1 + hold
    fall1 = fall0 + RAMP_HOLDS * hold
    return rise0, rise1, fall0, fall1, fall1 + hold


def switch_circuit(cell, files, count, where):
    vdd = where.vdd
    rise0, rise1, fall0, fall1, end = switch_times(where.hold)
    lines = head(f"{cell} switching, {count} mismatch samples", where)
    lines += [f".include {path}" for path in files]
    lines += [
        "",
        f"vpwr vpwr 0 {vdd}",
        f"va a 0 dc 0 pwl(0 0 {rise0:.9g} 0 {rise1:.9g} {vdd} {fall0:.9g} {vdd} "
        f"{fall1:.9g} 0 {end:.9g} 0)",
        "",
    ]
    for k in range(count):
        lines.append(f"xs{k} a 0 0 vpwr vpwr y{k} {cell}")
        lines.append(f"xl{k} y{k} 0 0 vpwr vpwr z{k} {LOAD}")
    # Y starts high, and the operating point with A at VDD starts from there
    lines.append(".nodeset " + " ".join(f"v(y{k})={vdd}" for k in range(count)))
    return circuit_text(lines)


def switch_control(count, where):
    """The slow ramp up and down, then A at VDD again by operating point."""
    vdd, hold = where.vdd, where.hold
    rise0, _, fall0, _, end = switch_times(hold)
    limit = hold / STEP_LIMIT
    control = [f"tran {limit:.6g} {end:.9g} 0 {limit:.6g}"]
    names = []
    for k in range(count):
        control += [
            f"let up_{k} = -1",
            f"let down_{k} = -1",
            f"meas tran low_{k} find v(y{k}) at={rise0 - EARLY * hold:.9g}",
            f"meas tran high_{k} find v(y{k}) at={fall0 - EARLY * hold:.9g}",
            f"meas tran back_{k} find v(y{k}) at={end - EARLY * hold:.9g}",
            f"meas tran up_{k} find v(a) when v(y{k})={vdd / 2} fall=1",
            f"meas tran down_{k} find v(a) when v(y{k})={vdd / 2} rise=1",
        ]
        names += [f"{what}_{k}" for what in ("low", "high", "back", "up", "down")]
    control += written(names) + [f"alter va dc={vdd}", "op"]
    for k in range(count):
        control.append(f"let ophigh_{k} = v(y{k})")
    return control + written([f"ophigh_{k}" for k in range(count)], append=True)


def switch_levels(values, count, where):
    found = []
    for k in range(count):
        row = {what: level(values, f"{what}_{k}", where)
               for what in ("low", "high", "back", "ophigh")}
        for what in ("up", "down"):
            name = f"{what}_{k}"
            if name not in values:
                raise MismatchError(f"ngspice gave no {name}")
            # a crossing that was never found keeps its preset of -1
            row[what] = None if values[name] == -1 else values[name]
            if row[what] is not None and not 0 <= row[what] <= where.vdd:
                raise MismatchError(f"{what}_{k} is {row[what]:.4g} V, outside the ramp")
        found.append(row)
    return found


def switch_judge(levels, vdd, share=SHARE):
    """A sample fails unless Y starts high, falls on the rise of A and rises again on its fall."""
    results = []
    for row in levels:
        distance = {"Y high before the rise": (vdd - row["low"]) / vdd,
                    "Y low after the rise": row["high"] / vdd,
                    "Y high after the fall": (vdd - row["back"]) / vdd}
        where = max(distance, key=distance.get)
        worst = distance[where]
        fails = worst > share or row["up"] is None or row["down"] is None
        if row["up"] is None:
            where = "Y never crosses VDD/2 on the rise"
        elif row["down"] is None:
            where = "Y never crosses VDD/2 on the fall"
        results.append({"worst": worst, "where": where, "fails": fails,
                        "up": row["up"], "down": row["down"]})
    return results


def switch_chunk(values, count, where):
    levels = switch_levels(values, count, where)
    gap = max(abs(row["high"] - row["ophigh"]) for row in levels) / where.vdd
    return switch_judge(levels, where.vdd), gap


BENCHES = {
    "kisma__dfrlc_1": (flop_circuit, flop_control, flop_chunk),
    "kisma__stinv_1": (switch_circuit, switch_control, switch_chunk),
}
SAMPLES = {"kisma__dfrlc_1": 30, "kisma__stinv_1": 240}
CHUNK = 10


# ---------------------------------------------------------------- runs
def circuit_text(lines):
    return "\n".join(lines + [".end"]) + "\n"


def written(names, append=False, per_line=16):
    """Control lines that print the named values of the current plot into VALUES.

    The values go to a file of their own, because ngspice's notes on
    stderr can land inside a buffered stdout line of the log.
    """
    lines = []
    for start in range(0, len(names), per_line):
        arrow = ">" if start == 0 and not append else ">>"
        lines.append(f"print {' '.join(names[start:start + per_line])} {arrow} {VALUES}")
    return lines


def level(values, name, where):
    if name not in values:
        raise MismatchError(f"ngspice gave no {name}")
    value = values[name]
    if not -0.05 * where.vdd <= value <= 1.05 * where.vdd:
        raise MismatchError(f"{name} is {value:.4g} V, outside the supply")
    return value


def failures_of(text):
    """Failure lines of a log; a measure that finds no crossing is judged by its absence."""
    return [line.strip() for line in text.splitlines()
            if spice.FAILURE.search(line) and "meas" not in line.lower()]


def run(folder, circuit, control, seed):
    """One session that seeds the generator, then reads the circuit and runs the control lines.

    setseed must come before the circuit is read, because the kit makes its
    draws as the circuit is read. rndseed in .spiceinit leaves them
    unrepeatable from one run to the next.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.cir").write_text(circuit)
    runner = ["* mismatch run, seed and circuit", ".control", f"setseed {seed}",
              "source circuit.cir"] + control + ["quit", ".endc", ".end"]
    spice.run_ngspice(folder, "\n".join(runner) + "\n", raw_name=None, outputs=(VALUES,),
                      failures=failures_of)
    values = spice.measurements((folder / VALUES).read_text(errors="replace"))
    if not values:
        raise MismatchError(f"{folder}: ngspice printed no value")
    return values


def chunks(samples, size, seed):
    """(first sample, count, seed) of each session; every session has a seed of its own."""
    if samples < 1 or size < 1:
        raise MismatchError("samples and the chunk size must be at least 1")
    return [(first, min(size, samples - first), seed + index)
            for index, first in enumerate(range(0, samples, size))]


def bench(cell, files, where, samples, size, seed, work, jobs, kind=None):
    """Results of every sample in order, and the largest transient to operating point gap.

    kind names the bench when the cell is a renamed copy of a library cell.
    """
    kind = kind or cell
    if kind not in BENCHES:
        raise MismatchError(f"no mismatch bench for {kind}")
    make_circuit, make_control, judge = BENCHES[kind]

    def one(part):
        first, count, chunk_seed = part
        folder = work / f"seed_{chunk_seed}"
        values = run(folder, make_circuit(cell, files, count, where),
                     make_control(count, where), chunk_seed)
        try:
            results, gap = judge(values, count, where)
        except MismatchError as error:
            raise MismatchError(f"{folder}: {error}") from None
        for k, result in enumerate(results):
            result.update(sample=first + k, seed=chunk_seed, copy=k)
        return results, gap

    parts = chunks(samples, size, seed)
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        found = list(pool.map(one, parts))
    results = [result for part, _ in found for result in part]
    gap = max(gap for _, gap in found)
    if gap > CROSS_TOLERANCE:
        raise MismatchError(f"the transient and the operating point differ by "
                            f"{100 * gap:.2f} % of VDD (limit {100 * CROSS_TOLERANCE:g} %)")
    return results, gap


# ---------------------------------------------------------------- report
def summary(cell, where, samples, size, seed, results, gap):
    failing = [r for r in results if r["fails"]]
    worst = max(results, key=lambda r: r["worst"])
    last = seed + len(chunks(samples, size, seed)) - 1
    lines = [f"cell            = {cell}",
             f"commit          = {spice.git_commit()}",
             f"corner          = {where.label} ({where.section})",
             f"samples         = {samples}, {size} a session, seeds {seed} to {last}",
             f"failing         = {len(failing)}",
             f"worst_frac      = {worst['worst']:.4f}",
             f"worst_sample    = {worst['sample']} ({worst['where']})",
             f"cross_gap_frac  = {gap:.5f}"]
    ups = [r["up"] for r in results if r.get("up") is not None and not r["fails"]]
    downs = [r["down"] for r in results if r.get("down") is not None and not r["fails"]]
    if ups and downs:
        lines += [f"ramp_rise_max_v = {max(ups):.4f}", f"ramp_fall_min_v = {min(downs):.4f}"]
    for r in failing:
        lines.append(f"fails sample {r['sample']} (seed {r['seed']}, copy {r['copy']}): "
                     f"{r['where']}, {100 * r['worst']:.1f} % of VDD")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold and switch counts of a cell under mismatch")
    parser.add_argument("cell", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="fs_025C_0v40")
    parser.add_argument("--samples", type=int, help="default: the cell's own count")
    parser.add_argument("--chunk", type=int, default=CHUNK, help="samples a session")
    parser.add_argument("--seed", type=int, default=1, help="seed of the first session")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--load", default=str(ROOT / "build" / "extracted" / f"{LOAD}.spice"))
    parser.add_argument("--config", default=str(spice.CONFIG))
    parser.add_argument("--work", default=str(ROOT / "build" / "mismatch"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--nominal", action="store_true",
                        help="the corner's own section, without mismatch")
    args = parser.parse_args(argv)
    samples = args.samples if args.samples is not None else SAMPLES[args.cell]
    try:
        netlist = args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice"
        files = netlists(args.cell, netlist, args.load)
        where = corner(args.corner, args.config, mismatch=not args.nominal)
        work = pathlib.Path(args.work) / f"{args.cell}_{where.section}_{where.label}"
        results, gap = bench(args.cell, files, where, samples, args.chunk, args.seed,
                             work, args.jobs)
    except StudyError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2
    print("\n".join(summary(args.cell, where, samples, args.chunk, args.seed, results, gap)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
