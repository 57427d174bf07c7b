# ==============================================================================
# test_drain_balance.py
# Drain diffusion of A and B, read from Magic's extraction
# ==============================================================================
import pathlib

import pytest

from brequa import cli, spice
from brequa.primitives import diffpair as dp

ROOT = pathlib.Path(__file__).resolve().parent.parent

# One-gate pattern in one row: da has one drain region more than db, so A over B is (n + 1) / n
# with n = fingers / 2, for the area and for the perimeter (every region is one pitch wide).
BALANCE_TOL = 0.01

def pair_cases():
    cases = []
    for path in sorted((ROOT / "tests" / "cases").glob("*.toml")):
        gen, kwargs = cli.load_case(path)
        if gen is dp.diffpair:
            cases.append((path.stem, dp.cell_name(**kwargs), kwargs))
    return cases


# ------------------------------------------------------------------------------
# Extracted netlist reader
# ------------------------------------------------------------------------------

def drain_diffusion(text, nets=("da", "db")):
    """Area (um2) and perimeter (um) of the diffusion on each net, summed over the devices of an
    extracted subcircuit, dummies included. Magic splits a shared region between the devices on
    it, so the sum is the region's own. A device without ad, as, pd and ps is an error, and so is
    any line that brequa.spice.read cannot parse."""
    _, _, devices = spice.read(text, parasitics=True)
    if not devices:
        raise ValueError("no device in the extracted netlist")
    area = {n: 0.0 for n in nets}
    perim = {n: 0.0 for n in nets}
    for device in devices:
        if not {"ad", "as", "pd", "ps"} <= set(device):
            raise ValueError(f"device {device['name']}: no ad, as, pd and ps")
        for net, a, p in ((device["d"], "ad", "pd"), (device["s"], "as", "ps")):
            if net in area:
                area[net] += device[a]
                perim[net] += device[p]
    return area, perim


def test_reader_sums_shared_regions():
    text = """* two fingers on one drain, a dummy on the source
.subckt p da db ga gb s b
X0 da ga s b nfet ad=0.7 pd=5.28 as=1.325 ps=10.53 w=5 l=1
X1 s ga da b nfet ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=1
X2 db gb s b nfet ad=1.4 pd=10.56 as=0.7 ps=5.28 w=5 l=1
Cw0 b da 1e-15
.ends p
"""
    area, perim = drain_diffusion(text)
    assert area == pytest.approx({"da": 1.4, "db": 1.4})
    assert perim == pytest.approx({"da": 10.56, "db": 10.56})


@pytest.mark.parametrize("text", [
    ".subckt p da db\nX0 da ga s b nfet w=5 l=1\n.ends p\n",
    ".subckt p da db\nL0 da db 1n\n.ends p\n",
    ".subckt p da db\n.ends p\n",
    "",
])
def test_reader_refuses_garbled(text):
    with pytest.raises(ValueError):
        drain_diffusion(text)


# ------------------------------------------------------------------------------
# Every pair case
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(extract):
    return extract([cell for _, cell, _ in pair_cases()])


def expected_ratio(kwargs):
    fingers, rows = kwargs["fingers"], kwargs.get("rows", 1)
    if rows == 1 and fingers % 4:
        n = fingers // 2
        return (n + 1) / n
    return 1.0


@pytest.mark.parametrize("case, cell, kwargs", pair_cases(), ids=[c[0] for c in pair_cases()])
def test_drain_area_and_perimeter(extracted, case, cell, kwargs, record_property):
    area, perim = drain_diffusion(extracted[cell])
    ratio_area = area["da"] / area["db"]
    ratio_perim = perim["da"] / perim["db"]
    record_property("da_over_db", f"{ratio_area:.3f} area, {ratio_perim:.3f} perimeter")
    want = expected_ratio(kwargs)
    assert ratio_area == pytest.approx(want, rel=BALANCE_TOL), (case, area)
    assert ratio_perim == pytest.approx(want, rel=BALANCE_TOL), (case, perim)
