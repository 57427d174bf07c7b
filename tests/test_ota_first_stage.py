# ==============================================================================
# test_ota_first_stage.py
# First stage bench against size.py, and its comparison
# ==============================================================================
import copy
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "ota"))

import first_stage
import size
from first_stage import FIGURES, BenchError, compare, fold_pole_hz, lag_deg

EXPECTED = {"gm1_us": 500.0, "fold_mhz": 400.0, "i1_ua": 20.0, "i_src_ua": 40.0,
            "i_c_ua": 20.0, "tail_ua": 40.0, "idd_ua": 130.0, "fold_lag_deg": 5.0}


def simulated(**scales):
    """Simulated figures equal to EXPECTED, those named scaled by the factor given."""
    return {name: EXPECTED[key] * scales.get(name, 1.0) for name, key, _ in FIGURES}


def row(rows, name):
    return next(r for r in rows if r[0] == name)


# ------------------------------------------------------------------------------
# The run at tt 27 C
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_27(tmp_path_factory):
    return first_stage.run("tt", 27, tmp_path_factory.mktemp("tt_27"))


def test_tt_27_agrees_with_size(tt_27):
    rows, misses, crossover_mhz = tt_27
    assert rows, misses
    assert math.isfinite(crossover_mhz) and crossover_mhz > 0
    for name, limit_pct in (("gm1_us", 10), ("i1_p_ua", 2), ("i1_n_ua", 2), ("i_src_p_ua", 2),
                            ("i_src_n_ua", 2), ("i_c_p_ua", 2), ("i_c_n_ua", 2),
                            ("tail_ua", 2)):
        _, target, value, error_pct, _ = row(rows, name)
        assert math.isfinite(value) and value > 0
        assert abs(error_pct) <= limit_pct, f"{name}: {value} against {target}"
    assert [miss for miss in misses if not miss.startswith("tt 27 C: fold_mhz:")] == []
    _, target, value, _, tolerance_pct = row(rows, "fold_lag_deg")
    assert 0 < target < 90 and 0 < value < 90 and tolerance_pct is None


def test_tt_27_fold_pole_agrees_with_size(tt_27):
    rows, misses, _ = tt_27
    if not rows:
        pytest.fail(f"no run: {misses}")
    _, target, value, error_pct, _ = row(rows, "fold_mhz")
    if not (value and math.isfinite(value) and value > 0):
        pytest.fail(f"no fold pole read: {misses}")
    assert abs(error_pct) <= 10, f"fold_mhz: {value} against {target}"


# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------

def test_equal_figures_hold():
    rows, misses = compare(EXPECTED, simulated())
    assert misses == []
    assert [r[0] for r in rows] == [name for name, _, _ in FIGURES]


@pytest.mark.parametrize("name, scale, missed", [
    ("gm1_us", 1.101, True), ("gm1_us", 1.099, False), ("gm1_us", 0.899, True),
    ("fold_mhz", 0.899, True), ("fold_mhz", 1.099, False), ("fold_mhz", 1.101, True),
    ("i1_p_ua", 1.021, True), ("i_src_n_ua", 0.979, True), ("i_c_n_ua", 1.021, True),
    ("tail_ua", 1.021, True), ("tail_ua", 1.019, False), ("i_c_p_ua", 0.981, False)])
def test_a_figure_past_its_tolerance_is_a_miss(name, scale, missed):
    rows, misses = compare(EXPECTED, simulated(**{name: scale}))
    assert row(rows, name)[3] == pytest.approx(100 * (scale - 1))
    assert bool(misses) == missed
    assert all(miss.startswith(f"{name}:") for miss in misses)


@pytest.mark.parametrize("name", ["idd_ua", "fold_lag_deg"])
def test_shown_figures_are_not_held(name):
    rows, misses = compare(EXPECTED, simulated(**{name: 1.5}))
    assert misses == []
    assert row(rows, name)[3] == pytest.approx(50.0)


def test_gm1_of_the_wrong_sign_is_a_miss():
    _, misses = compare(EXPECTED, simulated(gm1_us=-1.0))
    assert len(misses) == 1 and misses[0].startswith("gm1_us:")


# ------------------------------------------------------------------------------
# Missing and non-finite figures
# ------------------------------------------------------------------------------

def test_a_missing_simulated_figure_is_a_miss():
    figures = simulated()
    del figures["i1_n_ua"]
    rows, misses = compare(EXPECTED, figures)
    assert misses == ["i1_n_ua: no simulated figure (not read)"]
    assert row(rows, "i1_n_ua")[2] is None


def test_a_missing_sizing_figure_is_a_miss():
    expected = dict(EXPECTED)
    del expected["tail_ua"]
    _, misses = compare(expected, simulated())
    assert misses == ["tail_ua: no sizing figure tail_ua"]


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_a_non_finite_figure_is_a_miss(value):
    figures = simulated()
    figures["gm1_us"] = value
    _, misses = compare(EXPECTED, figures)
    assert len(misses) == 1 and misses[0].startswith("gm1_us: not finite")


# ------------------------------------------------------------------------------
# Fold pole
# ------------------------------------------------------------------------------

FREQ_HZ = np.logspace(3, 10, 351)


def test_one_pole_impedance_reads_back():
    """1.7 kohm against 150 fF: a single pole at p falls 3 dB (not 3.01 dB) at
    p sqrt(10^0.3 - 1)."""
    r_ohm, c_f = 1.7e3, 150e-15
    pole_hz = 1 / (2 * math.pi * r_ohm * c_f)
    z_fold = r_ohm / (1 + 1j * FREQ_HZ / pole_hz)
    assert fold_pole_hz(FREQ_HZ, np.abs(z_fold)) == pytest.approx(
        pole_hz * math.sqrt(10 ** 0.3 - 1), rel=1e-3)


@pytest.mark.parametrize("magnitude", [
    np.ones_like(FREQ_HZ),
    1 + FREQ_HZ / 1e9,
    10 ** (-2.9 / 20 * FREQ_HZ / FREQ_HZ[-1])],
    ids=["flat", "rising", "falls_2.9_db"])
def test_an_ac_run_that_never_falls_3_db_fails(magnitude):
    with pytest.raises(BenchError, match="never falls 3 dB"):
        fold_pole_hz(FREQ_HZ, magnitude)


def test_a_missing_pole_is_reported_as_a_miss():
    with pytest.raises(BenchError) as failed:
        fold_pole_hz(FREQ_HZ, np.ones_like(FREQ_HZ))
    figures = simulated()
    del figures["fold_mhz"]
    _, misses = compare(EXPECTED, figures, {"fold_mhz": str(failed.value)})
    assert len(misses) == 1
    assert misses[0].startswith("fold_mhz: no simulated figure (the fold node's |Z| never "
                                "falls 3 dB")


@pytest.mark.parametrize("magnitude", [
    np.full(351, np.nan), np.zeros(351), np.ones(350)], ids=["nan", "zero", "short"])
def test_garbled_ac_data_fails(magnitude):
    with pytest.raises(BenchError):
        fold_pole_hz(FREQ_HZ, magnitude)


# ------------------------------------------------------------------------------
# Fold lag at the crossover
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("at_hz", [37e6, 400e6, 3e9])
def test_one_pole_lag_reads_back(at_hz):
    pole_hz = 400e6
    gm1 = 500e-6 / (1 + 1j * FREQ_HZ / pole_hz)
    assert lag_deg(FREQ_HZ, gm1, at_hz) == pytest.approx(
        math.degrees(math.atan(at_hz / pole_hz)), abs=0.05)


def test_lag_past_180_deg_is_unwrapped():
    """Three poles at 100 MHz lag 270 deg in all; the wrapped phase would read -90."""
    gm1 = 500e-6 / (1 + 1j * FREQ_HZ / 100e6) ** 3
    assert lag_deg(FREQ_HZ, gm1, 5e9) == pytest.approx(
        3 * math.degrees(math.atan(50)), abs=0.1)


@pytest.mark.parametrize("at_hz", [500.0, 2e10])
def test_lag_outside_the_sweep_fails(at_hz):
    with pytest.raises(BenchError, match="outside the sweep"):
        lag_deg(FREQ_HZ, np.ones_like(FREQ_HZ, complex), at_hz)


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def test_markdown_names_the_run_and_the_crossover():
    rows, _ = compare(EXPECTED, simulated())
    text = first_stage.markdown_text({("tt", 27): (rows, [], 36.94)},
                                     "python first_stage.py --markdown out.md", "commit abc1234",
                                     "The bench holds the first stage.")
    assert "made by `python first_stage.py --markdown out.md` on commit abc1234" in text
    assert "The bench holds the first stage." in text
    assert "## 2. tt 27 C" in text
    assert "| fold_lag_deg | 5 | 5 | +0.00 | - |" in text
    assert "crossover, 36.9 MHz" in text
    assert "miss" not in text


def test_markdown_lists_the_misses():
    rows, misses = compare(EXPECTED, simulated(tail_ua=1.03))
    text = first_stage.markdown_text({("fs", 125): (rows, misses, 28.7)}, "run", "commit a", "")
    assert "## 2. fs 125 C" in text
    assert "\n- tail_ua: 41.2 against the sizing's 40, +3.00 % off, outside 2 %\n" in text


# ------------------------------------------------------------------------------
# The folding-source cell
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sizing():
    return first_stage.load_sizing()


@pytest.fixture(scope="module")
def fold_text(sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("fold")
    return first_stage.write_cell(sizing, "fold", folder).read_text()


def edited(text, instance, new_line):
    """The netlist with one instance's line replaced, or dropped when new_line is None."""
    lines = text.splitlines()
    index = next(k for k, line in enumerate(lines) if line.split()[:1] == [instance])
    lines[index:index + 1] = [] if new_line is None else [new_line]
    return "\n".join(lines) + "\n"


def test_fold_cell_holds_the_sizing(sizing, fold_text):
    roles, idle = first_stage.fold_fingers(sizing, fold_text)
    for role, entry in first_stage.FOLD_ROLES.items():
        assert len(roles[role]) == sizing["device"][entry]["fingers"], role
    assert len(roles[("m1", "ref", "s")]) == len(roles[("o2", "cb", "m2")]) == 40
    assert idle == sum(1 for line in fold_text.splitlines()
                       if line.startswith("X") and line.split()[2] == "b")


@pytest.mark.parametrize("instance, new_line, match", [
    ("XA1", None, r"39 finger\(s\) on m1 ref s"),
    ("XCR1", "XCR1 ref cb mref b sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5", "the sizing's mbpr"),
    ("XC1", "XC1 m3 ref s b sky130_fd_pr__nfet_01v8_lvt w=5 l=1.5", "the sizing's mpn"),
    ("XC1", "XC1 m3 cb s b sky130_fd_pr__pfet_01v8_lvt w=5 l=1.5", "none of the bench's roles"),
    ("XA1", "XA1 m1 ref s s sky130_fd_pr__pfet_01v8_lvt w=5 l=1.5", "body on s")],
    ids=["finger_missing", "cascode_length", "wrong_model", "gate_elsewhere", "body_elsewhere"])
def test_a_fold_cell_unlike_the_sizing_fails(sizing, fold_text, instance, new_line, match):
    with pytest.raises(BenchError, match=match):
        first_stage.fold_fingers(sizing, edited(fold_text, instance, new_line))


def test_fold_cell_ports_in_another_order_fail(sizing, fold_text):
    swapped = fold_text.replace(" ref o1 o2 o3 ", " ref o2 o1 o3 ", 1)
    assert swapped != fold_text
    with pytest.raises(BenchError, match="ports ref o2 o1"):
        first_stage.fold_fingers(sizing, swapped)


def test_cell_fingers_are_read_through_the_instance(sizing, fold_text):
    roles, _ = first_stage.fold_fingers(sizing, fold_text)
    vectors = first_stage.current_vectors(sizing, roles, ("o1", "cb", "m1"))
    assert len(vectors) == sizing["device"]["m4"]["fingers"]
    assert "@m.xfold.xca1.msky130_fd_pr__pfet_01v8_lvt[id]" in vectors
    assert first_stage.current_vectors(sizing, roles, "m2p")[0] == \
        "@m.xm2p_0.msky130_fd_pr__nfet_03v3_nvt[id]"


def test_a_cell_the_sizing_misnames_fails(sizing, tmp_path):
    changed = copy.deepcopy(sizing)
    changed["cell"]["fold"]["name"] += "_x"
    with pytest.raises(BenchError, match="the generator draws"):
        first_stage.write_cell(changed, "fold", tmp_path)


def test_a_cell_the_generator_refuses_fails(sizing, tmp_path):
    changed = copy.deepcopy(sizing)
    changed["cell"]["fold"]["bias_fingers"] = 7
    with pytest.raises(BenchError, match="refuses"):
        first_stage.write_cell(changed, "fold", tmp_path)


def test_a_sizing_whose_cell_differs_from_the_budget_fails(sizing):
    budget = size.load_budget()
    first_stage.check_up_to_date(sizing, budget)
    changed = copy.deepcopy(sizing)
    changed["cell"]["fold"]["ratios"] = [1, 4, 4, 1]
    with pytest.raises(BenchError, match=r"\[cell.fold\] differs"):
        first_stage.check_up_to_date(changed, budget)
    del changed["cell"]["fold"]
    with pytest.raises(BenchError, match=r"no \[cell.fold\]"):
        first_stage.check_up_to_date(changed, budget)


def test_a_missing_sizing_is_a_miss(tmp_path):
    rows, misses, crossover_mhz = first_stage.run("tt", 27, sizing_path=tmp_path / "none.toml")
    assert rows == [] and crossover_mhz is None
    assert len(misses) == 1 and "none.toml: no such sizing" in misses[0]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("argv", [
    ["--corner", "tt"],
    ["--corner", "tt", "--temp", "30"],
    ["--corner", "xx", "--temp", "27"],
    ["--markdown", "out.md", "--corner", "tt", "--temp", "27"]])
def test_bad_arguments_exit_2(argv):
    with pytest.raises(SystemExit) as done:
        first_stage.main(argv)
    assert done.value.code == 2
