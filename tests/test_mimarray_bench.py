# ==============================================================================
# test_mimarray_bench.py
# Capacitor ratio bench read against planted capacitors
# ==============================================================================
import pathlib
import re

import pytest

from deckrun import built_spices, figure, run_deck, set_param, with_header

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "primitives" / "mimarray.sp"
CELL = re.search(r"^Xdut\s.*\s(mimarray_\S+)\s*$", DECK.read_text(), re.M).group(1)


def bench(workdir, plant_s_ff=0, plant_f_ff=0, deck_text=None, cell=CELL):
    text = DECK.read_text() if deck_text is None else deck_text
    text = set_param(text, "plant_s_ff", plant_s_ff)
    text = set_param(text, "plant_f_ff", plant_f_ff)
    text = with_header(text, *built_spices(ROOT, [cell]), capacitors=True)
    output = run_deck(text, workdir)
    return {name: figure(output, name)
            for name in ("ratio_err_pct", "ratio_sys_pct", "c_s_ff", "c_f_ff")}


# ------------------------------------------------------------------------------
# Sense and scale
# ------------------------------------------------------------------------------

def test_no_plant_reads_near_zero(tmp_path):
    figures = bench(tmp_path)
    assert abs(figures["ratio_err_pct"]) < 0.01
    assert figures["ratio_sys_pct"] == figures["ratio_err_pct"]


@pytest.mark.parametrize("capacitor, want_pct", [("s", 1.0), ("f", 100 * (1 / 1.01 - 1))],
                         ids=["c_s", "c_f"])
def test_planted_capacitor_reads_back(capacitor, want_pct, tmp_path):
    """1 % of C_F beside C_S reads +1 %, beside C_F 1 / 1.01 - 1 = -0.990 %."""
    c_f_ff = bench(tmp_path / "clean")["c_f_ff"]
    figures = bench(tmp_path / "planted", **{f"plant_{capacitor}_ff": 0.01 * c_f_ff})
    assert figures["ratio_err_pct"] == pytest.approx(want_pct, abs=0.05)
    assert figures["ratio_sys_pct"] == figures["ratio_err_pct"]


# ------------------------------------------------------------------------------
# Nominal capacitance from the kit's model
# ------------------------------------------------------------------------------
# The continuous sky130_fd_pr__cap_mim_m3_1 in models_capacitors.spice is one capacitor of
# ca (w + dw) (l + dw), with ca and dw the nominal sw_cap_mim_ca and sw_cap_mim_dw of
# parameters_cap_nom.spice. Each of C_S and C_F is UNITS such units.
UNITS        = 4
W_UM         = 7.755
L_UM         = 7.755
CA_FF_UM2    = 2.0
DW_UM        = 0.15


def model_capacitor_ff():
    """One capacitor from the model's area term and its edge terms. The edge terms are 3.8 %
    of the whole, so a run that lost them would fail the 1 % test."""
    area = CA_FF_UM2 * W_UM * L_UM
    edge = CA_FF_UM2 * DW_UM * (W_UM + L_UM) + CA_FF_UM2 * DW_UM**2
    return UNITS * (area + edge)


def test_nominal_capacitance_matches_model(tmp_path):
    figures = bench(tmp_path)
    assert figures["c_s_ff"] == pytest.approx(model_capacitor_ff(), rel=0.01)
    assert figures["c_f_ff"] == pytest.approx(model_capacitor_ff(), rel=0.01)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_cell_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench(tmp_path, cell="mimarray_nokit")


@pytest.mark.parametrize("good, bad", [
    ("Vtop   top  0    dc {vtop} ac 0", "Vtop   top  0    dc {vtopp} ac 0"),
    ("Vf     bf   0    dc {vtop} ac 0", "Vf     bf   0"),
    ("let c_f = imag(i(vtop))", "let c_f = imag(i(vtopp))"),
    ("ratio_err_pct = 100 * (ac1.c_s / c_f - 1)", "ratio_err_pct = 100 * (ac1.c_s / c_g - 1)"),
    ("alter vf acmag = 1", "alter vg acmag = 1"),
], ids=["undefined_parameter", "source_without_value", "unknown_vector", "unknown_figure_term",
        "unknown_altered_source"])
def test_garbled_deck_raises(good, bad, tmp_path):
    text = DECK.read_text()
    assert text.count(good) == 1
    with pytest.raises(RuntimeError):
        bench(tmp_path, deck_text=text.replace(good, bad))


@pytest.mark.parametrize("name", ["plant_s_ff", "plant_f_ff"])
def test_deck_without_plant_parameter_raises(name, tmp_path):
    line = re.compile(rf"^\.param {name}\s*=\s*0\s*$", re.M)
    text, count = line.subn("", DECK.read_text())
    assert count == 1
    with pytest.raises(ValueError):
        bench(tmp_path, deck_text=text, **{name: 5.0})
