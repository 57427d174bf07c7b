# ==============================================================================
# test_pair_dummies_bench.py
# The pair dummy bench read against planted offsets, direct ngspice
# ==============================================================================
import pathlib
import re

import pytest

from deckrun import built_spices, figure, run_deck, set_param, with_header

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "primitives" / "pair_dummies.sp"
CELL = re.search(r"^Xdut\s.*\s(\S+)\s*$", DECK.read_text(), re.M).group(1)

SWEEP_LINE = re.compile(r"^dc Vdiff (\S+) (\S+) (\S+)\s*$", re.M)


def bench_figures(plant_mv, workdir, root=ROOT, deck_text=None):
    """vos_mv and imbalance_pct of one run at tt 27 C on the schematic built under `root`."""
    text = DECK.read_text() if deck_text is None else deck_text
    text = set_param(text, "vos_plant_mv", plant_mv)
    out = run_deck(with_header(text, *built_spices(root, [CELL])), workdir)
    return figure(out, "vos_mv"), figure(out, "imbalance_pct")


def test_deck_names_the_native_one_gate_pair():
    assert CELL == "diffpair_nnvt_w0p42_l0p5_nf2_d1"


# ------------------------------------------------------------------------------
# Sense and scale: a plant moves the reading by itself, whatever the cell's own figure
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def unplanted(tmp_path_factory):
    return bench_figures(0, tmp_path_factory.mktemp("none"))


@pytest.mark.parametrize("plant_mv", [1.0, -1.0])
def test_planted_offset_reads_back(unplanted, plant_mv, tmp_path):
    vos, _ = bench_figures(plant_mv, tmp_path)
    assert vos - unplanted[0] == pytest.approx(plant_mv, rel=0.02)


def test_planted_offset_moves_the_imbalance_with_its_sign(unplanted, tmp_path):
    # a higher threshold on A (a positive plant) takes current from da
    _, imb_up = bench_figures(1.0, tmp_path / "up")
    _, imb_down = bench_figures(-1.0, tmp_path / "down")
    assert imb_up < unplanted[1] < imb_down


def test_plant_past_sweep_gives_no_figure(unplanted, tmp_path):
    high = float(SWEEP_LINE.search(DECK.read_text()).group(2))
    with pytest.raises(RuntimeError):
        bench_figures(-(high + 0.5) - unplanted[0], tmp_path)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
def test_missing_cell_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_figures(0, tmp_path, root=tmp_path)


@pytest.mark.parametrize("good, bad", [
    ("Vdb    vdd  db   {vdrain_drop}", "Vdb    vdd  db   {vdrain_dorp}"),
    ("Itail  s    0    {itail}", "Itail  s    0"),
    ("let imb   = 100 * (i(vda) / i(vdb) - 1)", "let imb   = 100 * (i(vda) / i(vdc) - 1)"),
], ids=["undefined_parameter", "source_without_value", "unknown_vector"])
def test_garbled_deck_raises(good, bad, tmp_path):
    text = DECK.read_text()
    assert text.count(good) == 1
    with pytest.raises(RuntimeError):
        bench_figures(0, tmp_path, deck_text=text.replace(good, bad))


def test_deck_without_plant_parameter_raises(tmp_path):
    text = re.sub(r"^\.param vos_plant_mv\s*=\s*0\s*$", "", DECK.read_text(), flags=re.M)
    with pytest.raises(ValueError):
        bench_figures(0, tmp_path, deck_text=text)
