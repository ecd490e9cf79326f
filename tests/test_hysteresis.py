# ======================================================================
# test_hysteresis.py        hysteresis post script and ramp cross-check
# ======================================================================

import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "hysteresis"
CONFIG = ROOT / "signoff" / "kisma.toml"
DECK = ROOT / "benches" / "hysteresis.sp"
POST = ROOT / "benches" / "hysteresis.py"
CELL = "kisma__stinv_1"
NAME = "stinv_1"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
TYPICAL = "tt_025C_0v40"
# as in the .spiceinit that signoff writes
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")
FAILURE = re.compile(r"^\s*(error|fatal)|\b(aborted|too small|singular)\b", re.IGNORECASE)

# Ramp lengths, ms, each half as fast as the one before. The lag behind
# the DC switching point shrinks about as the ramp rate to the power 2/3.
RAMPS_MS = (40, 80)
MAX_STEP = "10u"
SPEED_TOLERANCE_MV = 1.0
DC_TOLERANCE_MV = 2.0

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import hysteresis  # noqa: E402
import spice  # noqa: E402


# ------------------------------------------------------------ post script
def post(tmp_path, capsys, up, down, vdd=0.4):
    shutil.copy(CASES / up, tmp_path / f"{NAME}_up.txt")
    shutil.copy(CASES / down, tmp_path / f"{NAME}_down.txt")
    return run_post(tmp_path, capsys, vdd)


def run_post(folder, capsys, vdd=0.4):
    code = hysteresis.main(["--dir", str(folder), "--vdd", str(vdd), NAME])
    out, err = capsys.readouterr()
    return code, figures(out), err


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def refused(result, words):
    code, found, err = result
    assert code != 0
    assert words in err
    assert found == {}


def test_rising_point_above_falling(tmp_path, capsys):
    code, found, _ = post(tmp_path, capsys, "up_275.txt", "down_195.txt")
    assert code == 0
    assert found == pytest.approx({f"{NAME}_rise_mv": 275.0, f"{NAME}_fall_mv": 195.0,
                                   f"{NAME}_mv": 80.0}, abs=1e-3)


def test_rising_point_below_falling_is_negative(tmp_path, capsys):
    code, found, _ = post(tmp_path, capsys, "up_195.txt", "down_275.txt")
    assert code == 0
    assert found[f"{NAME}_mv"] == pytest.approx(-80.0, abs=1e-3)


def test_crossing_just_past_each_edge(tmp_path, capsys):
    code, found, _ = post(tmp_path, capsys, "up_just_past.txt", "down_just_past.txt")
    assert code == 0
    assert found[f"{NAME}_rise_mv"] == pytest.approx(399.975, abs=1e-3)
    assert found[f"{NAME}_fall_mv"] == pytest.approx(0.025, abs=1e-3)


def test_no_crossing_refused(tmp_path, capsys):
    refused(post(tmp_path, capsys, "up_never.txt", "down_195.txt"), "never crosses")


def test_three_crossings_refused(tmp_path, capsys):
    refused(post(tmp_path, capsys, "up_three_crossings.txt", "down_195.txt"), "3 times")


def test_garbled_line_refused(tmp_path, capsys):
    refused(post(tmp_path, capsys, "up_garbled.txt", "down_195.txt"), ":14: expected two numbers")


def test_truncated_file_refused(tmp_path, capsys):
    refused(post(tmp_path, capsys, "up_truncated.txt", "down_195.txt"), "truncated")


def test_empty_file_refused(tmp_path, capsys):
    shutil.copy(CASES / "down_195.txt", tmp_path / f"{NAME}_down.txt")
    (tmp_path / f"{NAME}_up.txt").write_text("")
    refused(run_post(tmp_path, capsys), "is empty")


def test_missing_file_refused(tmp_path, capsys):
    shutil.copy(CASES / "up_275.txt", tmp_path / f"{NAME}_up.txt")
    refused(run_post(tmp_path, capsys), "is missing")


def test_not_monotonic_refused(tmp_path, capsys):
    refused(post(tmp_path, capsys, "up_not_monotonic.txt", "down_195.txt"), "not rising")


def test_down_sweep_ending_below_zero_accepted(tmp_path, capsys):
    code, found, _ = post(tmp_path, capsys, "up_275.txt", "down_below_zero.txt")
    assert code == 0
    assert found[f"{NAME}_mv"] == pytest.approx(80.0, abs=1e-3)


def test_coarse_step_at_0v30_accepted(tmp_path, capsys):
    code, found, _ = post(tmp_path, capsys, "up_0v30_coarse.txt", "down_0v30_coarse.txt", vdd=0.3)
    assert code == 0
    assert found[f"{NAME}_mv"] == pytest.approx(50.0, abs=1e-3)


def test_short_span_refused(tmp_path, capsys):
    refused(post(tmp_path, capsys, "up_short.txt", "down_195.txt"), "ends at 0.35 V")


def test_command_reads_signoff_environment(tmp_path):
    shutil.copy(CASES / "up_275.txt", tmp_path / f"{NAME}_up.txt")
    shutil.copy(CASES / "down_195.txt", tmp_path / f"{NAME}_down.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.4")
    run = subprocess.run([sys.executable, str(POST), NAME], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert f"{NAME}_mv = 80.000" in run.stdout.splitlines()


# ------------------------------------------------------------ configuration
def read_toml(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing", pytrace=False)
    with path.open("rb") as handle:
        return tomllib.load(handle)


def typical_corner():
    settings = read_toml(CONFIG)
    options = settings.get("spice", {}).get("options", "").strip()
    if not options:
        pytest.fail(f"{CONFIG.relative_to(ROOT)} has no [spice] options", pytrace=False)
    tables = list(settings.get("corner", []))
    if "include" in settings:
        tables = read_toml(ROOT / settings["include"]).get("corner", []) + tables
    corner = {}
    for table in tables:
        if table.get("name") == TYPICAL:
            corner.update(table)
    missing = [key for key in ("process", "vdd", "temp") if key not in corner]
    if missing:
        pytest.fail(f"corner {TYPICAL} has no {', '.join(missing)}", pytrace=False)
    return {"options": options, "process": corner["process"],
            "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}


def netlist():
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make extracts it before the tests run",
                    pytrace=False)
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", path.read_text(), re.M | re.I)
    if not match or match.group(1).split() != PORTS:
        pytest.fail(f"{path} holds no .subckt {CELL} with ports {' '.join(PORTS)}",
                    pytrace=False)
    return path


# ------------------------------------------------------------ decks
def header(title, corner, cell_netlist):
    return "\n".join([title,
                      f".lib {spice.model_library()} {corner['process']}",
                      f".option {corner['options']}",
                      f".temp {corner['temp']:g}",
                      f".param vdd={corner['vdd']:g}",
                      f".include {cell_netlist}"]) + "\n"


def bench_deck(corner, cell_netlist):
    """The bench deck with the lines that signoff puts in its place."""
    body = DECK.read_text().splitlines(keepends=True)[1:]
    return header(f"hysteresis bench at {TYPICAL}", corner, cell_netlist) + "".join(body)


def ramp_deck(corner, cell_netlist):
    vdd = corner["vdd"]
    lines = [header(f"Schmitt inverter on slow ramps at {TYPICAL}", corner, cell_netlist),
             "vpwr vpwr 0 {vdd}"]
    for length in RAMPS_MS:
        lines += [f"vin{length} in{length} 0 pwl(0 0 {length}m {{vdd}} {2 * length}m 0)",
                  f"x{length} in{length} 0 0 vpwr vpwr y{length} {CELL}"]
    lines += [".control", f"tran {MAX_STEP} {2 * max(RAMPS_MS)}m 0 {MAX_STEP}"]
    for length in RAMPS_MS:
        for edge, crossing in (("rise", "fall"), ("fall", "rise")):
            lines.append(f"meas tran ramp{length}_{edge} find v(in{length}) "
                         f"when v(y{length})={vdd / 2:g} {crossing}=1")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, deck):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        pytest.fail(f"ngspice is not on the PATH of {sys.executable}", pytrace=False)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    (folder / "ngspice.out").write_text(run.stdout)
    problems = [line.strip() for line in run.stdout.splitlines() if FAILURE.search(line)]
    if run.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit {run.returncode}"
        pytest.fail(f"ngspice failed in {folder}: {reason}", pytrace=False)
    return run.stdout


def measured(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        pytest.fail(f"ngspice printed no {name}", pytrace=False)
    return float(match.group(1))


# ------------------------------------------------------------ ramp cross-check
# The DC bench and the two ramps run side by side, each on one thread,
# because loading the kit's models takes most of each run.
@pytest.fixture(scope="module")
def switching_points(tmp_path_factory):
    corner = typical_corner()
    cell_netlist = netlist()
    folder = tmp_path_factory.mktemp("hysteresis")
    with ThreadPoolExecutor(max_workers=2) as pool:
        bench = pool.submit(run_ngspice, folder / "bench", bench_deck(corner, cell_netlist))
        ramps = pool.submit(run_ngspice, folder / "ramps", ramp_deck(corner, cell_netlist))
        bench.result()
        ramp_text = ramps.result()

    try:
        rise, fall = hysteresis.switching_points(folder / "bench", NAME, corner["vdd"])
    except hysteresis.SweepError as error:
        pytest.fail(f"the bench gave no switching points: {error}", pytrace=False)
    points = {"dc": (rise * 1e3, fall * 1e3)}
    for length in RAMPS_MS:
        points[length] = tuple(measured(ramp_text, f"ramp{length}_{edge}") * 1e3
                               for edge in ("rise", "fall"))
    print(f"{NAME} at {TYPICAL} on {cell_netlist}, rise and fall in mV: "
          + ", ".join(f"{key if key == 'dc' else f'{key} ms'} {rise:.2f} {fall:.2f}"
                      for key, (rise, fall) in points.items()))
    return points


def test_slower_ramp_moves_points_little(switching_points):
    fast, slow = (switching_points[length] for length in RAMPS_MS)
    for edge, before, after in zip(("rise", "fall"), fast, slow):
        assert abs(after - before) < SPEED_TOLERANCE_MV, \
            f"{edge} point moved {after - before:+.2f} mV from the {RAMPS_MS[0]} ms ramp"


def test_slowest_ramp_agrees_with_dc(switching_points):
    slow = switching_points[max(RAMPS_MS)]
    for edge, ramp, dc in zip(("rise", "fall"), slow, switching_points["dc"]):
        assert abs(ramp - dc) < DC_TOLERANCE_MV, \
            f"{edge} point {ramp:.2f} mV on the {max(RAMPS_MS)} ms ramp, {dc:.2f} mV in DC"
