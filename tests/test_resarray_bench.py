# ==============================================================================
# test_resarray_bench.py
# Resistor ratio bench read against planted resistors
# ==============================================================================
import pathlib
import re

import pytest

from deckrun import built_spices, figure, run_deck, set_param, with_header

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "primitives" / "resarray.sp"
CELL = re.search(r"^Xdut\s.*\s(resarray_\S+)\s*$", DECK.read_text(), re.M).group(1)
PLANT_LINE = re.compile(r"^\.param plant_a_ohm\s*=\s*0\s*$", re.M)


def bench(workdir, plant_a_ohm=0, plant_b_ohm=0, deck_text=None, cell=CELL, temp=27):
    text = DECK.read_text() if deck_text is None else deck_text
    text = set_param(text, "plant_a_ohm", plant_a_ohm)
    text = set_param(text, "plant_b_ohm", plant_b_ohm)
    text = with_header(text, *built_spices(ROOT, [cell]), resistors=True)
    if temp != 27:
        assert text.count("\n.temp 27\n") == 1
        text = text.replace("\n.temp 27\n", f"\n.temp {temp}\n")
    output = run_deck(text, workdir)
    return {name: figure(output, name)
            for name in ("ratio_err_pct", "ratio_sys_pct", "r_a_kohm", "r_b_kohm")}


# ------------------------------------------------------------------------------
# Sense and scale
# ------------------------------------------------------------------------------

def test_no_plant_reads_near_zero(tmp_path):
    figures = bench(tmp_path)
    assert abs(figures["ratio_err_pct"]) < 0.01
    assert figures["ratio_sys_pct"] == figures["ratio_err_pct"]


@pytest.mark.parametrize("output, sign", [("a", 1), ("b", -1)])
def test_planted_resistor_reads_back(output, sign, tmp_path):
    """1 % of R_b in series with output a reads +1 %, with output b 1 / 1.01 - 1 = -0.99 %."""
    r_b_ohm = 1e3 * bench(tmp_path / "clean")["r_b_kohm"]
    figures = bench(tmp_path / "planted", **{f"plant_{output}_ohm": 0.01 * r_b_ohm})
    assert figures["ratio_err_pct"] == pytest.approx(sign * 1.0, abs=0.05)
    assert figures["ratio_sys_pct"] == figures["ratio_err_pct"]


# ------------------------------------------------------------------------------
# Nominal resistance from the kit's model
# ------------------------------------------------------------------------------
# The continuous sky130_fd_pr__res_xhigh_po, which the bench and signoff both load, with each
# unit a head at either end and a body between.
UNITS        = 8
W_UM         = 1.41
L_UM         = 42.4
RSHEET_OHM   = 2000.0
BODY_TC      = (-1.47e-3 - 5e-7 * RSHEET_OHM, 2.7e-6)
HEAD_TC      = (-4.3e-4, -1.3e-5)
TNOM_C       = 25.0


def model_output_kohm(temp_c):
    """One output's resistance at tt from the model's sheet, heads and temperature
    coefficients. Left out: the body's voltage coefficient, below 1e-7 at 25 mV a unit, and its
    substrate term, about -0.03 % with the units 0.5 to 0.7 V above the body."""
    leff, weff = L_UM - 0.0592, W_UM - 0.056
    dt = temp_c - TNOM_C
    body = RSHEET_OHM * leff / weff * (1 + BODY_TC[0] * dt + BODY_TC[1] * dt**2)
    head = 188.2 / (weff + 1.41) * (1 + HEAD_TC[0] * dt + HEAD_TC[1] * dt**2)
    return UNITS * (body + 2 * head) / 1e3


def test_nominal_resistance_matches_model(tmp_path):
    # ngspice applies no temperature coefficient to the body, whose value is an expression of
    # its voltages (skywater-pdk issue 169), so at 27 C the run reads 0.5 % above this figure.
    figures = bench(tmp_path)
    assert figures["r_a_kohm"] == pytest.approx(model_output_kohm(27), rel=0.01)
    assert figures["r_b_kohm"] == pytest.approx(model_output_kohm(27), rel=0.01)


@pytest.mark.xfail(strict=True, reason="ngspice leaves out the body's temperature coefficient "
                   "(skywater-pdk issue 169): at 125 C it reads about 28 % above the model")
def test_hot_resistance_matches_model(tmp_path):
    assert bench(tmp_path, temp=125)["r_a_kohm"] == pytest.approx(model_output_kohm(125), rel=0.01)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_cell_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench(tmp_path, cell="resarray_nokit")


@pytest.mark.parametrize("good, bad", [
    ("Va     ha   low  {vacross}", "Va     ha   low  {vacros}"),
    ("Vmb    hb   mb   0", "Vmb    hb   mb"),
    ("let r_b           = vacross / i(vmb)", "let r_b           = vacross / i(vmc)"),
    ("let ratio_err_pct = 100 * (r_a / r_b - 1)", "let ratio_err_pct = 100 * (r_a / r_c - 1)"),
], ids=["undefined_parameter", "source_without_value", "unknown_vector", "unknown_figure_term"])
def test_garbled_deck_raises(good, bad, tmp_path):
    text = DECK.read_text()
    assert text.count(good) == 1
    with pytest.raises(RuntimeError):
        bench(tmp_path, deck_text=text.replace(good, bad))


def test_deck_without_plant_parameter_raises(tmp_path):
    with pytest.raises(ValueError):
        bench(tmp_path, plant_a_ohm=5000, deck_text=PLANT_LINE.sub("", DECK.read_text()))


@pytest.mark.parametrize("output", [
    "",
    "ratio_sys_pct = 0.0\n",
    "ratio_err_pct = \n",
    "ratio_err_pct = 1.0%\n",
    "ratio_err_pct = nan\n",
    "ratio_err_pct = 1.0\nratio_err_pct = 1.0\n",
], ids=["empty", "no_line", "no_value", "unit_glued", "nan", "twice"])
def test_garbled_figure_raises(output):
    with pytest.raises(ValueError):
        figure(output, "ratio_err_pct")
