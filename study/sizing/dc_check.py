# ======================================================================
# dc_check.py               cells as drawn, DC margin check
# ======================================================================

import argparse
import pathlib
import re
import shlex
import subprocess
import sys
import time

# keep the study folder free of bytecode
sys.dont_write_bytecode = True
import dc_sizing
import gates
import mec
import spice
from spice import StudyError

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
STEPS = 2000
MIN_FRACTION_FIGURE = {"kisma__inv_1": "inv_inv", gates.NAND3: "nand3_nand3",
                       gates.NOR3: "nor3_nor3"}
SIZING_REPORT = {"kisma__inv_1": "inv_1_dc.md", gates.NAND3: "gates_dc.md",
                 gates.NOR3: "gates_dc.md"}
SEARCH_TOLERANCE_MV = 0.5


def short_name(cell):
    return cell.removeprefix("kisma__")


# ---- netlists --------------------------------------------------------------

def schematic_path(cell):
    return ROOT / "cells" / cell / f"{cell}.spice"


def extracted_path(cell):
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def extracted_netlist(cell, refresh):
    path = extracted_path(cell)
    if refresh or not path.exists():
        for command in (["make", "layout"], ["signoff", "extract", "signoff/kisma.toml", cell]):
            run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            if run.returncode != 0:
                tail = "\n".join((run.stdout + run.stderr).splitlines()[-10:])
                raise StudyError(f"'{' '.join(command)}' failed in {ROOT}:\n{tail}")
    if not path.is_file() or path.stat().st_size == 0:
        raise StudyError(f"{path} was not written by signoff extract")
    return path


def renamed(text, cell, name):
    """The netlist text with the cell's subcircuit renamed, so two views can share a deck."""
    heads = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if heads.count(cell) != 1:
        raise StudyError(f"expected exactly one .subckt {cell}, found {heads}")
    text = re.sub(rf"^(\s*\.subckt\s+){cell}(?=\s)", rf"\g<1>{name}", text,
                  flags=re.MULTILINE | re.IGNORECASE)
    return re.sub(rf"^(\s*\.ends)\s+{cell}\b", rf"\g<1> {name}", text,
                  flags=re.MULTILINE | re.IGNORECASE)


def views(cell, schematic, extracted):
    """Deck entries of both views, which must agree in ports and in how they are driven."""
    found = []
    for view, path in (("schematic", schematic), ("extracted", extracted)):
        path = pathlib.Path(path)
        if not path.is_file():
            raise StudyError(f"no {view} netlist {path}")
        name = cell if view == "schematic" else f"{cell}_extracted"
        found.append(dc_sizing.Entry(view, name, renamed(path.read_text(), cell, name), cell))
    schematic_entry, extracted_entry = found
    for what in ("nearest", "side", "output"):
        if getattr(schematic_entry, what) != getattr(extracted_entry, what):
            raise StudyError(f"{cell}: the schematic and the extracted netlist differ in the "
                             f"{what} ({getattr(schematic_entry, what)} against "
                             f"{getattr(extracted_entry, what)})")
    if sorted(schematic_entry.ports) != sorted(extracted_entry.ports):
        raise StudyError(f"{cell}: ports {' '.join(schematic_entry.ports)} in the schematic, "
                         f"{' '.join(extracted_entry.ports)} in the extracted netlist")
    return found


# ---- one corner ------------------------------------------------------------

def deck(cell, lib, temp, vdd, options, entries):
    lines = [
        f"* {cell} as drawn, schematic and extracted, {lib} {temp}C {vdd:.2f}V",
        f".lib {spice.model_library()} {lib}",
        f".options {options}",
        f".temp {temp}",
        "",
    ]
    lines += [entry.text.rstrip() for entry in entries]
    lines += ["", f"vpwr vpwr 0 {vdd}", "vin  a    0 0"]
    for entry in entries:
        lines.append(f"x{entry.key} {entry.pins('vpwr', '0', 'a', f'y_{entry.key}')} {entry.name}")
    lines += [
        "",
        ".save v(a) " + " ".join(f"v(y_{entry.key})" for entry in entries),
        ".control",
        f"dc vin 0 {vdd} {vdd / STEPS:.6g}",
        "set filetype=binary",
        "write dc.raw",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_corner(cell, corner, entries, options, work):
    label, lib, temp, vdd = corner
    folder = work / short_name(cell) / label
    wall, _ = spice.run_ngspice(folder, deck(cell, lib, temp, vdd, options, entries))
    names = [f"v(y_{entry.key})" for entry in entries]
    vin, vectors = spice.read_sweep(folder / "dc.raw", names, vdd, STEPS)

    figures = {}
    for entry, name in zip(entries, names):
        vout = vectors[name]
        margin = 1e3 * mec.mec(vin, vout)
        search = 1e3 * min(mec.wings_by_search(vin, vout, vout))
        if abs(search - margin) > SEARCH_TOLERANCE_MV:
            raise StudyError(f"{cell} {entry.key} at {label}: MEC {margin:.2f} mV, "
                             f"square search {search:.2f} mV")
        figures[entry.key] = {"vm_mv": 1e3 * mec.switching_point(vin, vout), "mec_mv": margin}
    return figures, wall


# ---- report ----------------------------------------------------------------

def verdict(fraction, gating, minimum):
    if not gating:
        return "n/a"
    return "pass" if fraction >= minimum else "fail"


def sizes(fingers):
    return sorted((finger[5], finger[6], finger[7]) for finger in fingers)


def write_report(path, cell, entries, results, walls, corners, low_supply, minimum, jobs, command,
                 commit):
    schematic, extracted = entries
    drawn = gates.read_devices(schematic.text, schematic.name)
    drawn_extracted = gates.read_devices(extracted.text, extracted.name)
    same = sizes(drawn) == sizes(drawn_extracted)
    spread = {label: abs(views["schematic"]["mec_mv"] - views["extracted"]["mec_mv"])
              for label, views in results.items()}
    widest = max(spread, key=spread.get)
    others = [port for port in schematic.inputs if port != schematic.nearest]
    if others:
        level = "VPWR" if schematic.side else "VGND"
        driven = (f"{schematic.nearest} switched and {', '.join(others)} held at {level}, "
                  f"the non-controlling level")
    else:
        driven = f"{schematic.nearest} switched"
    lines = [
        f"<!-- {path.name}, generated by study/sizing/dc_check.py, do not edit -->",
        "",
        f"# {cell} DC check as drawn",
        "",
        "## 1. Device sizes",
        "",
        f"The schematic `cells/{cell}/{cell}.spice` holds the devices below. The sizing study "
        f"behind them is given in `{SIZING_REPORT.get(cell, 'the sizing report')}`.",
        "",
        "| Device | Drain | Gate | Source | Body | Model | W (um) | L (um) |",
        "|--------|-------|------|--------|------|-------|-------:|-------:|",
    ]
    for name, drain, gate, source, body, model, w, l in drawn:
        lines.append(f"| {name} | {drain} | {gate} | {source} | {body} | {model} | {w:g} | {l:g} |")
    lines += [
        "",
        "The extracted netlist from `signoff extract` "
        + ("holds the same devices with their drain and source areas and perimeters, "
           "which the schematic leaves at zero, and adds wiring capacitors. The capacitors "
           "have no effect on DC, so the areas account for any difference between the two "
           f"netlists. The largest difference in MEC is {spread[widest]:.1f} mV, at {widest}."
           if same else
           "holds devices of other sizes ("
           + ", ".join(f"{model} {w:g}/{l:g}" for model, w, l in sizes(drawn_extracted))
           + f"), so it does not match the schematic. The largest difference in MEC is "
           f"{spread[widest]:.1f} mV, at {widest}."),
        "",
        "## 2. Switching point and noise margin",
        "",
        f"The table gives the switching point (VM) and the MEC static noise margin of two "
        f"copies of the cell back to back, with {driven}, for the schematic and for the "
        f"extracted netlist. MEC / VDD is the smaller of the two, and the limit is MEC of at "
        f"least {minimum:.2f} VDD at every 0.40 V corner. The {low_supply[3]:.2f} V row is a "
        "stretch figure with no limit.",
        "",
        "| Corner | Temp (C) | VDD (V) | VM sch. (mV) | VM ext. (mV) | MEC sch. (mV) "
        "| MEC ext. (mV) | MEC / VDD | Limit |",
        "|--------|---------:|--------:|-------------:|-------------:|--------------:"
        "|--------------:|----------:|-------|",
    ]
    for corner in corners + [low_supply]:
        label, lib, temp, vdd = corner
        schematic_figures = results[label]["schematic"]
        extracted_figures = results[label]["extracted"]
        fraction = min(schematic_figures["mec_mv"], extracted_figures["mec_mv"]) / (1e3 * vdd)
        lines.append(f"| {lib:6s} | {temp:8d} | {vdd:7.2f} | {schematic_figures['vm_mv']:12.1f} | "
                     f"{extracted_figures['vm_mv']:12.1f} | {schematic_figures['mec_mv']:13.1f} | "
                     f"{extracted_figures['mec_mv']:13.1f} | {fraction:9.3f} | "
                     f"{verdict(fraction, corner in corners, minimum):5s} |")
    lines += [
        "",
        "## 3. Method",
        "",
        "Each corner is one ngspice session holding both netlists on a common input, swept "
        f"from 0 to VDD in VDD/{STEPS} steps with VNB at VGND and VPB at VPWR. The ports, the "
        "input nearest the output (`snm/nearest.py`) and the level of the other inputs are "
        "read from the netlists, and both views must agree on them. The simulator options "
        f"are read from `[spice] options` of `signoff/kisma.toml`. The "
        f"{dc_sizing.NUMBERS.get(len(walls), len(walls))} sessions "
        f"run at most {jobs} side by side with one thread each and took at most "
        f"{max(walls.values()):.1f} s of wall time. The MEC is computed by `mec.py` as in "
        f"the sizing sweep, and the run stops if a direct square search differs from it by "
        f"more than {SEARCH_TOLERANCE_MV} mV.",
        "",
        f"The figures were produced by `{command}` (commit {commit}).",
    ]
    path.write_text("\n".join(lines) + "\n")


# ---- main ------------------------------------------------------------------

def check(args, argv):
    commit = spice.git_commit()
    options = spice.spice_options(args.config)
    corners = spice.corners(args.config)
    work = pathlib.Path(args.work)
    jobs = []
    plans = {}
    for cell in args.cells:
        figure = MIN_FRACTION_FIGURE.get(cell)
        if figure is None:
            raise StudyError(f"no noise-margin figure is known for {cell}")
        minimum = spice.pair_limit([figure], args.config)
        supplies, _ = spice.stretch_points([figure], args.config)
        typical = corners[0]
        low_supply = (f"{typical[0]}_{supplies[0]:.2f}".replace(".", "v"), typical[1],
                      typical[2], supplies[0])
        extracted = extracted_netlist(cell, args.extract)
        entries = views(cell, schematic_path(cell), extracted)
        plans[cell] = (entries, minimum, low_supply)
        jobs += [(cell, corner) for corner in corners + [low_supply]]

    def work_one(job):
        cell, corner = job
        return cell, corner[0], run_corner(cell, corner, plans[cell][0], options, work)

    results, walls = {}, {}
    start = time.time()
    for cell, label, (figures, wall) in dc_sizing.side_by_side(jobs, work_one, args.jobs):
        results.setdefault(cell, {})[label] = figures
        walls.setdefault(cell, {})[label] = wall
        row = "  ".join(f"{view} VM {f['vm_mv']:6.1f} MEC {f['mec_mv']:6.1f} mV"
                        for view, f in figures.items())
        print(f"{cell:16s} {label:8s} {wall:5.1f} s  {row}")
    print(f"total wall {time.time() - start:.1f} s")

    command = " ".join(["$PYTHON_EXE", "study/sizing/dc_check.py"] + [shlex.quote(a) for a in argv])
    for cell, (entries, minimum, low_supply) in plans.items():
        write_report(pathlib.Path(args.out) / f"{short_name(cell)}_check.md", cell, entries,
                     results[cell], walls[cell], corners, low_supply, minimum,
                     min(args.jobs, dc_sizing.MAX_JOBS), command, commit)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="DC check of cells as drawn")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--work", default="/tmp/sizing/check")
    parser.add_argument("--out", default=str(HERE))
    parser.add_argument("--config", default=str(spice.CONFIG))
    parser.add_argument("--jobs", type=int, default=dc_sizing.MAX_JOBS)
    parser.add_argument("--extract", action="store_true",
                        help="rebuild the layout and extract even if the netlist exists")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= dc_sizing.MAX_JOBS:
        parser.error(f"--jobs must be 1 to {dc_sizing.MAX_JOBS}")
    try:
        check(args, argv)
    except (StudyError, ValueError) as error:
        raise SystemExit(f"dc_check: {error}")


if __name__ == "__main__":
    main()
