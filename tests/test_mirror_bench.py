# ==============================================================================
# test_mirror_bench.py
# Ratio bench read against planted currents, direct ngspice
# ==============================================================================
import pathlib
import re

import pytest

from deckrun import built_spices, figure, run_deck, set_param, with_header

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "primitives" / "mirror.sp"
CELLS = dict(re.findall(r"^X([np])\s.*\s(mirror_\S+)\s*$", DECK.read_text(), re.M))
PLANT_LINE = re.compile(r"^\.param plant_pct = 0$", re.M)


def deck_param(name):
    return int(re.search(rf"^\.param {name}\s*=\s*(\d+)\s*$", DECK.read_text(), re.M).group(1))


def bench(plant_pct, workdir, deck_text=None, cells=None):
    text = DECK.read_text() if deck_text is None else deck_text
    text = set_param(text, "plant_pct", plant_pct)
    spices = built_spices(ROOT, (cells or CELLS).values())
    output = run_deck(with_header(text, *spices), workdir)
    return figure(output, "n_err_pct"), figure(output, "p_err_pct")


# ------------------------------------------------------------------------------
# The named output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["n", "p"])
def test_figure_reads_the_output_with_fewest_units(kind):
    """The deck's unit counts are the cell's, and its ammeter is on the last output of the
    fewest units."""
    ratios = [int(r) for r in re.search(r"_k([\dx]+)_", CELLS[kind]).group(1).split("x")]
    ports = re.search(rf"^X{kind}\s+(.*)\s+mirror_", DECK.read_text(), re.M).group(1).split()
    fewest = min(ratios[1:])
    named = len(ratios) - 1 - ratios[::-1].index(fewest)
    assert deck_param(f"{kind}_ref_units") == ratios[0]
    assert deck_param(f"{kind}_out_units") == fewest
    ammeter = f"V{kind}{named}"
    assert re.search(rf"^{ammeter}\s+\S+\s+\S+\s+0$", DECK.read_text(), re.M | re.I)
    assert f"i({ammeter.lower()}) / ({kind}_out_units * iunit)" in DECK.read_text()
    assert re.search(rf"^I{kind}plant\s.*\b{ports[named]}\b", DECK.read_text(), re.M)


# ------------------------------------------------------------------------------
# Sense and scale
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("plant_pct", [1.0, -1.0])
def test_planted_current_reads_back(plant_pct, tmp_path):
    n, p = bench(plant_pct, tmp_path)
    assert n == pytest.approx(plant_pct, abs=0.05)
    assert p == pytest.approx(plant_pct, abs=0.05)


def test_no_plant_reads_near_zero(tmp_path):
    n, p = bench(0, tmp_path)
    assert abs(n) < 0.05 and abs(p) < 0.05


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_cell_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench(1.0, tmp_path, cells={"n": "mirror_nokit"})


@pytest.mark.parametrize("good, bad", [
    ("Inref  vdd  nref {iunit * n_ref_units}", "Inref  vdd  nref {iunit * n_ref_unit}"),
    ("Vn2    nh2  no2  0", "Vn2    nh2  no2"),
    ("let p_err_pct    = 100 * (i(vp3)", "let p_err_pct    = 100 * (i(vp4)"),
], ids=["undefined_parameter", "source_without_value", "unknown_vector"])
def test_garbled_deck_raises(good, bad, tmp_path):
    text = DECK.read_text()
    assert text.count(good) == 1
    with pytest.raises(RuntimeError):
        bench(1.0, tmp_path, deck_text=text.replace(good, bad))


def test_deck_without_plant_parameter_raises(tmp_path):
    with pytest.raises(ValueError):
        bench(1.0, tmp_path, deck_text=PLANT_LINE.sub("", DECK.read_text()))
