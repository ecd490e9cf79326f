# ======================================================================
# spice.py                  configuration, ngspice runner and sweeps
# ======================================================================

import os
import pathlib
import re
import shlex
import subprocess
import sys
import time
import tomllib

import numpy as np

# keep the study folder free of bytecode
sys.dont_write_bytecode = True
import mec

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CONFIG = ROOT / "signoff" / "kisma.toml"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Any of these in the log means a point or a run that did not converge.
FAILURE = re.compile(r"^\s*(error|fatal)|\b(aborted|failed|too small|singular)\b",
                     re.IGNORECASE)


class StudyError(Exception):
    pass


# ---- configuration ---------------------------------------------------------

def load_toml(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def spice_options(path=CONFIG):
    """The [spice] options line that every deck must carry."""
    options = load_toml(path).get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise StudyError(f"{path} has no [spice] options")
    return options.strip()


def limit_tables(path=CONFIG):
    """Corner and spec tables of the configuration and its included limits."""
    settings = load_toml(path)
    tables = {"corner": [], "spec": []}
    if "include" in settings:
        included = pathlib.Path(settings["include"])
        if not included.is_absolute():
            included = ROOT / included
        extra = load_toml(included)
        for key in tables:
            tables[key] += extra.get(key, [])
    for key in tables:
        tables[key] += settings.get(key, [])
    return tables


def corners(path=CONFIG):
    """(label, lib, temp, vdd) of every specified corner, in file order."""
    merged = {}
    for table in limit_tables(path)["corner"]:
        merged.setdefault(table["name"], {}).update(table)
    found = []
    for name, table in merged.items():
        if "process" not in table:
            continue
        missing = [key for key in ("vdd", "temp") if key not in table]
        if missing:
            raise StudyError(f"corner {name} has no {', '.join(missing)}")
        found.append((table["process"], table["process"], int(table["temp"]),
                      float(table["vdd"])))
    if not found:
        raise StudyError(f"{path} and its include define no process corner")
    return found


def pair_limit(figures, path=CONFIG):
    """Smallest MEC / VDD that the specified rows of the given pairs allow."""
    rows = [spec for spec in limit_tables(path)["spec"]
            if spec.get("figure") in {f"snm.{figure}_mec_frac" for figure in figures}]
    missing = sorted(set(figures) - {spec["figure"][4:-9] for spec in rows})
    if missing:
        raise StudyError(f"no spec row for the pair(s) {', '.join(missing)}")
    gating = [spec["min"] for spec in rows if not spec.get("stretch") and "min" in spec]
    if not gating:
        raise StudyError(f"no gating min for the pairs {', '.join(figures)}")
    return max(gating)


def stretch_points(figures, path=CONFIG):
    """Supplies and temperatures of the stretch rows of the given pairs."""
    supplies, temperatures = set(), set()
    for spec in limit_tables(path)["spec"]:
        if not spec.get("stretch") or spec.get("figure") not in \
                {f"snm.{figure}_mec_frac" for figure in figures}:
            continue
        at = spec.get("at", {})
        supplies.update(float(v) for v in np.atleast_1d(at.get("vdd", [])))
        temperatures.update(int(t) for t in np.atleast_1d(at.get("temp", [])))
    if not supplies or not temperatures:
        raise StudyError(f"no stretch supply or temperature for {', '.join(figures)}")
    return sorted(supplies), sorted(temperatures)


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise StudyError(f"no model library {path}")
    return str(path)


def git_commit(root=ROOT):
    """Commit of the work tree at root, with -dirty when tracked files differ from it."""
    try:
        run = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                             cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"cannot run git for the report's commit: {error}") from None
    commit = run.stdout.strip()
    if run.returncode != 0 or not commit:
        reason = run.stderr.strip().splitlines()[-1] if run.stderr.strip() else "no output"
        raise StudyError(f"git gives no commit for {root}, so no report is written ({reason})")
    return commit


def command_line(script, argv):
    """The study's command as the reports give it."""
    return " ".join(["$PYTHON_EXE", f"study/sizing/{script}"] + [shlex.quote(a) for a in argv])


def deck_head(title, corner, options):
    """Title, models, options and temperature of a deck at one corner."""
    label, lib, temp, vdd = corner
    return [
        f"* {title}, {lib} {temp}C {vdd:.2f}V",
        f".lib {model_library()} {lib}",
        f".options {options}",
        f".temp {temp}",
        "",
    ]


def pwl(start, changes, vdd, unit, fraction, segments, name="units"):
    """pwl() text of a level that starts at start (0 or 1) and flips at the given times.

    changes holds (time in units, new level). Each edge takes fraction of a
    unit in segments equal steps, whose corners bound the time step.
    """
    edge = fraction * unit
    pairs = [(0.0, start * vdd)]
    level = start
    for at, new in sorted(changes):
        if new == level:
            raise StudyError(f"the change at {at} {name} leaves the level as it is")
        t0 = at * unit
        if t0 <= pairs[-1][0]:
            raise StudyError(f"the edge at {at} {name} overlaps the one before")
        for k in range(segments + 1):
            pairs.append((t0 + edge * k / segments,
                          vdd * (level + (new - level) * k / segments)))
        level = new
    body = " ".join(f"{t:.9g} {v:.6g}" for t, v in pairs)
    return f"pwl({body})"


# ---- ngspice ---------------------------------------------------------------

def run_ngspice(folder, deck_text, raw_name="dc.raw", spiceinit=SPICEINIT, outputs=(),
                failures=None):
    """Run one deck in its own folder on one thread; returns (wall s, log text).

    outputs are files the deck must write, removed first. failures, given
    the log text, returns its failure lines; by default every FAILURE line.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / raw_name if raw_name else None
    expected = ([raw] if raw else []) + [folder / name for name in outputs]
    for path in expected:
        path.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "deck.spice").write_text(deck_text)

    start = time.time()
    with open(folder / "ngspice.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    wall = time.time() - start
    text = (folder / "ngspice.log").read_text()
    if run.returncode != 0:
        raise StudyError(f"ngspice exited with {run.returncode}, see {folder / 'ngspice.log'}")
    found = failures(text) if failures else [line.strip() for line in text.splitlines()
                                              if FAILURE.search(line)]
    if found:
        raise StudyError(f"ngspice reported '{found[0]}', see {folder / 'ngspice.log'}")
    missing = [path.name for path in expected if not path.is_file()]
    if missing:
        raise StudyError(f"ngspice wrote no {', '.join(missing[:3])} in {folder}")
    return wall, text


def read_sweep(raw, names, vdd, steps):
    """Input sweep and named vectors of a DC raw file, checked for range and length."""
    vectors = mec.read_raw(raw)
    missing = [name for name in ["v(a)"] + list(names) if name not in vectors]
    if missing:
        raise StudyError(f"{raw} lacks {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    vin = vectors["v(a)"]
    if len(vin) != steps + 1 or abs(vin[0]) > 1e-9 or abs(vin[-1] - vdd) > 1e-6:
        raise StudyError(f"{raw}: sweep of {len(vin)} points from {vin[0]:g} to {vin[-1]:g} V, "
                         f"expected {steps + 1} from 0 to {vdd:g} V")
    return vin, {name: vectors[name] for name in names}


def measurements(text):
    """name = value lines that ngspice prints for meas and print."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b",
                         line, re.IGNORECASE)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values
