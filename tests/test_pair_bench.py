# ==============================================================================
# test_pair_bench.py
# Offset bench read against planted offsets, direct ngspice
# ==============================================================================
import pathlib
import re

import pytest

from deckrun import figure, run_deck, set_param, with_header

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "primitives" / "pair.sp"
CELL = re.search(r"^Xdut\s.*\s(\S+)\s*$", DECK.read_text(), re.M).group(1)
CELL_SPICE = ROOT / "build" / "spice" / f"{CELL}.spice"

PLANT_LINE = re.compile(r"^\.param vos_plant_mv\s*=\s*0\s*$", re.M)
SWEEP_LINE = re.compile(r"^dc Vdiff (\S+) (\S+) (\S+)\s*$", re.M)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def bench_deck(plant_mv, cell_spice, deck_text=None):
    text = DECK.read_text() if deck_text is None else deck_text
    return with_header(set_param(text, "vos_plant_mv", plant_mv), cell_spice)


def parse_vos(output):
    return figure(output, "vos_mv")


def bench_vos(plant_mv, workdir, cell_spice=CELL_SPICE, deck_text=None):
    cell_spice = pathlib.Path(cell_spice)
    if not cell_spice.is_file():
        raise FileNotFoundError(f"{cell_spice}: no schematic of {CELL}; build the native pair's case first")
    return parse_vos(run_deck(bench_deck(plant_mv, cell_spice, deck_text), workdir))


# ------------------------------------------------------------------------------
# Sense and scale
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("plant_mv", [1.0, -1.0])
def test_planted_offset_reads_back(plant_mv, tmp_path):
    assert bench_vos(plant_mv, tmp_path) == pytest.approx(plant_mv, rel=0.02)


def test_no_plant_reads_near_zero(tmp_path):
    # The cell's dummies sit between source regions (two-gate units) and carry nothing; the
    # reading is zero to ngspice's precision, inside 20 uV (2 % of the planted 1 mV).
    assert abs(bench_vos(0, tmp_path)) < 0.02


def sweep_end_mv():
    low, high, _ = (float(x) for x in SWEEP_LINE.search(DECK.read_text()).groups())
    assert low == -high
    return high


def test_plant_inside_sweep_reads(tmp_path):
    plant_mv = sweep_end_mv() - 0.5
    assert bench_vos(plant_mv, tmp_path) == pytest.approx(plant_mv, rel=0.02)


def test_plant_past_sweep_gives_no_figure(tmp_path):
    with pytest.raises(RuntimeError):
        bench_vos(-(sweep_end_mv() + 0.5), tmp_path)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
def test_missing_cell_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_vos(1.0, tmp_path, cell_spice=tmp_path / f"{CELL}.spice")


@pytest.mark.parametrize("good, bad", [
    ("Vdb    vdd  db   {vdrain_drop}", "Vdb    vdd  db   {vdrain_dorp}"),
    ("Itail  s    0    {itail}", "Itail  s    0"),
    ("let idiff = i(vda) - i(vdb)", "let idiff = i(vda) - i(vdc)"),
], ids=["undefined_parameter", "source_without_value", "unknown_vector"])
def test_garbled_deck_raises(good, bad, tmp_path):
    text = DECK.read_text()
    assert text.count(good) == 1
    with pytest.raises(RuntimeError):
        bench_vos(1.0, tmp_path, deck_text=text.replace(good, bad))


def test_deck_without_plant_parameter_raises(tmp_path):
    text = PLANT_LINE.sub("", DECK.read_text())
    with pytest.raises(ValueError):
        bench_vos(1.0, tmp_path, deck_text=text)


@pytest.mark.parametrize("output", [
    "",
    "vds_mv = 313.27\n",
    "vos_mv = \n",
    "vos_mv =\n1.0\n",
    "vos_mv = 1.0e+00mV\n",
    "vos_mv = nan\n",
    "vos_mv = 1.0\nvos_mv = 1.0\n",
], ids=["empty", "no_line", "no_value", "value_on_next_line", "unit_glued", "nan", "twice"])
def test_parser_refuses(output):
    with pytest.raises(ValueError):
        parse_vos(output)


def test_parser_reads_ngspice_measure_line():
    assert parse_vos("vos_mv              =  -6.036467e-03\n") == -6.036467e-03
