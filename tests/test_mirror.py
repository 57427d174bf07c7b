# ==============================================================================
# test_mirror.py
# The mirror's patterns, read-back and parameter limits
# ==============================================================================
import itertools
import re

import pytest

from brequa import mos, spice, tech
from brequa.primitives import mirror as mr
from readback import lef_read, nm, pins_off_metal, region, ring_follows_device, written

# device, w_um, l_um, ratios, fingers, dummies, rows
SIZES = [
    ("nfet_01v8_lvt", 2.0, 8.0, [1, 1], 2, 1, 1),
    ("nfet_01v8_lvt", 1.0, 1.0, [1, 2, 4], 2, 2, 1),
    ("nfet_01v8_lvt", 0.42, 0.15, [2, 3], 2, 1, 1),
    ("nfet_01v8_lvt", 1.0, 1.0, [1, 2], 2, 1, 2),
    ("nfet_01v8_lvt", 1.0, 0.5, [1, 1, 2, 3], 4, 1, 2),
    ("pfet_01v8_lvt", 2.0, 2.0, [1, 4], 2, 1, 1),
    ("pfet_01v8_lvt", 0.42, 0.35, [1, 1, 1], 4, 1, 1),
    ("pfet_01v8_lvt", 1.0, 0.5, [2, 1], 2, 2, 2),
]


def size_id(p):
    return "{}_w{}_l{}_k{}_nf{}_d{}_r{}".format(tech.DEVICES[p[0]]["tag"], p[1], p[2],
                                                "x".join(map(str, p[3])), *p[4:])


@pytest.fixture(scope="module", params=SIZES, ids=size_id)
def built(request, tmp_path_factory):
    device, w, l, ratios, nf, d, rows = request.param
    cell = mr.mirror(device, w, l, ratios, nf, d, rows)
    paths, layout = written(cell, tmp_path_factory.mktemp("mirror"))
    return dict(cell=cell, paths=paths, layout=layout, device=device, w=w, l=l, ratios=ratios,
                nf=nf, d=d, rows=rows)


def layer(built, name):
    return region(built["layout"], *tech.LAYERS[name])


def outputs(ratios):
    return [f"o{k}" for k in range(1, len(ratios))]


# ------------------------------------------------------------------------------
# Pattern and name
# ------------------------------------------------------------------------------

def rows_text(ratios, nf, d, rows=1):
    return ["".join(row) for row in mr.pattern(ratios, nf, d, rows)]


def test_pattern():
    assert rows_text([1, 1], 2, 1) == ["dRAARd"]
    assert rows_text([1, 2, 4], 2, 2) == ["ddBBAABBRRBBAABBdd"]
    assert rows_text([1, 4], 2, 1) == ["dAAAARRAAAAd"]
    assert rows_text([1, 1], 4, 1) == ["dRRAAAARRd"]
    assert rows_text([1, 1], 2, 1, 2) == ["dRAd", "dARd"]
    assert rows_text([1, 2], 2, 1, 2) == ["dAARd", "dRAAd"]


def test_spread():
    assert mr.spread({"A": 1, "B": 2}) == ["B", "A", "B"]
    assert mr.spread({"B": 2, "A": 1}) == ["B", "A", "B"]
    assert mr.spread({"A": 1, "B": 1}) == ["A", "B"]
    assert mr.spread({"B": 1, "A": 1}) == ["B", "A"]
    assert mr.spread({"A": 3}) == ["A"] * 3
    assert mr.spread({}) == []


RATIO_SETS = [list(r) for n in (2, 3) for r in itertools.product(range(1, 5), repeat=n)]


def check_arrangement(ratios, nf, rows, labels):
    """Every device has ratio x nf fingers, the same centroid as the reference in finger
    steps and rows, and every drain region is shared by fingers of one device only."""
    nets = mr.drains(ratios)
    where = {x: [] for x in nets}
    for k, row in enumerate(labels):
        assert len(row) == len(labels[0])
        mos.region_nets(row, nets)
        for i, x in enumerate(row):
            where[x].append((i, k))
    for x, r in zip(nets, ratios):
        assert len(where[x]) == r * nf, (x, labels)
        for axis in (0, 1):
            ref = where["R"]
            assert sum(p[axis] for p in where[x]) * len(ref) == \
                sum(p[axis] for p in ref) * len(where[x]), (x, axis, labels)


@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("nf", [1, 2, 3, 4])
def test_every_arrangement_shares_centroid(nf, rows):
    """Every arrangement found is valid; every refusal names a layout that is found."""
    refused = 0
    for ratios in RATIO_SETS:
        labels = mr.arrange(ratios, nf, rows)
        if labels is not None:
            check_arrangement(ratios, nf, rows, labels)
            continue
        refused += 1
        with pytest.raises(ValueError) as e:
            mr.validate("nfet_01v8_lvt", 1.0, 1.0, ratios, nf, 1, rows)
        found = re.search(r"; (\d+) fingers? a unit in (one row|two rows) holds it$", str(e.value))
        assert found, str(e.value)
        alt_nf, alt_rows = int(found.group(1)), 1 if found.group(2) == "one row" else 2
        assert alt_nf > nf and mr.arrange(ratios, alt_nf, alt_rows) is not None
    if nf % 4 == 0 and rows == 1:
        assert refused == 0


def test_name_encodes_parameters():
    assert mr.cell_name("nfet_01v8_lvt", 2.0, 8.0, [1, 1], 2, 1) == "mirror_nlvt_w2p0_l8p0_k1x1_nf2_d1"
    assert mr.cell_name("pfet_01v8_lvt", 0.42, 0.35, [1, 2, 4], 2, 2, 2) == \
        "mirror_plvt_w0p42_l0p35_k1x2x4_nf2_d2_r2"
    names = {mr.cell_name(*p) for p in SIZES}
    assert len(names) == len(SIZES)
    assert mr.cell_name("nfet_01v8_lvt", 1.0, 1.0, [1, 2], 2, 1) != \
        mr.cell_name("nfet_01v8_lvt", 1.0, 1.0, [2, 1], 2, 1)


# ------------------------------------------------------------------------------
# Read-back
# ------------------------------------------------------------------------------

def test_gates_drawn_equal_devices_listed(built):
    """Every gate is one device in the netlist; each output's fingers are its units, the
    reference is a diode, and the dummies are off."""
    gates = layer(built, "poly") & layer(built, "diff")
    name, ports, devices = spice.read(open(built["paths"]["spice"]).read())
    ratios, nf, rows = built["ratios"], built["nf"], built["rows"]
    dummies = [x for x in devices if x["name"][0] == "d"]
    assert gates.count() == sum(ratios) * nf + 2 * built["d"] * rows == len(devices)
    assert len(dummies) == 2 * built["d"] * rows
    assert all(x["g"] == "b" and x["b"] == "b" for x in dummies)
    for net, r in zip(["ref", *outputs(ratios)], ratios):
        mine = [x for x in devices if net in (x["d"], x["s"]) and x["g"] == "ref"]
        assert len(mine) == r * nf
        assert all({x["d"], x["s"]} == {net, "s"} and x["b"] == "b" for x in mine)
    assert {x["model"] for x in devices} == {tech.DEVICES[built["device"]]["model"]}

    w_nm, l_nm = nm(built["layout"], built["w"]), nm(built["layout"], built["l"])
    for poly in gates.each():
        assert (poly.bbox().width(), poly.bbox().height()) == (l_nm, w_nm)
    assert name == built["cell"].name
    assert ports == ["ref", *outputs(ratios), "s", "b"]


def test_ring_kind_follows_device(built):
    assert ring_follows_device(built["layout"], tech.DEVICES[built["device"]]["type"])


def test_lef_pins_match_layout(built):
    lay = built["layout"]
    pins = lef_read(built["paths"]["lef"], lay)
    assert set(pins) == {"ref", *outputs(built["ratios"]), "s", "b"}
    assert set(pins["ref"]) == {"met1"} and len(pins["ref"]["met1"]) == built["rows"]
    for net in outputs(built["ratios"]):
        assert set(pins[net]) == {"met3"} and len(pins[net]["met3"]) == 2
    assert len(pins["s"]["met3"]) == 3 - built["rows"]
    assert pins_off_metal(lay, pins) == []


def test_outputs_see_equal_wire(built):
    """met2 of each output's straps, per drain region, is the same for every output; in two
    rows the columns that join each output's tracks are of one length too."""
    cell = built["cell"]
    diff = [b for ly, b, _ in cell.shapes if ly == "diff"]
    x0, x1 = min(b.x0 for b in diff), max(b.x1 for b in diff)
    straps, columns = {}, {}
    for ly, b, net in cell.shapes:
        if ly == "met2" and net in outputs(built["ratios"]):
            (straps if x0 < b.cx2 // 2 < x1 else columns).setdefault(net, []).append(b.h)
    per_region = {net: sum(h) / len(h) for net, h in straps.items()}
    assert len(set(per_region.values())) == 1, per_region
    assert len({tuple(h) for h in columns.values()}) <= 1, columns
    assert bool(columns) == (built["rows"] == 2)


# ------------------------------------------------------------------------------
# Parameter limits
# ------------------------------------------------------------------------------

BASE = dict(device="nfet_01v8_lvt", w_um=1.0, l_um=1.0, ratios=[1, 2], fingers=2, dummies=1)


@pytest.mark.parametrize("kw, words", [
    (dict(ratios=[1, 0]), ["ratios", "[1, 0]", "1 to 16"]),
    (dict(ratios=[1, -2]), ["ratios", "-2"]),
    (dict(ratios=[1, 17]), ["ratios", "17", "1 to 16"]),
    (dict(ratios=[1, 1.5]), ["ratios", "1.5", "integer"]),
    (dict(ratios=[1, True]), ["ratios", "True", "integer"]),
    (dict(ratios=[1, "2"]), ["ratios", "'2'", "integer"]),
    (dict(ratios=[1]), ["ratios", "[1]", "a reference and 1 to 8 outputs"]),
    (dict(ratios=[1] * 10), ["ratios", "1 to 8 outputs"]),
    (dict(ratios="1:2"), ["ratios", "'1:2'", "list"]),
    (dict(ratios=[2, 3], fingers=1), ["2:3", "1 finger a unit in one row", "2 fingers a unit in one row holds it"]),
    (dict(ratios=[1, 1, 1, 1]), ["1:1:1:1", "4 fingers a unit in one row holds it"]),
    (dict(ratios=[16, 16], fingers=16), ["512 fingers a row", "at most 128"]),
    (dict(device="nfet_03v3_nvt", w_um=0.42, l_um=0.5), ["nfet_03v3_nvt", "native", "pfet_01v8_lvt"]),
    (dict(device="nokit_nfet"), ["device", "nokit_nfet"]),
    (dict(l_um=0.145), ["l_um", "0.145", "0.15"]),
    (dict(l_um=20.005), ["l_um", "20.005"]),
    (dict(device="pfet_01v8_lvt", l_um=0.345), ["l_um", "0.345", "used at L >= 0.35 um"]),
    (dict(w_um=0.415), ["w_um", "0.415", "0.42"]),
    (dict(fingers=0), ["fingers = 0"]), (dict(fingers=17), ["fingers = 17"]),
    (dict(fingers=2.0), ["fingers", "integer"]),
    (dict(dummies=0), ["dummies = 0"]), (dict(dummies=9), ["dummies = 9"]),
    (dict(rows=3), ["rows = 3"]), (dict(rows=0), ["rows = 0"]), (dict(rows=True), ["rows", "integer"]),
])
def test_bad_parameters_refused(kw, words):
    with pytest.raises(ValueError) as e:
        mr.validate(**dict(BASE, **kw))
    for word in words:
        assert word in str(e.value), str(e.value)


@pytest.mark.parametrize("kw", [
    dict(ratios=[1, 16]), dict(ratios=[1] + [2] * 8), dict(fingers=16), dict(dummies=8),
    dict(l_um=0.15), dict(l_um=20.0), dict(w_um=0.42), dict(rows=2),
    dict(device="pfet_01v8_lvt", l_um=0.35), dict(ratios=[4, 4], fingers=16, rows=2),
])
def test_limits_accepted(kw):
    mr.validate(**dict(BASE, **kw))


def test_tap_reach_refuses_fingers_too_wide():
    """A 1:1 of 16 fingers a unit, L = 1 um: W = 25.09 um puts the row's middle 14.915 um from
    the ring's licons, which Magic's LU.2 passed, and one grid step of W more is refused."""
    mr.mirror("nfet_01v8_lvt", 25.09, 1.0, [1, 1], 16, 1)
    with pytest.raises(ValueError) as e:
        mr.mirror("nfet_01v8_lvt", 25.1, 1.0, [1, 1], 16, 1)
    assert "14.92 um from the ring's licons" in str(e.value)
