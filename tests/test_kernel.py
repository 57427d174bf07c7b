"""The drawing kernel: the grid, cut arrays, boxes, device names, the SPICE reader."""
import pytest

from brequa import tech, spice
from brequa.cell import Cell, Resistor
from brequa.draw import Box, cut_positions


def test_grid_exact_values():
    assert tech.to_grid(0.42) == 84
    assert tech.to_grid(0.005) == 1
    assert tech.to_grid(20) == 4000
    assert tech.to_grid("0.35") == 70
    assert tech.to_um(84) == 0.42


@pytest.mark.parametrize("bad", [0.4213, 0.0025, 1.0001, 0.1234])
def test_grid_refuses_off_grid(bad):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        tech.to_grid(bad, "w_um")


@pytest.mark.parametrize("bad", ["abc", float("nan"), float("inf"), None])
def test_grid_refuses_garbage(bad):
    with pytest.raises(ValueError):
        tech.to_grid(bad, "w_um")


def test_float_arithmetic_noise_is_refused():
    # 0.1 + 0.2 is 0.30000000000000004: off the grid by 4e-17 um, refused rather than rounded;
    # case TOMLs hold decimal literals, which are exact
    with pytest.raises(ValueError):
        tech.to_grid(0.1 + 0.2)
    assert tech.to_grid(0.3) == 60


def test_rule_values_on_grid_and_named():
    # every rule constant is a grid count (int), so no drawn edge can fall off the grid
    for k, v in vars(tech).items():
        if k.isupper() and not k.endswith("NM2") and isinstance(v, (int, float)) and k not in ("GRID_NM",):
            assert isinstance(v, int), k
    assert tech.POLY_SPACE == 42 and tech.LICON == 34


def test_min_len_is_strictly_above_area():
    # li.6: a 0.17 um strip must be longer than 0.33 um (0.0561 um2 flags too)
    n = tech.min_len(56100, 34)
    assert n * 5 * 170 > 56100 and (n - 1) * 5 * 170 <= 56100


def test_cut_positions_fit_and_centre():
    xs = cut_positions(0, 200, 34, 34, 12)
    assert xs == [15, 83, 151]                          # 3 cuts, 3 grid of slack each side
    assert cut_positions(0, 57, 34, 34, 12) == []       # one short of 34 + 2 * 12
    assert cut_positions(0, 58, 34, 34, 12) == [12]     # just fits


def test_box_checks():
    with pytest.raises(TypeError):
        Box(0.5, 0, 1, 1)
    with pytest.raises(ValueError):
        Box(0, 0, 0, 1)
    assert Box(0, 0, 2, 2).union(Box(5, -1, 6, 1)) == Box(0, -1, 6, 2)


@pytest.mark.parametrize("first, second", [("Rd1", "RD1"), ("RD1", "Rd1"), ("Rd1", "Rd1")])
def test_cell_refuses_names_equal_but_for_case(first, second):
    cell = Cell("t", ["p", "q", "b"])
    cell.device(Resistor(first, "m", "p", "q", "b", 100))
    with pytest.raises(ValueError, match=f"device {second} is {first} to SPICE"):
        cell.device(Resistor(second, "m", "p", "q", "b", 100))
    assert [d.name for d in cell.devices] == [first]


def test_cell_takes_names_that_differ_in_more_than_case():
    cell = Cell("t", ["p", "q", "b"])
    for name in ("Rd1", "Rdum1", "Rd10", "RD2"):
        cell.device(Resistor(name, "m", "p", "q", "b", 100))
    assert len(cell.devices) == 4


GOOD = """* x
.subckt p da db ga gb s b
XA1 da ga s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends p
"""


def test_spice_reader_reads():
    name, ports, devs = spice.read(GOOD)
    assert name == "p" and ports == ["da", "db", "ga", "gb", "s", "b"]
    assert devs[0]["w"] == 1.0 and devs[0]["model"] == "sky130_fd_pr__nfet_01v8_lvt"


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace(".ends p", ""),
    GOOD.replace("XA1 da", "XA1"),                      # too few terminals
    GOOD.replace("w=1", "w=one"),
    GOOD + "R1 a b 1k\n",                               # a device outside the subckt
    GOOD.replace("XA1", "R1 a b 1k\nXA1"),               # an element the reader does not know
])
def test_spice_reader_refuses_garbled(text):
    with pytest.raises(ValueError):
        spice.read(text)


def test_spice_reader_passes_over_parasitics_only_when_asked():
    text = GOOD.replace(".ends p", "Cw0 b da 1e-15\nRsub x 0 1m\n.ends p")
    with pytest.raises(ValueError):
        spice.read(text)
    assert len(spice.read(text, parasitics=True)[2]) == 1
    with pytest.raises(ValueError):
        spice.read(GOOD + "Cw0 b da 1e-15\n", parasitics=True)          # outside the subckt
