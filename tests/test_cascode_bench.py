# ==============================================================================
# test_cascode_bench.py
# Headroom bench read against a plain DC sweep, direct ngspice
# ==============================================================================
import pathlib
import re

import numpy as np
import pytest

from deckrun import built_spices, figure, run_deck, set_param, with_header

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "primitives" / "cascode.sp"
CELLS = dict(re.findall(r"^X([np])\s.*\s(mirror_\S+)\s*$", DECK.read_text(), re.M))
UNIT_AMPS = 10e-6
OUT_UNITS = {kind: int(units) for kind, units in
             re.findall(r"^\.param ([np])_out_units\s*=\s*(\d+)\s*$", DECK.read_text(), re.M)}
CONTROL = re.compile(r"^\.control$.*^\.endc$", re.M | re.S)

# the plain sweep of one cell: its outputs' currents and voltages, nothing measured
SWEEP = """.control
set num_threads = 1
dc Vx 0.1 0.6 2m
wrdata sweep.txt v({kind}o1) v({kind}o2) i(v{kind}1) i(v{kind}2) v(vdd)
.endc"""


def deck(params=(), text=None):
    text = DECK.read_text() if text is None else text
    for name, value in params:
        text = set_param(text, name, value)
    return text


def run(workdir, text, cells=None):
    return run_deck(with_header(text, *built_spices(ROOT, (cells or CELLS).values())), workdir)


def bench(workdir, params=(), text=None, cells=None):
    output = run(workdir, deck(params, text), cells)
    return {name: figure(output, name) for name in
            ("headroom_mv", "n_headroom_mv", "p_headroom_mv", "n_rout_mohm", "p_rout_mohm")}


# ------------------------------------------------------------------------------
# The plain sweep, read here
# ------------------------------------------------------------------------------

def knee(volts, amps):
    """Output resistance at 0.5 V across the cell, and the lowest voltage from which it stays
    at least half of that up to 0.5 V, from central differences of the sweep."""
    r = np.gradient(volts) / np.gradient(amps)
    r05 = np.interp(0.5, volts, r)
    k = int(np.searchsorted(volts, 0.5))
    while k > 0 and r[k - 1] >= r05 / 2:
        k -= 1
    if k == 0:
        raise ValueError("the output resistance never falls to half in the sweep")
    lo, hi = k - 1, k
    v = volts[lo] + (r05 / 2 - r[lo]) * (volts[hi] - volts[lo]) / (r[hi] - r[lo])
    return r05, v


def plain(workdir, kind):
    """One cell's two outputs from a dc sweep of the deck's netlist with the other cells and
    their bench elements left out, each as its voltage from the cell's own rail and its
    current: under the kit's hsa setting the sweep of all of them together needs gmin
    stepping at a hundred points and takes minutes, each alone at one."""
    text = CONTROL.sub(SWEEP.replace("{kind}", kind), DECK.read_text())
    others = "pf" if kind == "n" else "nf"
    text, count = re.subn(rf"^[BXVER][{others}]\w*\s.*$", "", text, flags=re.M)
    if count < 10:
        raise ValueError(f"{DECK.name}: {count} elements of the other cells found, not their whole benches")
    run(workdir, text)
    data = np.loadtxt(pathlib.Path(workdir) / "sweep.txt")
    volts1, volts2, amps1, amps2, vdd = (data[:, 2 * k + 1] for k in range(5))
    return [(volts if kind == "n" else vdd - volts, amps)
            for volts, amps in ((volts1, amps1), (volts2, amps2))]


def reading(outputs, kohms=(0, 0)):
    """A cell's headroom and lower resistance from its swept outputs, each read against the
    voltage on the far side of a series resistance in its path, as the deck reads a plant."""
    readings = [knee(volts + amps * 1e3 * kohm, amps) for (volts, amps), kohm in zip(outputs, kohms)]
    return 1e3 * max(v for _, v in readings), 1e-6 * min(r for r, _ in readings)


def test_knee_of_a_made_up_curve():
    """rout of 10 MOhm above 0.3 V and 1 MOhm below it: half is first held from 0.3 V."""
    volts = np.arange(0, 0.601, 0.001)
    amps = np.where(volts < 0.3, volts / 1e6, 0.3 / 1e6 + (volts - 0.3) / 1e7)
    r05, v = knee(volts, amps)
    assert r05 == pytest.approx(1e7)
    assert v == pytest.approx(0.3, abs=1e-3)
    with pytest.raises(ValueError):
        knee(volts, volts / 1e7)


# ------------------------------------------------------------------------------
# The deck against the plain sweep
# ------------------------------------------------------------------------------

def test_deck_agrees_with_plain_sweep(base, sweeps):
    """At tt 27 C each cell's headroom is within 5 mV of the plain sweep's, read against the
    voltage at the cell's own output from its own rail, so a swapped rail or sense shows."""
    for kind in "np":
        headroom, rout = reading(sweeps[kind])
        assert base[f"{kind}_headroom_mv"] == pytest.approx(headroom, abs=5)
        assert base[f"{kind}_rout_mohm"] == pytest.approx(rout, rel=0.02)
    assert base["headroom_mv"] == max(base["n_headroom_mv"], base["p_headroom_mv"])


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("base"))


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    return {kind: plain(tmp_path_factory.mktemp(f"sweep_{kind}"), kind) for kind in "np"}


@pytest.mark.parametrize("plants, worse", [
    ((("plant_n2", 5),), "n"), ((("plant_p1", 0.8),), "p"),
    ((("plant_n1", 5), ("plant_p2", 1.2)), "p"), ((("plant_n2", 8), ("plant_p1", 0.6)), "n"),
])
def test_worse_output_and_cell_are_picked(plants, worse, base, sweeps, tmp_path):
    """A series resistance in one output's path moves that output's knee up, by no more than
    its current times the resistance, and by what the plain sweep with the same resistance
    added predicts. The 0.5 V point moves down with it, so the move is the part of I R that
    the cell's resistance curve gives: about 0.93 for the nfet cell at tt and 0.48 for the
    pfet cell, whose resistance falls gradually. The cell's figure follows that output
    whichever it is, and the bench's figure follows the worse cell."""
    planted = bench(tmp_path, plants)
    for name, kohm in plants:
        kind, output = name[-2], int(name[-1])
        shift = 1e3 * OUT_UNITS[kind] * UNIT_AMPS * kohm * 1e3
        moved = planted[f"{kind}_headroom_mv"] - base[f"{kind}_headroom_mv"]
        kohms = [kohm if k == output else 0 for k in (1, 2)]
        predicted = reading(sweeps[kind], kohms)[0] - reading(sweeps[kind])[0]
        assert 0.3 * shift < moved < shift + 5, (name, moved, shift)
        assert moved == pytest.approx(predicted, abs=3), (name, moved, predicted)
    assert planted["headroom_mv"] == planted[f"{worse}_headroom_mv"]
    assert planted["headroom_mv"] > planted[f"{'p' if worse == 'n' else 'n'}_headroom_mv"]


# ------------------------------------------------------------------------------
# A sweep with no knee, missing and garbled inputs
# ------------------------------------------------------------------------------

def test_sweep_without_a_knee_prints_no_figure(tmp_path):
    """Swept only from 0.45 V, the resistance never falls to half, and the run fails."""
    with pytest.raises(RuntimeError):
        bench(tmp_path, (("vlow", 0.45),))


def test_missing_cell_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench(tmp_path, cells={"n": "mirror_nokit"})


@pytest.mark.parametrize("good, bad", [
    ("Bncb   vdd  ncb  I = iunit *", "Bncb   vdd  ncb  I = iunits *"),
    ("Vn1    vx   nh1  0", "Vn1    vx   nh1"),
    ("let rp2 = dv / deriv(i(vp2))", "let rp2 = dv / deriv(i(vp4))"),
], ids=["undefined_parameter", "source_without_value", "unknown_vector"])
def test_garbled_deck_raises(good, bad, tmp_path):
    text = DECK.read_text()
    assert text.count(good) == 1
    with pytest.raises(RuntimeError):
        bench(tmp_path, text=text.replace(good, bad))


def test_plants_are_off_in_the_deck():
    """signoff runs the deck as it stands, so every planted resistance must default to 0."""
    for name in ("plant_n1", "plant_n2", "plant_p1", "plant_p2"):
        set_param(DECK.read_text(), name, 0)


def test_missing_parameter_line_raises(tmp_path):
    with pytest.raises(ValueError):
        bench(tmp_path, (("plant_n3", 1),))
