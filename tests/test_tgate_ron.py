# ==============================================================================
# test_tgate_ron.py
# On-resistance sweep script: worst pick, inputs, bench agreement
# ==============================================================================
import importlib.util
import pathlib
import re

import numpy as np
import pytest

from deckrun import built_spices, figure, run_deck, with_header

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "primitives" / "tgate.sp"
CELL = re.search(r"^Xdut\s.*\s(tgate_\S+)\s*$", DECK.read_text(), re.M).group(1)

spec = importlib.util.spec_from_file_location("tgate_ron", ROOT / "scripts" / "tgate_ron.py")
tgate_ron = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tgate_ron)

VIN = np.linspace(0, 1.0, tgate_ron.STEPS + 1)


# ------------------------------------------------------------------------------
# Held bands and the worst
# ------------------------------------------------------------------------------

def test_held_bands_end_at_the_quarters():
    held = tgate_ron.held(VIN)
    assert VIN[held].max() == pytest.approx(1.0) and VIN[held].min() == 0
    assert held[20] and not held[21] and not held[59] and held[60]


@pytest.mark.parametrize("low_ohm, high_ohm, want_v", [(2000, 1500, 0.25), (1500, 2000, 0.75)],
                         ids=["low_larger", "high_larger"])
def test_worst_is_the_larger_band_and_skips_mid_rail(low_ohm, high_ohm, want_v):
    ron = np.full(len(VIN), 100.0)
    ron[20], ron[60], ron[40] = low_ohm, high_ohm, 1e6
    assert VIN[tgate_ron.worst_held(VIN, ron)] == pytest.approx(want_v)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    assert tgate_ron.main([str(tmp_path / "nokit.spice"), str(tmp_path)]) == 2
    assert "no netlist" in capsys.readouterr().err


def test_wrong_ports_fail(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b clk vdd vss\n.ends cell\n")
    assert tgate_ron.main([str(netlist), str(tmp_path)]) == 1
    assert "ports" in capsys.readouterr().err
    assert not (tmp_path / "tgate_ron.csv").exists()


def test_garbled_netlist_fails_in_ngspice(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b clk clkb vdd vss\nXn a clk b vss nokit_nfet w=1 l=0.15\n"
                       ".ends cell\n")
    assert tgate_ron.main([str(netlist), str(tmp_path)]) == 1
    assert "ngspice failed" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Agreement with the bench
# ------------------------------------------------------------------------------

def test_sweep_agrees_with_the_bench_figure(tmp_path):
    """At tt 27 C the script's held worst of the stage's switch is the switch bench's ron_ohm
    on the same schematic (about 640 ohm at 3 VDD/4), from a separate deck and sweep."""
    netlist = built_spices(ROOT, [CELL])[0]
    output = run_deck(with_header(DECK.read_text(), netlist), tmp_path / "bench")
    vin, ron = tgate_ron.sweep(CELL, netlist, "tt", 27, tmp_path / "tt")
    worst = tgate_ron.worst_held(vin, ron)
    assert 1e3 * vin[worst] == pytest.approx(figure(output, "ron_vin_mv"))
    assert ron[worst] == pytest.approx(figure(output, "ron_ohm"), rel=0.002)
