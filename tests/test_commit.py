# ======================================================================
# test_commit.py            pytest suite for the commit of reports
# ======================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "study" / "sizing"))
sys.path.insert(0, str(ROOT / "compare"))
import dc_check  # noqa: E402
import dc_sizing  # noqa: E402
import kit_compare  # noqa: E402
import spice  # noqa: E402
from kit_compare import CompareError  # noqa: E402
from spice import StudyError  # noqa: E402

TT = "tt_025C_0v40"
HELPERS = [(spice.git_commit, StudyError), (kit_compare.git_commit, CompareError)]


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


# ------------------------------------------------------------ helper
@pytest.mark.parametrize("helper, error", HELPERS)
def test_commit_is_the_tree_head(helper, error):
    commit = helper()
    assert git("rev-parse", commit.removesuffix("-dirty")) == git("rev-parse", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    assert commit.endswith("-dirty") == bool(changed)


@pytest.mark.parametrize("helper, error", HELPERS)
def test_commit_outside_a_work_tree_fails(helper, error, tmp_path):
    with pytest.raises(error, match="not a git repository"):
        helper(tmp_path)


@pytest.mark.parametrize("helper, error", HELPERS)
def test_commit_without_git_fails(helper, error, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(error, match="cannot run git"):
        helper()


# ------------------------------------------------------------ generators
@pytest.mark.parametrize("tool, cells", [
    (dc_check, ["kisma__inv_1"]),
    (dc_sizing, ["kisma__inv_1"]),
    (dc_sizing, ["kisma__nand3_1", "kisma__nor3_1"]),
])
def test_study_without_git_writes_nothing(tool, cells, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(SystemExit, match="cannot run git"):
        tool.main(cells + ["--out", str(out), "--work", str(tmp_path / "work")])
    assert not any(out.iterdir())
    assert not (tmp_path / "work").exists()


def test_compare_without_git_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "out"
    out.mkdir()
    assert kit_compare.main(["--out", str(out), "--work", str(tmp_path / "work"),
                             "kisma__inv_1"]) == 1
    assert "cannot run git" in capsys.readouterr().err
    assert not any(out.iterdir())


# ------------------------------------------------------------ compare report
def side(cell, side_cell, which, command, commit=None):
    figures = {"delay": 2e-7, "energy": 3e-15, "leakage_mean": 4e-12, "area": 5.0}
    details = [("half_period", "us", 5.0), ("command", "", command)]
    if commit:
        details.append(("commit", "", commit))
    return (cell, side_cell, which, TT, figures, details)


def test_compare_report_shows_each_run_commit(tmp_path):
    corners = {TT: {"process": "tt", "temp": 25, "vdd": 0.4}}
    old = [side("kisma__nand3_1", "kisma__nand3_1", "kisma", "old run"),
           side("kisma__nand3_1", "sky130_fd_sc_hd__nand3_1", "kit", "old run")]
    rows, details = kit_compare.merge([], [], old, [TT])
    stored = tmp_path / "details.csv"
    kit_compare.write_table(stored, kit_compare.DETAIL_FIELDS, details, "probes")
    details = kit_compare.read_table(stored, kit_compare.DETAIL_FIELDS)

    for run in (side("kisma__inv_1", "kisma__inv_1", "kisma", "new run", "1111111"),
                side("kisma__inv_1", "sky130_fd_sc_hd__inv_1", "kit", "new run",
                     "2222222-dirty")):
        rows, details = kit_compare.merge(rows, details, [run], [TT])
    report = tmp_path / "kit_compare.md"
    kit_compare.write_report(report, rows, details, corners, "gmin=1e-15")

    text = report.read_text()
    reproduction = text[text.index("Reproduction"):].splitlines()
    assert [line for line in reproduction if line.startswith("| `")] == [
        f"| `new run` | 1111111 | kisma__inv_1 at {TT} |",
        f"| `new run` | 2222222-dirty | sky130_fd_sc_hd__inv_1 at {TT} |",
        f"| `old run` | not recorded | kisma__nand3_1 at {TT}, sky130_fd_sc_hd__nand3_1 at {TT} |",
    ]
    assert "lead fills in" not in text
