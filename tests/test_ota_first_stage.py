# ==============================================================================
# test_ota_first_stage.py
# First stage bench against size.py, and its comparison
# ==============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "ota"))

import first_stage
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

def test_tt_27_agrees_with_size(tmp_path):
    rows, misses, crossover_mhz = first_stage.run("tt", 27, tmp_path)
    assert misses == []
    assert math.isfinite(crossover_mhz) and crossover_mhz > 0
    for name, limit_pct in (("gm1_us", 10), ("fold_mhz", 10), ("i1_p_ua", 2), ("i1_n_ua", 2),
                            ("i_src_p_ua", 2), ("i_src_n_ua", 2), ("i_c_p_ua", 2),
                            ("i_c_n_ua", 2), ("tail_ua", 2)):
        _, target, value, error_pct, _ = row(rows, name)
        assert math.isfinite(value) and value > 0
        assert abs(error_pct) <= limit_pct, f"{name}: {value} against {target}"
    _, target, value, _, tolerance_pct = row(rows, "fold_lag_deg")
    assert 0 < target < 90 and 0 < value < 90 and tolerance_pct is None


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


def test_markdown_names_the_crossover():
    rows, _ = compare(EXPECTED, simulated())
    text = first_stage.markdown_text({("tt", 27): (rows, [], 36.94)})
    assert "| fold_lag_deg | 5 | 5 | +0.00 | - |" in text
    assert "crossover, 36.9 MHz" in text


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
