# ======================================================================
# dc_sizing.py              DC sizing sweep of a cell over corners
# ======================================================================

import argparse
import concurrent.futures
import csv
import heapq
import pathlib
import sys
import time

import numpy as np

# keep the study folder free of bytecode
sys.dont_write_bytecode = True
import fo4
import gates
import gates_report
import mec
import spice
from spice import StudyError

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
INVERTER = "kisma__inv_1"
CELL_SPICE = ROOT / "cells" / INVERTER / f"{INVERTER}.spice"
NUMBERS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}
NFET, PFET, LENGTH = gates.NFET, gates.PFET, gates.LENGTH
MAX_JOBS = 4
STEPS = 400
SEARCH_TOLERANCE_MV = 0.5


def stretch_label(lib, temp, vdd):
    degrees = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
    return f"{lib}_{degrees}C_{vdd:.2f}".replace(".", "v")


def side_by_side(jobs, work, count):
    """Run work over jobs with at most count sessions at a time, in submission order."""
    with concurrent.futures.ThreadPoolExecutor(min(count, MAX_JOBS)) as pool:
        return list(pool.map(work, jobs))


# ======================================================================
# kisma__inv_1
# ======================================================================

# ---- candidate sizings -----------------------------------------------------

WN_RANGE = (0.42, 0.80)
WP_SINGLE_RANGE = (0.42, 2.20)
WP_FINGER_RANGE = (0.42, 1.10)


def candidates(wn_step, wp_step):
    """(wn_finger, wp_total, wp_fingers) for every layout the cell allows."""
    sizes = []
    for wn in gates.widths(*WN_RANGE, wn_step):
        for wp in gates.widths(*WP_SINGLE_RANGE, wp_step):
            sizes.append((wn, wp, 1))
        for wp_finger in gates.widths(*WP_FINGER_RANGE, wp_step):
            sizes.append((wn, round(2 * wp_finger, 3), 2))
    return sizes


def drawn_size(path=CELL_SPICE, cell=INVERTER):
    """Finger widths in um of the nFET and pFET instances of a netlist."""
    fingers = gates.read_devices(path, cell)
    nfet = [finger[6] for finger in fingers if finger[5] == NFET]
    pfet = [finger[6] for finger in fingers if finger[5] == PFET]
    if not nfet or not pfet:
        raise StudyError(f"{path}: no {NFET} or no {PFET} instance")
    return nfet, pfet


# ---- deck ------------------------------------------------------------------

def dc_deck(lib, temp, vdd, options, sizes):
    lines = [
        f"* {INVERTER} DC transfer, {lib} {temp}C {vdd:.2f}V, {len(sizes)} sizings",
        f".lib {spice.model_library()} {lib}",
        f".options {options}",
        f".temp {temp}",
        "",
        f"vpwr vpwr 0 {vdd}",
        "vin  a    0 0",
        "",
    ]
    for index, (wn, wp, wp_fingers) in enumerate(sizes):
        out = f"y{index}"
        for finger in "ab":
            lines.append(f"xn{index}{finger} {out} a 0 0 {NFET} w={wn:.3f} l={LENGTH}")
        for finger in "ab"[:wp_fingers]:
            lines.append(f"xp{index}{finger} {out} a vpwr vpwr {PFET} "
                         f"w={wp / wp_fingers:.3f} l={LENGTH}")
    lines.append("")
    lines += save_lines(["v(a)"] + [f"v(y{index})" for index in range(len(sizes))])
    lines += sweep_lines(vdd)
    return "\n".join(lines) + "\n"


def save_lines(names):
    return [".save " + " ".join(names[start:start + 16]) for start in range(0, len(names), 16)]


def sweep_lines(vdd):
    return [
        "",
        ".control",
        f"dc vin 0 {vdd} {vdd / STEPS:.6g}",
        "set filetype=binary",
        "write dc.raw",
        "quit",
        ".endc",
        ".end",
    ]


# ---- run one corner --------------------------------------------------------

def run_inverter_corner(corner, sizes, options, work):
    label, lib, temp, vdd = corner
    folder = work / label
    wall, _ = spice.run_ngspice(folder, dc_deck(lib, temp, vdd, options, sizes))

    names = [f"v(y{index})" for index in range(len(sizes))]
    vin, vectors = spice.read_sweep(folder / "dc.raw", names, vdd, STEPS)
    rows = []
    for index, (wn, wp, wp_fingers) in enumerate(sizes):
        vout = vectors[names[index]]
        rows.append({
            "corner": label, "wn_finger": wn, "wp": wp, "wp_fingers": wp_fingers,
            "vdd": vdd, "vin": vin, "vout": vout,
            "vm_mv": 1e3 * mec.switching_point(vin, vout),
            "mec_mv": 1e3 * mec.mec(vin, vout),
        })
    return label, wall, rows


# ---- choice ----------------------------------------------------------------

def worst_corner(results, corners):
    worst = {}
    for label, _, _, _ in corners:
        for row in results[label]:
            key = (row["wn_finger"], row["wp"], row["wp_fingers"])
            worst[key] = min(worst.get(key, np.inf), row["mec_mv"])
    return worst


def choose_inverter(worst, tolerance_mv=1.0):
    best = max(worst.values())
    close = [key for key, value in worst.items() if value >= best - tolerance_mv]
    return min(close, key=lambda key: (key[1], -worst[key], key[2], key[0]))


# ---- reports ---------------------------------------------------------------

def write_full_csv(path, results, labels):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "wn_finger", "wp", "wp_fingers", "vm_mv", "mec_mv", "mec_frac"])
        for label in labels:
            for row in results[label]:
                writer.writerow([label, f"{row['wn_finger']:.3f}", f"{row['wp']:.3f}",
                                 row["wp_fingers"], f"{row['vm_mv']:.2f}", f"{row['mec_mv']:.2f}",
                                 f"{row['mec_mv'] / (1e3 * row['vdd']):.4f}"])


def write_short_csv(path, results, worst, chosen, labels, corners):
    """Best and picked pFET width for every nFET finger width and pFET finger count."""
    rows_by_key = {label: {(r["wn_finger"], r["wp"], r["wp_fingers"]): r for r in results[label]}
                   for label in labels}
    groups = sorted({(key[0], key[2]) for key in worst})
    lines = []
    for wn, wp_fingers in groups:
        group = {key: value for key, value in worst.items() if (key[0], key[2]) == (wn, wp_fingers)}
        best = max(group, key=group.get)
        picks = [choose_inverter(group)]
        if chosen in group and chosen not in picks:
            picks.append(chosen)
        for pick in picks:
            lines.append((wn, wp_fingers, best, pick))

    with open(path, "w", newline="") as handle:
        handle.write(f"# {path.name}, generated by study/sizing/dc_sizing.py, do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(["wn_finger", "wp_fingers", "best_wp", "best_mec_mv", "pick_wp",
                         "pick_mec_mv", "limit_corner"]
                        + [f"{label}_{name}" for label in labels for name in ("vm_mv", "mec_mv")]
                        + ["chosen"])
        for wn, wp_fingers, best, pick in lines:
            corner_rows = [rows_by_key[label][pick] for label in labels]
            limit = min(corners, key=lambda corner: rows_by_key[corner[0]][pick]["mec_mv"])[0]
            writer.writerow([f"{wn:.3f}", wp_fingers, f"{best[1]:.3f}", f"{worst[best]:.2f}",
                             f"{pick[1]:.3f}", f"{worst[pick]:.2f}", limit]
                            + [f"{row[name]:.2f}" for row in corner_rows
                               for name in ("vm_mv", "mec_mv")]
                            + [int(pick == chosen)])


def write_summary(path, results, chosen, worst, walls, steps, count, drawn, corners, low_supply,
                  minimum, jobs, command, commit):
    wn, wp, wp_fingers = chosen
    drawn_n, drawn_p = drawn
    drawn_pfet = " and ".join(f"{w:g}" for w in drawn_p)
    every = corners + [low_supply]
    pfet_layout = f"{wp:.2f} um" if wp_fingers == 1 else f"2 x {wp / 2:.2f} um"
    best_key = max(worst, key=worst.get)
    paired = max(value for key, value in worst.items() if key[2] == 2)
    near = [key[1] for key, value in worst.items()
            if key[0] == wn and key[2] == 1 and value >= worst[best_key] - 1.0]
    chosen_rows = {label: next(r for r in results[label]
                               if (r["wn_finger"], r["wp"], r["wp_fingers"]) == chosen)
                   for label, _, _, _ in every}
    limiting = min((label for label, _, _, _ in corners), key=lambda l: chosen_rows[l]["mec_mv"])

    lines = [
        f"<!-- {path.name}, generated by study/sizing/dc_sizing.py, do not edit -->",
        "",
        f"# {INVERTER} DC sizing",
        "",
        "## 1. Size",
        "",
        f"The sweep picks two parallel {NFET} fingers of W = {wn:.2f} um and a "
        f"{PFET} of W = {pfet_layout}, all with L = {LENGTH:.2f} um. "
        f"Among {count} sizings (nFET finger steps of {steps[0]:.2f} um, pFET finger "
        f"steps of {steps[1]:.2f} um, pFET as one or two fingers), the largest worst-corner "
        f"MEC at 0.40 V is {worst[best_key]:.1f} mV, at {best_key[0]:.2f} um nFET fingers "
        f"and a {best_key[1]:.2f} um pFET. The chosen size is the smallest pFET within 1 mV "
        f"of that and reaches {worst[chosen]:.1f} mV.",
        "",
        f"The layout holds nFET fingers of at most {max(drawn_n):g} um, so the cell as drawn "
        f"has {NUMBERS.get(len(drawn_n), len(drawn_n))} nFET fingers of W = {max(drawn_n):g} um "
        "and a pFET of "
        f"W = {drawn_pfet} um (`cells/{INVERTER}/{INVERTER}.spice`). The switching "
        "point and MEC of the drawn size, for both the schematic and the extracted netlist, "
        "are given in `inv_1_check.md`.",
        "",
        f"The {limiting} corner limits the margin. In this model library the {limiting} "
        f"section leaves the {NFET} as the weaker device, so VM rises to "
        f"{chosen_rows[limiting]['vm_mv']:.0f} mV there. The margin at {limiting} grows "
        "with nFET width, so the nFET fingers sit at their upper bound, while the pFET width "
        f"matters little (every pFET from {min(near):.2f} to {max(near):.2f} um is within "
        f"1 mV of the best). Two pFET fingers are worse at best {paired:.1f} mV, because "
        "the split pFET is stronger at that corner.",
        "",
        "## 2. Switching point and noise margin",
        "",
        "The table gives the switching point (VM, where Vout = Vin) and the MEC "
        "static noise margin of two identical inverters back to back for the size the "
        f"sweep picks ({wn:.2f} um nFET fingers). "
        f"The required MEC is at least {minimum:.2f} VDD at every 0.40 V corner.",
        "",
        "| Corner | Temp (C) | VDD (V) | VM (mV) | MEC (mV) | MEC / VDD | Limit |",
        "|--------|---------:|--------:|--------:|---------:|----------:|-------|",
    ]
    for label, lib, temp, vdd in every:
        row = chosen_rows[label]
        fraction = row["mec_mv"] / (1e3 * vdd)
        verdict = ("pass" if fraction >= minimum else "fail") if (label, lib, temp, vdd) in corners \
            else "n/a"
        lines.append(f"| {lib:6s} | {temp:8d} | {vdd:7.2f} | {row['vm_mv']:7.1f} | "
                     f"{row['mec_mv']:8.1f} | {fraction:9.3f} | {verdict:5s} |")
    lines += [
        "",
        "## 3. Method",
        "",
        "Each corner is one ngspice session holding every candidate inverter on a common "
        "input, swept from 0 to VDD in VDD/400 steps. The nFET body is tied to VGND and "
        "the pFET body to VPWR, and drain and source areas are left at zero. The simulator "
        "options are read from `[spice] options` of `signoff/kisma.toml`. The MEC is the "
        "side of the largest square in the smaller butterfly wing, found along 45 degree "
        "lines between the transfer curve and its mirror (`mec.py`, which checks itself "
        "against hand-worked step and ramp pairs in both orders). For the chosen size the "
        "runner repeats the MEC with a direct square search at every corner and stops if "
        f"the two differ by more than {SEARCH_TOLERANCE_MV} mV.",
        "",
        "The full table of every sizing at every corner is written to `inv_1_dc_full.csv` "
        "in the work folder and is not kept. `inv_1_dc.csv` holds one row for each nFET "
        "finger width and pFET finger count, giving the pFET width with the largest "
        "worst-corner MEC (best_wp), the one the choice rule picks within that group "
        "(pick_wp), and VM and MEC of the pick at each corner. The wp values are total pFET "
        f"width over wp_fingers fingers, {low_supply[0]} is {low_supply[1]} at "
        f"{low_supply[2]} C and {low_supply[3]:.2f} V, and chosen marks "
        "the size picked over the whole sweep. "
        f"The ngspice wall times per corner, with at most {jobs} sessions side by side, "
        "were as follows.",
        "",
        "| Corner  | Wall time (s) |",
        "|---------|--------------:|",
    ]
    for label, _, _, _ in every:
        lines.append(f"| {label:7s} | {walls[label]:13.0f} |")
    lines += [
        "",
        f"The figures were produced by `{command}` (commit {commit}).",
    ]
    path.write_text("\n".join(lines) + "\n")


def inverter_study(args, argv):
    commit = spice.git_commit()
    options = spice.spice_options(args.config)
    corners = spice.corners(args.config)
    minimum = spice.pair_limit(["inv_inv"], args.config)
    supplies, _ = spice.stretch_points(["inv_inv"], args.config)
    typical = corners[0]
    low_supply = (f"{typical[0]}_{supplies[0]:.2f}".replace(".", "v"), typical[1], typical[2],
                  supplies[0])
    every = corners + [low_supply]

    sizes = candidates(args.wn_step, args.wp_step)
    work = pathlib.Path(args.work) / "inv_1"
    print(f"{len(sizes)} sizings, {len(every)} corners")

    results, walls = {}, {}
    start = time.time()
    for label, wall, rows in side_by_side(
            every, lambda corner: run_inverter_corner(corner, sizes, options, work), args.jobs):
        results[label], walls[label] = rows, wall
        print(f"{label:8s} {wall:7.1f} s")
    print(f"total wall {time.time() - start:.1f} s")

    worst = worst_corner(results, corners)
    chosen = choose_inverter(worst)

    # cross-check the fast MEC against the square search on the chosen size
    for label, _, _, _ in every:
        row = next(r for r in results[label] if (r["wn_finger"], r["wp"], r["wp_fingers"]) == chosen)
        search = 1e3 * min(mec.wings_by_search(row["vin"], row["vout"], row["vout"]))
        if abs(search - row["mec_mv"]) > SEARCH_TOLERANCE_MV:
            raise StudyError(f"{label}: MEC {row['mec_mv']:.2f} mV, square search {search:.2f} mV")

    labels = [c[0] for c in every]
    out = pathlib.Path(args.out)
    write_full_csv(work / "inv_1_dc_full.csv", results, labels)
    write_short_csv(out / "inv_1_dc.csv", results, worst, chosen, labels, corners)
    write_summary(out / "inv_1_dc.md", results, chosen, worst, walls,
                  (args.wn_step, args.wp_step), len(sizes), drawn_size(), corners, low_supply,
                  minimum, min(args.jobs, MAX_JOBS), spice.command_line("dc_sizing.py", argv), commit)
    print(f"chosen wn_finger {chosen[0]:.3f} wp {chosen[1]:.3f} x{chosen[2]}"
          f"  worst-corner MEC {worst[chosen]:.2f} mV")


# ======================================================================
# kisma__nand3_1 and kisma__nor3_1
# ======================================================================

PAIRS = [
    # name          first    second
    ("nand3_nand3", "nand3", "nand3"),
    ("nor3_nor3",   "nor3",  "nor3"),
    ("nand3_nor3",  "nand3", "nor3"),
    ("inv_nand3",   "inv",   "nand3"),
    ("inv_nor3",    "inv",   "nor3"),
]
PAIR_NAMES = [name for name, _, _ in PAIRS]
SCREEN = ("fs", "sf")
RESERVE_MV = 10.0
FOUR_SITES = ("N4", "R4")
BATCH = 12
MAX_ROUNDS = 4
MAX_CROSS = 400000
FRONT_POINTS = 5
INVERTER_KEY = "inv"

# Some narrow stacked candidates need more Newton steps than the sweep allows
# at a few points, and ngspice then gmin-steps the whole circuit. A session of
# three thousand gates pays that at most points, so the gates are split into
# sessions of CHUNK, each with its own copy of the inverter.
CHUNK = 50
REPEAT_TOLERANCE = 1e-3


# ---- choice rule -----------------------------------------------------------

def limits_mv(corners, minimum, screen=SCREEN, reserve_mv=RESERVE_MV):
    """MEC limit in mV per corner: minimum x VDD, plus the reserve at the screen corners."""
    return {label: 1e3 * minimum * vdd + (reserve_mv if label in screen else 0.0)
            for label, _, _, vdd in corners}


def worst(row):
    """(mV, corner, pair) of the smallest MEC of a row, over its corners and pairs."""
    found = None
    for corner, pairs in row["mec"].items():
        for pair, value in pairs.items():
            if found is None or value < found[0]:
                found = (value, corner, pair)
    if found is None:
        raise StudyError(f"{row.get('name', 'row')} holds no MEC")
    return found


def meets(row, limits):
    for corner, limit in limits.items():
        if corner not in row["mec"]:
            raise StudyError(f"{row.get('name', 'row')} has no MEC at {corner}")
        pairs = row["mec"][corner]
        missing = [pair for pair in PAIR_NAMES if pair not in pairs]
        if missing:
            raise StudyError(f"{row.get('name', 'row')} has no {', '.join(missing)} at {corner}")
        if any(pairs[pair] < limit for pair in PAIR_NAMES):
            return False
    return True


def choose(rows, limits):
    """Lightest row that meets every limit, or the row with the largest worst MEC.

    Returns (row, met). Equal widths go to the larger worst MEC, and equal worst
    MECs in the fallback to the smaller width.
    """
    if not rows:
        raise StudyError("no candidate pair to choose from")
    passing = [row for row in rows if meets(row, limits)]
    if passing:
        return min(passing, key=lambda row: (round(row["width"], 6), -worst(row)[0],
                                             row.get("name", ""))), True
    return max(rows, key=lambda row: (worst(row)[0], -round(row["width"], 6),
                                      row.get("name", ""))), False


# ---- DC decks --------------------------------------------------------------

class Entry:
    """One subcircuit in a deck, with the way its pins are tied."""

    def __init__(self, key, name, text, cell):
        self.key, self.name, self.text, self.cell = key, name, text, cell
        self.ports = gates.ports(text, name)
        self.inputs, self.output = gates.roles(text, name)
        self.nearest = gates.nearest(text, name)
        self.side = gates.side_level(text, name, self.nearest)

    def pins(self, supply, ground, driven, output):
        nets = []
        for port in self.ports:
            if port in ("VPB", "VPWR"):
                nets.append(supply)
            elif port in ("VGND", "VNB"):
                nets.append(ground)
            elif port == self.nearest:
                nets.append(driven)
            elif port == self.output:
                nets.append(output)
            else:
                nets.append(supply if self.side else ground)
        return " ".join(nets)


def candidate_entry(candidate, index):
    name = f"{candidate.cell}__{index}"
    return Entry(candidate, name, gates.netlist(candidate, name), candidate.cell)


def inverter_entry(path=CELL_SPICE):
    text = pathlib.Path(path).read_text()
    return Entry(INVERTER_KEY, INVERTER, text, INVERTER)


def gate_deck(title, lib, temp, vdd, options, entries):
    """Every entry on its own supply, its nearest input a copy of the swept source.

    A shared supply and input node across some hundred stacked gates makes
    almost every sweep point fall back to gmin stepping, so each entry gets
    its own source and a unity VCVS copy of the input.
    """
    lines = [
        f"* {title}, {lib} {temp}C {vdd:.2f}V, {len(entries)} subcircuits",
        f".lib {spice.model_library()} {lib}",
        f".options {options}",
        f".temp {temp}",
        "",
    ]
    texts = {}
    for entry in entries:
        texts.setdefault(entry.name, entry.text)
    lines += [text.rstrip() for text in texts.values()]
    lines += ["", "vin a 0 0"]
    for index, entry in enumerate(entries):
        lines += [
            f"vp{index} p{index} 0 {vdd}",
            f"ea{index} a{index} 0 a 0 1",
            f"x{index} {entry.pins(f'p{index}', '0', f'a{index}', f'y{index}')} {entry.name}",
        ]
    lines += save_lines(["v(a)"] + [f"v(y{index})" for index in range(len(entries))])
    lines += sweep_lines(vdd)
    return "\n".join(lines) + "\n"


def run_gate_corner(corner, entries, options, folder):
    """Transfer curve of every entry at one corner: (wall, vin, {key: vout})."""
    label, lib, temp, vdd = corner
    deck = gate_deck("kisma__nand3_1 and kisma__nor3_1 DC transfer", lib, temp, vdd, options,
                     entries)
    wall, _ = spice.run_ngspice(folder, deck)
    names = [f"v(y{index})" for index in range(len(entries))]
    vin, vectors = spice.read_sweep(folder / "dc.raw", names, vdd, STEPS)
    return wall, vin, {entry.key: vectors[name] for entry, name in zip(entries, names)}


# ---- margins ---------------------------------------------------------------

class Margins:
    """Transfer curves per corner and the pair MECs taken from them, in mV."""

    def __init__(self):
        self.vin, self.curves, self.walls, self.cache = {}, {}, {}, {}
        self.spread = 0.0

    def add(self, label, wall, vin, curves):
        if label in self.vin and not np.array_equal(self.vin[label], vin):
            raise StudyError(f"{label}: sweeps of two sessions differ")
        self.vin[label] = vin
        known = self.curves.setdefault(label, {})
        for key, vout in curves.items():
            if key in known:
                spread = float(np.max(np.abs(known[key] - vout)))
                if spread > REPEAT_TOLERANCE:
                    raise StudyError(f"{label}: two sessions give curves of {key} that differ "
                                     f"by {1e3 * spread:.3f} mV")
                self.spread = max(self.spread, spread)
            known.setdefault(key, vout)
        self.walls.setdefault(label, []).append(wall)

    def has(self, label, key):
        return key in self.curves.get(label, {})

    def pair(self, label, name, nand=None, nor=None):
        first, second = {"nand3_nand3": (nand, nand), "nor3_nor3": (nor, nor),
                         "nand3_nor3": (nand, nor), "inv_nand3": (INVERTER_KEY, nand),
                         "inv_nor3": (INVERTER_KEY, nor),
                         "inverter": (INVERTER_KEY, INVERTER_KEY)}[name]
        key = (label, first, second)
        if key not in self.cache:
            curves = self.curves[label]
            self.cache[key] = 1e3 * mec.mec(self.vin[label], curves[first], curves[second])
        return self.cache[key]

    def vm(self, label, key):
        return 1e3 * mec.switching_point(self.vin[label], self.curves[label][key])

    def own(self, candidate, labels):
        """MECs of the pairs a candidate makes alone or with the inverter."""
        names = ("nand3_nand3", "inv_nand3") if candidate.cell == gates.NAND3 \
            else ("nor3_nor3", "inv_nor3")
        side = "nand" if candidate.cell == gates.NAND3 else "nor"
        return {label: {name: self.pair(label, name, **{side: candidate}) for name in names}
                for label in labels}

    def row(self, nand, nor, labels):
        return {
            "name": f"{nand.name} + {nor.name}", "nand": nand, "nor": nor,
            "width": nand.width + nor.width,
            "mec": {label: {name: self.pair(label, name, nand, nor) for name in PAIR_NAMES}
                    for label in labels},
        }


def own_worst(margins, candidate, labels):
    return min(value for pairs in margins.own(candidate, labels).values()
               for value in pairs.values())


def own_meets(margins, candidate, limits):
    return all(value >= limits[label]
               for label, pairs in margins.own(candidate, list(limits)).items()
               for value in pairs.values())


def lightest_passing(nands, nors, margins, limits, skip, count):
    """Up to count pairs that meet the screen limits, lightest first.

    Pairs are visited in order of total width, so every lighter pair has been
    seen and failed. Pairs already in skip are passed over.
    """
    screen = {label: limits[label] for label in SCREEN}
    nands = sorted((c for c in nands if own_meets(margins, c, screen)), key=lambda c: c.width)
    nors = sorted((c for c in nors if own_meets(margins, c, screen)), key=lambda c: c.width)
    if not nands or not nors:
        return [], 0
    heap = [(nands[0].width + nors[0].width, 0, 0)]
    seen = {(0, 0)}
    found, visited = [], 0
    while heap:
        width, i, j = heapq.heappop(heap)
        if len(found) >= count and width > found[-1]["width"] + 1e-9:
            break
        visited += 1
        if visited > MAX_CROSS:
            raise StudyError(f"more than {MAX_CROSS} pairs visited before {count} passed")
        row = margins.row(nands[i], nors[j], SCREEN)
        if (nands[i], nors[j]) not in skip and meets(row, screen):
            found.append(row)
        for step in ((i + 1, j), (i, j + 1)):
            if step[0] < len(nands) and step[1] < len(nors) and step not in seen:
                seen.add(step)
                heapq.heappush(heap, (nands[step[0]].width + nors[step[1]].width, *step))
    return found, visited


def highest_worst(nands, nors, margins, count):
    """The count pairs with the largest worst MEC at the screen corners, and the bound.

    Pairs are visited in falling order of the smaller own-pair margin, which
    bounds the pair's worst, so the search stops once that bound falls below
    the count-th best. The bound returned is the largest worst MEC any pair
    outside the list can have.
    """
    nands = sorted(nands, key=lambda c: -own_worst(margins, c, SCREEN))
    nors = sorted(nors, key=lambda c: -own_worst(margins, c, SCREEN))
    own_n = [own_worst(margins, c, SCREEN) for c in nands]
    own_r = [own_worst(margins, c, SCREEN) for c in nors]
    heap = [(-min(own_n[0], own_r[0]), 0, 0)]
    seen = {(0, 0)}
    best, visited = [], 0
    while heap:
        bound = -heap[0][0]
        if len(best) >= count and bound <= best[count - 1][0]:
            break
        _, i, j = heapq.heappop(heap)
        visited += 1
        if visited > MAX_CROSS:
            raise StudyError(f"more than {MAX_CROSS} pairs visited in the fallback search")
        row = margins.row(nands[i], nors[j], SCREEN)
        best.append((worst(row)[0], row))
        best.sort(key=lambda item: (-item[0], item[1]["width"]))
        for step in ((i + 1, j), (i, j + 1)):
            if step[0] < len(nands) and step[1] < len(nors) and step not in seen:
                seen.add(step)
                heapq.heappush(heap, (-min(own_n[step[0]], own_r[step[1]]), *step))
    outside = [value for value, _ in best[count:]]
    if heap:
        outside.append(-heap[0][0])
    return [row for _, row in best[:count]], max(outside, default=-np.inf), visited


def front(candidates, figure):
    """Candidates no lighter one matches in figure, lightest first."""
    found, best = [], -np.inf
    for candidate in sorted(candidates, key=lambda c: (round(c.width, 6), -figure[c])):
        if figure[candidate] > best:
            found.append(candidate)
            best = figure[candidate]
    return found


def thin(points, count):
    """At most count points spread along the list, ends kept."""
    if len(points) <= count:
        return list(points)
    picks = sorted({round(k * (len(points) - 1) / (count - 1)) for k in range(count)})
    return [points[k] for k in picks]


# ---- search ----------------------------------------------------------------

class Study:
    def __init__(self, args):
        self.args = args
        self.options = spice.spice_options(args.config)
        self.corners = spice.corners(args.config)
        self.labels = [label for label, _, _, _ in self.corners]
        missing = [label for label in SCREEN if label not in self.labels]
        if missing:
            raise StudyError(f"the configuration has no {' '.join(missing)} corner")
        self.minimum = spice.pair_limit(PAIR_NAMES, args.config)
        self.limits = limits_mv(self.corners, self.minimum)
        self.work = pathlib.Path(args.work) / "gates"
        self.margins = Margins()
        self.inverter = inverter_entry()
        self.candidates = [c for family in gates.FAMILIES
                           for c in gates.generate(family, args.wn_step, args.wp_step)]
        self.nands = [c for c in self.candidates if c.cell == gates.NAND3]
        self.nors = [c for c in self.candidates if c.cell == gates.NOR3]
        self.entries = {c: candidate_entry(c, index) for index, c in enumerate(self.candidates)}
        self.rounds = 0
        self.screened = 0

    def run(self, labels, candidates, tag):
        """Curves of the candidates not yet simulated, in sessions of at most CHUNK gates."""
        corners = [corner for corner in self.corners if corner[0] in labels]
        jobs = []
        for corner in corners:
            todo = sorted(c for c in candidates if not self.margins.has(corner[0], c))
            for start in range(0, len(todo), CHUNK):
                entries = [self.inverter] + [self.entries[c] for c in todo[start:start + CHUNK]]
                jobs.append((corner, start // CHUNK, entries))
        if not jobs:
            return

        def work(job):
            corner, chunk, entries = job
            folder = self.work / f"{tag}_{corner[0]}_{chunk:03d}"
            return corner[0], chunk, len(entries), run_gate_corner(corner, entries, self.options,
                                                                   folder)

        stamp = time.time()
        for label, chunk, count, (wall, vin, curves) in side_by_side(jobs, work, self.args.jobs):
            self.margins.add(label, wall, vin, curves)
        print(f"  {tag:8s} {len(jobs):4d} sessions of up to {CHUNK + 1} subcircuits at "
              f"{' '.join(corner[0] for corner in corners)}, {time.time() - stamp:7.1f} s")

    def pick(self, nands, nors, what):
        """The chosen pair of the given sets, with tt, ss and ff run as needed."""
        rest = [label for label in self.labels if label not in SCREEN]
        carried = set()
        for _ in range(MAX_ROUNDS):
            self.rounds += 1
            passing, visited = lightest_passing(nands, nors, self.margins, self.limits, carried,
                                                BATCH)
            self.screened += visited
            if passing:
                batch = [(row["nand"], row["nor"]) for row in passing]
                self.run(rest, {c for pair in batch for c in pair}, f"carry{self.rounds}")
                carried.update(batch)
                rows = [self.margins.row(n, r, self.labels) for n, r in carried]
                row, met = choose(rows, self.limits)
                if met:
                    print(f"{what}: {row['name']}, {row['width']:.3f} um, meets the rule")
                    return row, True, None
                continue
            break

        # fallback: largest worst MEC over pairs and corners
        count = BATCH
        for _ in range(MAX_ROUNDS):
            self.rounds += 1
            top, bound, visited = highest_worst(nands, nors, self.margins, count)
            self.screened += visited
            self.run(rest, {c for row in top for c in (row["nand"], row["nor"])},
                     f"carry{self.rounds}")
            rows = [self.margins.row(row["nand"], row["nor"], self.labels) for row in top]
            row, _ = choose(rows, {label: np.inf for label in self.labels})
            if worst(row)[0] >= bound:
                print(f"{what}: {row['name']}, {row['width']:.3f} um, does not meet the rule, "
                      f"worst MEC {worst(row)[0]:.1f} mV")
                return row, False, bound
            count *= 4
        raise StudyError(f"{what}: no pair is proven best after {MAX_ROUNDS} rounds")


# ---- reports ---------------------------------------------------------------

def write_gate_csv(path, listed, labels):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {path.name}, generated by study/sizing/dc_sizing.py, do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(["candidate", "cell", "family", "sites", "wn", "ln", "wp", "lp",
                         "total_width", "role", "partner", "energy_fj"]
                        + [f"{label}_{pair}_mv" for label in labels for pair in ("self", "inv", "cross")]
                        + ["worst_mv"])
        for item in listed:
            candidate = item["candidate"]
            values = [item["mec"][label][pair] for label in labels
                      for pair in ("self", "inv", "cross")]
            writer.writerow([candidate.name, candidate.cell, candidate.family, candidate.sites,
                             f"{candidate.wn:.3f}", f"{candidate.ln:.2f}", f"{candidate.wp:.3f}",
                             f"{candidate.lp:.2f}", f"{candidate.width:.3f}", item["role"],
                             item["partner"].name, f"{item['energy_fj']:.3f}"]
                            + [f"{value:.2f}" for value in values] + [f"{min(values):.2f}"])


def gate_study(args, argv):
    commit = spice.git_commit()
    study = Study(args)
    start = time.time()
    print(f"{len(study.nands)} NAND3 and {len(study.nors)} NOR3 candidates, "
          f"{len(study.corners)} corners")
    walls = {}

    # fs and sf over every candidate
    stamp = time.time()
    study.run(SCREEN, study.candidates, "all")
    walls["screen"] = time.time() - stamp

    # overall and four-site choice
    stamp = time.time()
    chosen, met, bound = study.pick(study.nands, study.nors, "overall")
    four = [c for c in study.nands if c.family == FOUR_SITES[0]], \
        [c for c in study.nors if c.family == FOUR_SITES[1]]
    best_four, four_met, four_bound = study.pick(*four, "four-site")

    # Pareto front per family, each candidate beside the chosen partner
    fronts = {}
    for family in gates.FAMILIES:
        members = [c for c in study.candidates if c.family == family]
        figure = {}
        for candidate in members:
            partner = chosen["nor"] if candidate.cell == gates.NAND3 else chosen["nand"]
            pair = (candidate, partner) if candidate.cell == gates.NAND3 else (partner, candidate)
            row = study.margins.row(*pair, SCREEN)
            names = ("nand3_nand3", "inv_nand3") if candidate.cell == gates.NAND3 \
                else ("nor3_nor3", "inv_nor3")
            figure[candidate] = min(row["mec"][label][name] for label in SCREEN
                                    for name in names + ("nand3_nor3",))
        fronts[family] = (thin(front(members, figure), FRONT_POINTS), len(front(members, figure)))
    listed = {chosen["nand"], chosen["nor"], best_four["nand"], best_four["nor"]}
    listed |= {c for points, _ in fronts.values() for c in points}
    rest = [label for label in study.labels if label not in SCREEN]
    study.run(rest, listed, "listed")
    walls["carry"] = time.time() - stamp

    # MEC of the chosen pair by the square search as well
    for row in (chosen, best_four):
        for label in study.labels:
            vin = study.margins.vin[label]
            curves = study.margins.curves[label]
            for name, first, second in PAIRS:
                keys = {"nand3": row["nand"], "nor3": row["nor"], "inv": INVERTER_KEY}
                search = 1e3 * min(mec.wings_by_search(vin, curves[keys[first]],
                                                       curves[keys[second]]))
                if abs(search - row["mec"][label][name]) > SEARCH_TOLERANCE_MV:
                    raise StudyError(f"{label} {name}: MEC {row['mec'][label][name]:.2f} mV, "
                                     f"square search {search:.2f} mV")

    # stretch points for the chosen pair
    stamp = time.time()
    supplies, temperatures = spice.stretch_points(PAIR_NAMES, args.config)
    stretch = []
    for label, lib, temp, vdd in study.corners:
        for supply in supplies:
            stretch.append((stretch_label(lib, temp, supply), lib, temp, supply))
        for extreme in temperatures:
            stretch.append((stretch_label(lib, extreme, vdd), lib, extreme, vdd))
    entries = [study.inverter, study.entries[chosen["nand"]], study.entries[chosen["nor"]]]
    stretch_margins = Margins()

    def work(corner):
        return corner[0], run_gate_corner(corner, entries, study.options,
                                          study.work / f"stretch_{corner[0]}")

    for label, (wall, vin, curves) in side_by_side(stretch, work, args.jobs):
        stretch_margins.add(label, wall, vin, curves)
    stretch_rows = {corner[0]: stretch_margins.row(chosen["nand"], chosen["nor"], [corner[0]])
                    for corner in stretch}
    walls["stretch"] = time.time() - stamp

    # energy per FO4 cycle at tt
    stamp = time.time()
    typical = study.corners[0]
    order = sorted(listed, key=lambda c: (c.cell, c.family, c.width))
    energy = fo4.energy(typical, study.options, [study.inverter]
                        + [study.entries[c] for c in order], study.work / "fo4",
                        check=study.entries[chosen["nand"]])
    walls["fo4"] = time.time() - stamp
    walls["total"] = time.time() - start

    # listed candidates with the figures of their own pairs
    roles = {}
    for candidate, role in [(chosen["nand"], "chosen"), (chosen["nor"], "chosen"),
                            (best_four["nand"], "best 4-site"), (best_four["nor"], "best 4-site")]:
        roles.setdefault(candidate, []).append(role)
    for family, (points, _) in fronts.items():
        for candidate in points:
            roles.setdefault(candidate, []).append("front")
    rows = []
    for candidate in order:
        four_site = candidate.family in FOUR_SITES and "best 4-site" in roles[candidate] \
            and "chosen" not in roles[candidate]
        partner_row = best_four if four_site else chosen
        partner = partner_row["nor"] if candidate.cell == gates.NAND3 else partner_row["nand"]
        pair = (candidate, partner) if candidate.cell == gates.NAND3 else (partner, candidate)
        full = study.margins.row(*pair, study.labels)
        own = "nand3_nand3" if candidate.cell == gates.NAND3 else "nor3_nor3"
        inv = "inv_nand3" if candidate.cell == gates.NAND3 else "inv_nor3"
        rows.append({
            "candidate": candidate, "role": " and ".join(roles[candidate]), "partner": partner,
            "energy_fj": energy[study.entries[candidate].name]["energy_fj"],
            "mec": {label: {"self": full["mec"][label][own], "inv": full["mec"][label][inv],
                            "cross": full["mec"][label]["nand3_nor3"]} for label in study.labels},
        })

    out = pathlib.Path(args.out)
    write_gate_csv(out / "gates_dc.csv", rows, study.labels)
    gates_report.write(out / "gates_dc.md", study=study,
                       rule=(PAIR_NAMES, SCREEN, RESERVE_MV, worst, CHUNK), chosen=chosen, met=met,
                       bound=bound, four_bound=four_bound,
                       best_four=best_four, four_met=four_met, fronts=fronts, rows=rows,
                       stretch=stretch, stretch_rows=stretch_rows, energy=energy, walls=walls,
                       command=spice.command_line("dc_sizing.py", argv), commit=commit)
    print(f"chosen {chosen['name']}, {chosen['width']:.3f} um, worst MEC "
          f"{worst(chosen)[0]:.2f} mV, {'meets' if met else 'does not meet'} the rule")
    print(f"total wall {time.time() - start:.1f} s")


# ======================================================================
# command line
# ======================================================================

STUDIES = {
    (INVERTER,): (inverter_study, 0.04, 0.02),
    (gates.NAND3, gates.NOR3): (gate_study, 0.04, 0.08),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="DC sizing sweep")
    parser.add_argument("cells", nargs="+", help=f"{INVERTER}, or {gates.NAND3} and {gates.NOR3}")
    parser.add_argument("--wn-step", type=float, help="nFET finger grid in um")
    parser.add_argument("--wp-step", type=float, help="pFET finger grid in um")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS,
                        help=f"ngspice sessions side by side, at most {MAX_JOBS}")
    parser.add_argument("--config", default=str(spice.CONFIG))
    parser.add_argument("--work", default="/tmp/sizing/dc")
    parser.add_argument("--out", default=str(HERE))
    args = parser.parse_args(argv)

    study = STUDIES.get(tuple(sorted(set(args.cells))))
    if study is None:
        parser.error(f"the cells must be {INVERTER} alone, or {gates.NAND3} and {gates.NOR3}")
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    run, wn_step, wp_step = study
    args.wn_step = args.wn_step or wn_step
    args.wp_step = args.wp_step or wp_step
    try:
        run(args, argv)
    except (StudyError, ValueError) as error:
        raise SystemExit(f"dc_sizing: {error}")


if __name__ == "__main__":
    main()
