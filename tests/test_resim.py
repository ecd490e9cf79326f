# ======================================================================
# test_resim.py             Liberty figures at a converged time step
# ======================================================================
# benches/resim.py re-simulates the committed Liberty at two points where
# the characteriser's time step was once as long as the edge it measured:
# kisma__nor3_1 A to Y at the first slew and load of ss_n40C_0v40, and
# the flop's D and RESET_B capacitance at tt_025C_0v40. Each figure must
# be within the mission's 5 % (or 2 ps) of a run whose halved time step
# moves no figure by 0.5 % or more.

import concurrent.futures
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import resim  # noqa: E402

LIB = ROOT / "lib"
EXTRACTED = ROOT / "build" / "extracted"
ARC = ("ss_n40C_0v40", "kisma__nor3_1", "A", "Y", 0, 0, {"B": 0, "C": 0})
CAPS = ("tt_025C_0v40", "kisma__dfrlc_1")
RUNS = {}


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; make extract writes it",
                    pytrace=False)
    return path


def points():
    corner, cell, pin, output, i, j, sides = ARC
    arc = resim.Arc(resim.Library(LIB / f"kisma__{corner}.lib"), cell, pin, output, i, j,
                    sides, netlist(cell))
    corner, cell = CAPS
    caps = resim.Caps(resim.Library(LIB / f"kisma__{corner}.lib"), cell, netlist(cell))
    return {"arc": arc, "caps": caps}


# Both points run side by side, once for the module
def results(tmp_path_factory):
    if not RUNS:
        found = points()
        work = tmp_path_factory.mktemp("resim")
        with concurrent.futures.ThreadPoolExecutor(len(found)) as pool:
            futures = {name: pool.submit(resim.converge, point.simulate(work / name),
                                         point.start())
                       for name, point in found.items()}
            for name, future in futures.items():
                figures, history = future.result()
                RUNS[name] = (found[name], figures, history)
    return RUNS


def check(tmp_path_factory, kind, name, absolute):
    point, figures, history = results(tmp_path_factory)[kind]
    ok, error = resim.judge(figures[name], point.liberty[name], absolute)
    steps = ", ".join(f"{step:.4g}" for step, _ in history)
    print(f"\n{name}: Liberty {point.liberty[name]:.6g}, re-simulated {figures[name]:.6g} "
          f"({error:+.2%}), steps {steps} ns")
    assert ok, (f"{name} is {point.liberty[name]:.6g} in the Liberty and {figures[name]:.6g} "
                f"re-simulated, {error:+.2%}, outside {resim.LIMIT:.0%}")


@pytest.mark.parametrize("name", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"])
def test_nor3_ss_first_entry(tmp_path_factory, name):
    check(tmp_path_factory, "arc", name, resim.ABSOLUTE_NS)


@pytest.mark.parametrize("name", ["D_rise", "D_fall", "RESET_B_rise", "RESET_B_fall"])
def test_flop_pin_capacitance_tt(tmp_path_factory, name):
    check(tmp_path_factory, "caps", name, 0.0)


# ------------------------------------------------------------ convergence rule
def sequence(*runs):
    """A simulate() that returns the given figures in turn and records its steps."""
    steps = []

    def simulate(step):
        steps.append(step)
        return dict(runs[len(steps) - 1])
    return simulate, steps


def test_converge_stops_when_a_halving_moves_under_the_share():
    simulate, steps = sequence({"a": 100.0}, {"a": 90.0}, {"a": 89.56})
    figures, history = resim.converge(simulate, 8.0)
    assert figures == {"a": 89.56}
    assert steps == [8.0, 4.0, 2.0]
    assert [step for step, _ in history] == steps


def test_converge_goes_on_just_past_the_share():
    # 0.502 % of the finer figure, then 0.1 %
    simulate, steps = sequence({"a": 100.502}, {"a": 100.0}, {"a": 99.9})
    figures, _ = resim.converge(simulate, 1.0)
    assert figures == {"a": 99.9} and len(steps) == 3


@pytest.mark.parametrize("runs", [
    ({"a": 1.0, "b": 2.0}, {"a": 1.0, "b": 2.2}, {"a": 1.0, "b": 2.201}),
    ({"a": 2.0, "b": 1.0}, {"a": 2.2, "b": 1.0}, {"a": 2.201, "b": 1.0}),
])
def test_converge_takes_the_figure_that_moves_most_in_either_order(runs):
    simulate, steps = sequence(*runs)
    resim.converge(simulate, 1.0)
    assert len(steps) == 3


def test_converge_fails_when_undecided():
    simulate, _ = sequence(*({"a": 100.0 + 10 * k} for k in range(4)))
    with pytest.raises(resim.CheckError, match="undecided: after 3 halvings"):
        resim.converge(simulate, 1.0, halvings=3)


def test_converge_refuses_runs_with_other_figures():
    simulate, _ = sequence({"a": 1.0}, {"b": 1.0})
    with pytest.raises(resim.CheckError, match="gives"):
        resim.converge(simulate, 1.0)


def test_converge_refuses_a_step_that_is_not_positive():
    simulate, _ = sequence({"a": 1.0})
    with pytest.raises(resim.CheckError, match="not positive"):
        resim.converge(simulate, 0.0)


# ------------------------------------------------------------ the limit
@pytest.mark.parametrize("figure, passes", [(105.0, True), (105.01, False),
                                            (95.0, True), (94.99, False)])
def test_judge_at_the_limit(figure, passes):
    assert resim.judge(100.0, figure)[0] is passes


def test_judge_takes_two_picoseconds_for_short_figures():
    assert resim.judge(0.010, 0.012, resim.ABSOLUTE_NS)[0]
    assert not resim.judge(0.010, 0.01201, resim.ABSOLUTE_NS)[0]


def test_judge_gives_the_sign_of_the_liberty_error():
    assert resim.judge(10.74, 10.08)[1] == pytest.approx(-0.06145, abs=1e-4)
    assert resim.judge(2.94, 3.34)[1] == pytest.approx(0.1361, abs=1e-4)


# ------------------------------------------------------------ inputs
OUTPUT = "d1 = 1.0e-05 targ= 3.6e-05 trig= 2.6e-05\ns1 = 2.9e-06\nRESIM END\n"


def test_values_reads_the_measurements():
    assert resim.values(OUTPUT, ["d1", "s1"]) == {"d1": 1.0e-05, "s1": 2.9e-06}


def test_values_refuses_a_cut_run():
    with pytest.raises(resim.CheckError, match="cut short"):
        resim.values(OUTPUT.replace("RESIM END", ""), ["d1"])


def test_values_refuses_a_missing_measurement():
    with pytest.raises(resim.CheckError, match="printed no s2"):
        resim.values(OUTPUT, ["d1", "s2"])


def test_values_refuses_a_garbled_number():
    with pytest.raises(resim.CheckError, match="'2.9e-O6' for s1, not a number"):
        resim.values(OUTPUT.replace("2.9e-06", "2.9e-O6"), ["d1", "s1"])


def test_values_refuses_a_value_printed_twice():
    with pytest.raises(resim.CheckError, match="d1 twice"):
        resim.values("d1 = 1.0\n" + OUTPUT, ["d1"])


def test_library_refuses_a_missing_file(tmp_path):
    with pytest.raises(resim.CheckError, match="missing"):
        resim.Library(tmp_path / "kisma__nokit.lib")


def test_library_refuses_a_garbled_threshold(tmp_path):
    text = (LIB / "kisma__tt_025C_0v40.lib").read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace("slew_lower_threshold_pct_rise : 20",
                                    "slew_lower_threshold_pct_rise : 2O", 1))
    with pytest.raises(resim.CheckError, match="not a number"):
        resim.Library(garbled)


def test_library_refuses_a_corner_of_another_temperature(tmp_path):
    text = (LIB / "kisma__tt_025C_0v40.lib").read_text()
    changed = tmp_path / "changed.lib"
    changed.write_text(text.replace("nom_temperature : 25", "nom_temperature : 26", 1))
    with pytest.raises(resim.CheckError, match="nom_temperature 26"):
        resim.Library(changed)


def test_arc_refuses_an_input_without_a_level():
    library = resim.Library(LIB / "kisma__ss_n40C_0v40.lib")
    with pytest.raises(resim.CheckError, match="no level is given for C"):
        resim.Arc(library, "kisma__nor3_1", "A", "Y", 0, 0, {"B": 0},
                  netlist("kisma__nor3_1"))


def test_arc_refuses_an_entry_outside_the_table():
    library = resim.Library(LIB / "kisma__ss_n40C_0v40.lib")
    with pytest.raises(resim.CheckError, match="outside"):
        resim.Arc(library, "kisma__nor3_1", "A", "Y", 7, 0, {"B": 0, "C": 0},
                  netlist("kisma__nor3_1"))


def test_pwl_refuses_overlapping_edges():
    with pytest.raises(resim.CheckError, match="edges overlap at 12 ns"):
        resim.pwl(0, [(10.0, 5.0, 1), (12.0, 5.0, 0)], 0.4)


def test_pwl_refuses_an_edge_to_the_same_level():
    with pytest.raises(resim.CheckError, match="leaves the level as it is"):
        resim.pwl(0, [(10.0, 5.0, 1), (20.0, 5.0, 1)], 0.4)


def test_pwl_writes_the_ramps_in_seconds():
    assert resim.pwl(0, [(10.0, 5.0, 1)], 0.4) == "pwl(0 0 1e-08 0 1.5e-08 0.4)"
