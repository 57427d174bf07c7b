# ==============================================================================
# test_drain_balance.py
# Drain diffusion of A and B, read from Magic's extraction
# ==============================================================================
import pathlib

import pytest

from brequa import cli, mos, spice, tech
from brequa.primitives import diffpair as dp

ROOT = pathlib.Path(__file__).resolve().parent.parent

# A over B, drain area and perimeter, within 1 % of the figure that the generator's region nets
# give (expected_ratios).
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
    """Area (um2) and perimeter (um) of the diffusion on each net of an extracted subcircuit.
    Magic splits a region between the devices on it, so the sum over the devices is the
    region's own. A device with both sides on one net is the exception: Magic's netlist lists
    the net's whole diffusion on its source terminal (as, ps) on the first such device and 0 on
    the others, and a share of one region on its drain terminal, which that whole already holds.
    Such a net's figure is that whole; a net with such a device and no whole, or with two, is an
    error. So is a device without ad, as, pd and ps, and any line that brequa.spice.read cannot
    parse."""
    _, _, devices = spice.read(text, parasitics=True)
    if not devices:
        raise ValueError("no device in the extracted netlist")
    area = {n: 0.0 for n in nets}
    perim = {n: 0.0 for n in nets}
    whole, shorted = {}, set()
    for device in devices:
        if not {"ad", "as", "pd", "ps"} <= set(device):
            raise ValueError(f"device {device['name']}: no ad, as, pd and ps")
        if device["d"] == device["s"]:
            shorted.add(device["s"])
            if device["as"] > 0:
                if device["s"] in whole:
                    raise ValueError(f"net {device['s']}: a whole listed twice")
                whole[device["s"]] = (device["as"], device["ps"])
            continue
        for net, a, p in ((device["d"], "ad", "pd"), (device["s"], "as", "ps")):
            if net in area:
                area[net] += device[a]
                perim[net] += device[p]
    if shorted - set(whole):
        raise ValueError(f"nets {sorted(shorted - set(whole))}: a shorted device but no whole")
    for net, (a, p) in whole.items():
        if net in area:
            if a < area[net]:
                raise ValueError(f"net {net}: the whole {a} is less than its shares {area[net]}")
            area[net], perim[net] = a, p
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


def test_reader_takes_the_whole_of_a_net_with_a_shorted_device():
    # dABBAd at W 0.42 um as Magic lists it: da holds two end regions of 0.1113 um2 and two
    # inner ones of 0.1176 um2, 0.4578 um2 in all, listed whole on the first shorted dummy
    text = """* one-gate row, end dummies on da
.subckt p da db ga gb s b
X0 s ga da b nfet ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.5
X1 db gb s b nfet ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.5
X2 s gb db b nfet ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.5
X3 da ga s b nfet ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.5
X4 da b da b nfet ad=0.1113 pd=1.37 as=0.4578 ps=5.54 w=0.42 l=0.5
X5 da b da b nfet ad=0.0588 pd=0.7 as=0 ps=0 w=0.42 l=0.5
.ends p
"""
    area, perim = drain_diffusion(text)
    assert area == pytest.approx({"da": 0.4578, "db": 0.1176})
    assert perim == pytest.approx({"da": 5.54, "db": 1.4})
    # the same devices in the other order
    lines = text.splitlines()
    flipped = "\n".join(lines[:2] + lines[2:8][::-1] + lines[8:]) + "\n"
    assert drain_diffusion(flipped) == (area, perim)


@pytest.mark.parametrize("bad", [
    "X6 da b da b nfet ad=0.0588 pd=0.7 as=0.4578 ps=5.54 w=0.42 l=0.5",
    "X6 da b da b nfet ad=0.0588 pd=0.7 as=0.01 ps=0.2 w=0.42 l=0.5",
    "X6 da b da b nfet ad=0.0588 pd=0.7 as=0 ps=0 w=0.42 l=0.5",
], ids=["whole_twice", "whole_under_shares", "no_whole"])
def test_reader_refuses_inconsistent_wholes(bad):
    text = (".subckt p da db ga gb s b\n"
            "X0 s ga da b nfet ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.5\n"
            "X3 da ga s b nfet ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.5\n"
            + ("X4 da b da b nfet ad=0.1113 pd=1.37 as=0.4578 ps=5.54 w=0.42 l=0.5\n"
               if "0.4578" in bad else "")
            + bad + "\n.ends p\n")
    with pytest.raises(ValueError):
        drain_diffusion(text)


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


def expected_ratios(kwargs):
    """da over db, drain area and perimeter, from the generator's region nets. A region inside
    a row is a pitch less L wide and an end region outer_ext wide, each W high, and Magic's
    perimeter of a region runs all round it, 2 (W + width)."""
    w, l = tech.to_grid(kwargs["w_um"]), tech.to_grid(kwargs["l_um"])
    inner, outer = mos.pitch(l) - l, mos.outer_ext()
    area = {"da": 0, "db": 0}
    perim = {"da": 0, "db": 0}
    for row in dp.pattern(kwargs["fingers"], kwargs["dummies"], kwargs.get("rows", 1)):
        nets = dp.region_nets(row)
        for k, net in enumerate(nets):
            if net in area:
                width = outer if k in (0, len(nets) - 1) else inner
                area[net] += width * w
                perim[net] += 2 * (w + width)
    return area["da"] / area["db"], perim["da"] / perim["db"]


def test_expected_ratios_by_hand():
    # dABBAd at W 0.42 um: da holds two end regions of 0.265 um and two inner ones of 0.28 um,
    # db one inner one
    kwargs = dict(device="nfet_03v3_nvt", w_um=0.42, l_um=0.5, fingers=2, dummies=1)
    a, p = expected_ratios(kwargs)
    assert a == pytest.approx((2 * 0.265 + 2 * 0.28) / 0.28)
    assert p == pytest.approx((2 * (0.42 + 0.265) + 2 * (0.42 + 0.28)) / (0.42 + 0.28))
    assert expected_ratios(dict(kwargs, fingers=4)) == (1.0, 1.0)
    assert expected_ratios(dict(kwargs, rows=2)) == (1.0, 1.0)


@pytest.mark.parametrize("case, cell, kwargs", pair_cases(), ids=[c[0] for c in pair_cases()])
def test_drain_area_and_perimeter(extracted, case, cell, kwargs, record_property):
    area, perim = drain_diffusion(extracted[cell])
    ratio_area = area["da"] / area["db"]
    ratio_perim = perim["da"] / perim["db"]
    record_property("da_over_db", f"{ratio_area:.3f} area, {ratio_perim:.3f} perimeter")
    want_area, want_perim = expected_ratios(kwargs)
    assert ratio_area == pytest.approx(want_area, rel=BALANCE_TOL), (case, area)
    assert ratio_perim == pytest.approx(want_perim, rel=BALANCE_TOL), (case, perim)
