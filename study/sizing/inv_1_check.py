# ======================================================================
# inv_1_check.py            kisma__inv_1 as drawn, DC margin check
# ======================================================================

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

# keep the study folder free of bytecode
sys.dont_write_bytecode = True
import inv_1_dc
import mec

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CELL = "kisma__inv_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

CORNERS = inv_1_dc.CORNERS + [inv_1_dc.LOW_SUPPLY]
VIEWS = [
    # view         subcircuit in the deck
    ("schematic",  CELL),
    ("extracted",  f"{CELL}_extracted"),
]
STEPS = 2000
MIN_FRACTION = 0.15
SEARCH_TOLERANCE_MV = 0.5


# ---- netlists --------------------------------------------------------------

def subckt_ports(text, path):
    heads = re.findall(r"^\s*\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(heads) != 1 or heads[0][0] != CELL:
        raise SystemExit(f"{path}: expected exactly one .subckt {CELL}, found "
                         f"{[name for name, _ in heads]}")
    ports = heads[0][1].split()
    if [port.upper() for port in ports] != PORTS:
        raise SystemExit(f"{path}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")


def extracted_netlist(refresh):
    if refresh or not EXTRACTED.exists():
        for command in (["make", "layout"], ["signoff", "extract", "signoff/kisma.toml", CELL]):
            run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            if run.returncode != 0:
                tail = "\n".join((run.stdout + run.stderr).splitlines()[-10:])
                raise SystemExit(f"'{' '.join(command)}' failed in {ROOT}:\n{tail}")
    if not EXTRACTED.is_file() or EXTRACTED.stat().st_size == 0:
        raise SystemExit(f"{EXTRACTED} was not written by signoff extract")
    return EXTRACTED


def renamed_copy(source, target, name):
    """The extracted cell under its own name, so it can share a deck with the schematic."""
    text = source.read_text()
    subckt_ports(text, source)
    text = re.sub(rf"^(\s*\.subckt\s+){CELL}\b", rf"\g<1>{name}", text,
                  flags=re.MULTILINE | re.IGNORECASE)
    text = re.sub(rf"^(\s*\.ends)\s+{CELL}\b", rf"\g<1> {name}", text,
                  flags=re.MULTILINE | re.IGNORECASE)
    target.write_text(text)
    return target


# ---- one corner ------------------------------------------------------------

def deck(lib, temp, vdd, netlists):
    lines = [
        f"* {CELL} as drawn, schematic and extracted, {lib} {temp}C {vdd:.2f}V",
        f".lib {inv_1_dc.model_library()} {lib}",
    ]
    lines += [f".include {path}" for path in netlists]
    lines += [
        ".options gmin=1e-16 abstol=1e-16",
        f".temp {temp}",
        "",
        f"vpwr vpwr 0 {vdd}",
        "vin  a    0 0",
    ]
    for view, name in VIEWS:
        lines.append(f"x{view} a 0 0 vpwr vpwr y_{view} {name}")
    lines += [
        "",
        ".save v(a) " + " ".join(f"v(y_{view})" for view, _ in VIEWS),
        ".control",
        f"dc vin 0 {vdd} {vdd / STEPS:.6g}",
        "set filetype=binary",
        "write dc.raw",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_corner(corner, netlists, work):
    label, lib, temp, vdd = corner
    folder = work / label
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "dc.raw"
    wall = inv_1_dc.run_ngspice(folder, deck(lib, temp, vdd, netlists))

    vectors = mec.read_raw(raw)
    missing = [name for name in ["v(a)"] + [f"v(y_{view})" for view, _ in VIEWS]
               if name not in vectors]
    if missing:
        raise RuntimeError(f"{raw} lacks {', '.join(missing)}")
    vin = vectors["v(a)"]
    if len(vin) != STEPS + 1 or abs(vin[0]) > 1e-9 or abs(vin[-1] - vdd) > 1e-6:
        raise RuntimeError(f"{raw}: sweep of {len(vin)} points from {vin[0]:g} to {vin[-1]:g} V")

    figures = {}
    for view, _ in VIEWS:
        vout = vectors[f"v(y_{view})"]
        margin = 1e3 * mec.mec(vin, vout)
        search = 1e3 * min(mec.wings_by_search(vin, vout, vout))
        if abs(search - margin) > SEARCH_TOLERANCE_MV:
            raise RuntimeError(f"{view}: MEC {margin:.2f} mV, square search {search:.2f} mV")
        figures[view] = {"vm_mv": 1e3 * mec.switching_point(vin, vout), "mec_mv": margin}
    return figures, wall


# ---- report ----------------------------------------------------------------

def verdict(fraction, vdd):
    if vdd < 0.4:
        return "n/a"
    return "pass" if fraction >= MIN_FRACTION else "fail"


def write_report(path, results, walls, drawn, extracted_devices):
    (nfet, pfet), (nfet_ext, pfet_ext) = drawn, extracted_devices
    same = sorted(nfet) == sorted(nfet_ext) and sorted(pfet) == sorted(pfet_ext)
    spread = {label: abs(views["schematic"]["mec_mv"] - views["extracted"]["mec_mv"])
              for label, views in results.items()}
    widest = max(spread, key=spread.get)
    lines = [
        f"# {CELL} DC check as drawn",
        "",
        "## 1. Device sizes",
        "",
        f"The cell as drawn has {inv_1_dc.NUMBERS.get(len(nfet), len(nfet))} parallel "
        f"{inv_1_dc.NFET} fingers of W = {max(nfet):g} um and one {inv_1_dc.PFET} of "
        f"W = {max(pfet):g} um, all with L = {inv_1_dc.LENGTH:.2f} um. The nFET fingers are "
        "the widest the layout can hold, and the sizing sweep behind the choice is given in "
        "`inv_1_dc.md`. The extracted netlist from `signoff extract` "
        + ("holds the same devices with their drain and source areas and perimeters, "
           "which the schematic leaves at zero, and adds wiring capacitors. The capacitors "
           "have no effect on DC, so the areas account for any difference between the two "
           f"netlists. The largest difference in MEC is {spread[widest]:.1f} mV, at {widest}."
           if same else
           f"holds nFETs of {nfet_ext} um and pFETs of {pfet_ext} um, which differ from "
           "the schematic."),
        "",
        "## 2. Switching point and noise margin",
        "",
        "The table gives the switching point (VM) and the MEC static noise margin of two "
        "identical inverters back to back, for the schematic and for the extracted netlist. "
        f"MEC / VDD is the smaller of the two, and the limit is MEC of at least "
        f"{MIN_FRACTION:.2f} VDD at every 0.40 V corner. The 0.30 V row is a stretch figure "
        "with no limit.",
        "",
        "| Corner | Temp (C) | VDD (V) | VM sch. (mV) | VM ext. (mV) | MEC sch. (mV) "
        "| MEC ext. (mV) | MEC / VDD | Limit |",
        "|--------|---------:|--------:|-------------:|-------------:|--------------:"
        "|--------------:|----------:|-------|",
    ]
    for label, lib, temp, vdd in CORNERS:
        schematic, extracted = results[label]["schematic"], results[label]["extracted"]
        fraction = min(schematic["mec_mv"], extracted["mec_mv"]) / (1e3 * vdd)
        lines.append(f"| {lib:6s} | {temp:8d} | {vdd:7.2f} | {schematic['vm_mv']:12.1f} | "
                     f"{extracted['vm_mv']:12.1f} | {schematic['mec_mv']:13.1f} | "
                     f"{extracted['mec_mv']:13.1f} | {fraction:9.3f} | "
                     f"{verdict(fraction, vdd):5s} |")
    lines += [
        "",
        "## 3. Method",
        "",
        "Each corner is one ngspice session holding both netlists on a common input, swept "
        f"from 0 to VDD in VDD/{STEPS} steps with VNB at VGND and VPB at VPWR. The six "
        "sessions run side by side with one thread each and took at most "
        f"{max(walls.values()):.1f} s of wall time. The MEC is computed by `mec.py` as in "
        f"the sizing sweep, and the run stops if a direct square search differs from it by "
        f"more than {SEARCH_TOLERANCE_MV} mV.",
    ]
    path.write_text("\n".join(lines) + "\n")


# ---- main ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default="/tmp/sizing/check")
    parser.add_argument("--out", default=str(HERE))
    parser.add_argument("--extract", action="store_true",
                        help="rebuild the layout and extract even if the netlist exists")
    args = parser.parse_args()

    work = pathlib.Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    subckt_ports(SCHEMATIC.read_text(), SCHEMATIC)
    drawn = inv_1_dc.drawn_size(SCHEMATIC)
    extracted = renamed_copy(extracted_netlist(args.extract), work / "extracted.spice", VIEWS[1][1])
    extracted_devices = inv_1_dc.drawn_size(extracted)

    results, walls, failures = {}, {}, []
    start = time.time()
    with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
        jobs = {corner[0]: pool.submit(run_corner, corner, [SCHEMATIC, extracted], work)
                for corner in CORNERS}
        for label, job in jobs.items():
            try:
                results[label], walls[label] = job.result()
            except (OSError, ValueError, RuntimeError) as error:
                failures.append(f"{label}: {error}")
                continue
            row = "  ".join(f"{view} VM {f['vm_mv']:6.1f} MEC {f['mec_mv']:6.1f} mV"
                            for view, f in results[label].items())
            print(f"{label:8s} {walls[label]:5.1f} s  {row}")
    print(f"total wall {time.time() - start:.1f} s")

    if failures:
        print("\n".join(failures), file=sys.stderr)
        raise SystemExit(f"{len(failures)} of {len(CORNERS)} corners failed, no report written")
    write_report(pathlib.Path(args.out) / "inv_1_check.md", results, walls, drawn,
                 extracted_devices)


if __name__ == "__main__":
    main()
