# ==============================================================================
# test_diffpair.py
# The pair read back, and its parameter limits
# ==============================================================================
import klayout.db as kdb
import pytest

from brequa import spice, tech
from brequa.primitives import diffpair as dp
from readback import lef_read, nm, pins_off_metal, region, written

SIZES = [
    ("nfet_01v8_lvt", 0.42, 0.15, 2, 1, 1), ("nfet_01v8_lvt", 1.0, 0.5, 2, 1, 1),
    ("nfet_01v8_lvt", 2.0, 0.35, 4, 2, 1), ("nfet_01v8_lvt", 1.0, 1.0, 6, 3, 1),
    ("nfet_01v8_lvt", 0.42, 0.15, 2, 1, 2), ("nfet_01v8_lvt", 1.0, 0.5, 4, 1, 2),
    ("nfet_01v8_lvt", 1.0, 1.0, 6, 1, 2),
    ("pfet_01v8_lvt", 0.42, 0.35, 2, 1, 1), ("pfet_01v8_lvt", 2.0, 0.5, 4, 1, 1),
    ("pfet_01v8_lvt", 5.0, 1.0, 8, 2, 1), ("pfet_01v8_lvt", 2.0, 0.5, 2, 1, 2),
    ("nfet_03v3_nvt", 0.42, 0.5, 2, 1, 1), ("nfet_03v3_nvt", 0.42, 0.8, 4, 1, 1),
    ("nfet_03v3_nvt", 10.0, 0.5, 16, 2, 1), ("nfet_03v3_nvt", 4.0, 0.5, 8, 2, 2),
]
GDS = {name: tech.LAYERS[name] for name in ("diff", "tap", "poly", "nwell", "nsdm", "psdm",
                                            "lvtn", "hvi", "lvid")}


def size_id(p):
    return "{}_w{}_l{}_nf{}_d{}_r{}".format(tech.DEVICES[p[0]]["tag"], *p[1:])


@pytest.fixture(scope="module", params=SIZES, ids=size_id)
def built(request, tmp_path_factory):
    device, w, l, nf, d, rows = request.param
    cell = dp.diffpair(device, w, l, nf, d, rows)
    paths, layout = written(cell, tmp_path_factory.mktemp("dp"))
    return dict(cell=cell, paths=paths, layout=layout, device=device, w=w, l=l, nf=nf, d=d,
                rows=rows)


def layer(built, name):
    return region(built["layout"], *GDS[name])


def gates(built):
    return layer(built, "poly") & layer(built, "diff")


# ------------------------------------------------------------------------------
# Pattern and name
# ------------------------------------------------------------------------------

def rows_text(nf, d, rows):
    return ["".join(row) for row in dp.pattern(nf, d, rows)]


def test_pattern():
    assert rows_text(2, 1, 1) == ["dABBAd"]
    assert rows_text(4, 2, 1) == ["ddAABBBBAAdd"]
    assert rows_text(6, 1, 1) == ["dABBAABBAABBAd"]
    assert rows_text(8, 1, 1) == ["dAABBBBAAAABBBBAAd"]
    assert rows_text(2, 1, 2) == ["dABd", "dBAd"]
    assert rows_text(4, 1, 2) == ["dAABBd", "dBBAAd"]
    assert rows_text(6, 1, 2) == ["dABBAABd", "dBAABBAd"]
    assert rows_text(8, 1, 2) == ["dAABBBBAAd", "dBBAAAABBd"]


def test_region_nets():
    nets = dp.region_nets(dp.pattern(4, 2)[0])
    assert nets == ["s", "s", "s", "da", "s", "db", "s", "db", "s", "da", "s", "s", "s"]
    assert dp.region_nets(list("dABBAd")) == ["da", "da", "s", "db", "s", "da", "da"]
    assert dp.region_nets(list("ddABBAdd")) == ["da", "da", "da", "s", "db", "s", "da", "da", "da"]
    assert dp.region_nets(list("dABd")) == ["da", "da", "s", "db", "db"]
    assert dp.region_nets(list("dBBAAd")) == ["s", "s", "db", "s", "da", "s", "s"]
    for bad in ("dABABd", "dABAd", "dAdBBAd"):
        with pytest.raises(ValueError):
            dp.region_nets(list(bad))


@pytest.mark.parametrize("nf", [2, 4, 6, 8, 16, 20, 64])
@pytest.mark.parametrize("rows", [1, 2])
def test_balance_and_centroid_by_pattern(nf, rows):
    """Equal fingers and finger-index centroids for A and B in every pattern; equal drain
    regions except in the one-row pattern of one-gate fingers, where da has one more in the
    core and both regions outside it, at each end, under its one dummy."""
    labels = dp.pattern(nf, 1, rows)
    where = {"A": [], "B": []}
    drains = {"da": 0, "db": 0}
    for k, row in enumerate(labels):
        assert len(row) == len(labels[0])
        for i, lab in enumerate(row):
            if lab in where:
                where[lab].append((i, k))
        for net, n in dp.drain_regions(dp.region_nets(row)).items():
            drains[net] += n
    assert len(where["A"]) == len(where["B"]) == nf
    for axis in (0, 1):
        assert sum(p[axis] for p in where["A"]) == sum(p[axis] for p in where["B"])
    if rows == 1 and nf % 4:
        assert drains["da"] == drains["db"] + 1 + 2
    else:
        assert drains["da"] == drains["db"]


@pytest.mark.parametrize("nf", [2, 4, 6, 8, 10, 64])
@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("dummies", [1, 2, 8])
def test_end_dummies_have_one_net_on_both_sides(nf, rows, dummies):
    """A dummy whose two sides are on one net carries no current whatever its gate voltage: on s
    in the two-gate patterns, on the end drain of its side in the one-gate ones."""
    for row in dp.pattern(nf, dummies, rows):
        nets = dp.region_nets(row)
        ends = [i for i, lab in enumerate(row) if lab == "d"]
        assert len(ends) == 2 * dummies
        for i in ends:
            assert nets[i] == nets[i + 1], (row, i, nets)
        if nf % 4 == 0:
            assert {nets[i] for i in ends} == {"s"}
        else:
            assert nets[0] in ("da", "db") and nets[-1] in ("da", "db")


def test_name_encodes_parameters():
    assert dp.cell_name("nfet_01v8_lvt", 2.0, 0.5, 4, 2) == "diffpair_nlvt_w2p0_l0p5_nf4_d2"
    assert dp.cell_name("nfet_01v8_lvt", 0.42, 0.15, 2, 1) == "diffpair_nlvt_w0p42_l0p15_nf2_d1"
    assert dp.cell_name("nfet_01v8_lvt", 1.0, 0.5, 2, 1) != dp.cell_name("nfet_01v8_lvt", 1.0, 0.5, 2, 2)
    assert dp.cell_name("pfet_01v8_lvt", 0.42, 0.35, 2, 1) == "diffpair_plvt_w0p42_l0p35_nf2_d1"
    assert dp.cell_name("nfet_03v3_nvt", 10.0, 0.5, 16, 2) == "diffpair_nnvt_w10p0_l0p5_nf16_d2"
    assert dp.cell_name("nfet_03v3_nvt", 4.0, 0.5, 8, 2, 2) == "diffpair_nnvt_w4p0_l0p5_nf8_d2_r2"


# ------------------------------------------------------------------------------
# Read-back, every device
# ------------------------------------------------------------------------------

def test_gates_drawn_equal_devices_listed(built):
    """Every gate (poly over diffusion) is one device in the netlist, dummies included."""
    lay = built["layout"]
    g = gates(built)
    name, ports, devs = spice.read(open(built["paths"]["spice"]).read())
    nf, d, rows = built["nf"], built["d"], built["rows"]
    assert g.count() == 2 * nf + 2 * d * rows == len(devs)
    by = {k: [x for x in devs if x["name"][0] == k] for k in "ABd"}
    assert len(by["A"]) == len(by["B"]) == nf and len(by["d"]) == 2 * d * rows
    assert all(x["g"] == "ga" and {x["d"], x["s"]} == {"da", "s"} for x in by["A"])
    assert all(x["g"] == "gb" and {x["d"], x["s"]} == {"db", "s"} for x in by["B"])
    assert all(x["b"] == "b" for x in devs)
    assert all(x["g"] == "b" and x["d"] == x["s"] for x in by["d"])
    assert {x["model"] for x in devs} == {tech.DEVICES[built["device"]]["model"]}

    # each gate W x L as listed
    w_nm, l_nm = nm(lay, built["w"]), nm(lay, built["l"])
    for poly in g.each():
        bb = poly.bbox()
        assert (bb.width(), bb.height()) == (l_nm, w_nm)
    assert all(x["w"] == built["w"] and x["l"] == built["l"] for x in devs)
    assert name == built["cell"].name and ports == list(dp.PORTS)


def test_ring_encloses_row(built):
    tap = layer(built, "tap")
    polys = list(tap.each())
    assert len(polys) == 1 and polys[0].holes() == 1, "the tap is not one closed ring"
    hole = kdb.Region(kdb.Polygon(list(polys[0].each_point_hull()))) - tap
    assert (layer(built, "diff") - hole).is_empty(), "diffusion is not inside the ring"


def test_ring_implant_matches_device(built):
    tap = layer(built, "tap")
    if tech.DEVICES[built["device"]]["type"] == "p":
        ring, other = layer(built, "nsdm"), layer(built, "psdm")
    else:
        ring, other = layer(built, "psdm"), layer(built, "nsdm")
    assert (tap - ring).is_empty() and (tap & other).is_empty()
    assert (layer(built, "diff") - other).is_empty() and (layer(built, "diff") & ring).is_empty()


def test_ports_labelled_on_metal(built):
    lay = built["layout"]
    top = lay.top_cell()
    found = {}
    for (ly, dt), metal in (((68, 5), (68, 20)), ((70, 5), (70, 20))):
        met = region(lay, *metal)
        for s in top.shapes(lay.layer(ly, dt)).each():
            if s.is_text():
                p = kdb.Point(s.text.x, s.text.y)
                assert met.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count() == 1
                found.setdefault(s.text.string, 0)
                found[s.text.string] += 1
    assert set(found) == set(dp.PORTS)


def test_lef_pins_match_layout(built):
    lay = built["layout"]
    pins = lef_read(built["paths"]["lef"], lay)
    assert set(pins) == set(dp.PORTS)
    rows = built["rows"]
    assert set(pins["da"]) == {"met3"} and len(pins["da"]["met3"]) == rows
    assert len(pins["s"]["met3"]) == {1: 2, 2: 1}[rows]
    assert set(pins["ga"]) == {"met1"} and len(pins["ga"]["met1"]) == rows
    assert len(pins["b"]["met1"]) == 4
    assert pins_off_metal(lay, pins) == []


# ------------------------------------------------------------------------------
# Wells and markers
# ------------------------------------------------------------------------------

def test_nwell_encloses_pfet(built):
    lay = built["layout"]
    nwell = layer(built, "nwell")
    if tech.DEVICES[built["device"]]["type"] == "p":
        active = layer(built, "diff") | layer(built, "tap")
        assert (active.sized(nm(lay, 0.18)) - nwell).is_empty()      # difftap.8, difftap.10
        assert nwell.count() == 1
    else:
        assert nwell.is_empty()


def test_lvtn_covers_every_gate(built):
    g = gates(built)
    lvtn = layer(built, "lvtn")
    assert not g.is_empty()
    assert (g.sized(nm(built["layout"], 0.18)) - lvtn).is_empty()   # lvtn.4b


def test_native_markers_cover_every_gate(built):
    lay = built["layout"]
    g = gates(built)
    hvi, lvid = layer(built, "hvi"), layer(built, "lvid")
    if built["device"] == "nfet_03v3_nvt":
        assert (g - hvi).is_empty() and (g - lvid).is_empty()
        active = layer(built, "diff") | layer(built, "tap")
        assert (active.sized(nm(lay, 0.18)) - hvi).is_empty()       # difftap.22
        assert (g & layer(built, "psdm")).is_empty()
    else:
        assert hvi.is_empty() and lvid.is_empty()


# ------------------------------------------------------------------------------
# Parameter limits
# ------------------------------------------------------------------------------

def check_limit(base, kw, ok):
    """Validate `base` updated by `kw`; a refusal must name the first key of `kw` and its value."""
    args = dict(base, **kw)
    if ok:
        dp.validate(**args)
        return ""
    with pytest.raises(ValueError) as e:
        dp.validate(**args)
    msg = str(e.value)
    name, value = next(iter(kw.items()))
    assert name in msg and str(value) in msg, msg
    return msg


@pytest.mark.parametrize("kw, ok", [
    (dict(w_um=0.415), False), (dict(w_um=0.42), True),
    (dict(l_um=0.145), False), (dict(l_um=0.15), True),
    (dict(l_um=20.005), False), (dict(l_um=20.0), True),
    (dict(fingers=0), False), (dict(fingers=3), False), (dict(fingers=2), True),
    (dict(fingers=66), False), (dict(fingers=64), True),
    (dict(dummies=0), False), (dict(dummies=1), True),
    (dict(dummies=9), False), (dict(dummies=8), True),
    (dict(w_um=1.0001), False), (dict(fingers=2.0), False), (dict(dummies=True), False),
    (dict(device="nokit"), False), (dict(device="nokit_nfet"), False),
    (dict(device="pfet_01v8_lvt"), True), (dict(device="nfet_03v3_nvt", w_um=1.0), True),
    (dict(rows=0), False), (dict(rows=3), False), (dict(rows=2.0), False), (dict(rows=True), False),
    (dict(rows=2), True), (dict(rows=1), True),
])
def test_parameter_limits(kw, ok):
    check_limit(dict(device="nfet_01v8_lvt", w_um=1.0, l_um=0.5, fingers=2, dummies=1), kw, ok)


@pytest.mark.parametrize("kw, ok", [
    (dict(l_um=0.345), False), (dict(l_um=0.35), True),
    (dict(l_um=0.15), False),
    (dict(l_um=20.005), False), (dict(l_um=20.0), True),
    (dict(w_um=0.415), False), (dict(w_um=0.42), True),
])
def test_pfet_limits(kw, ok):
    msg = check_limit(dict(device="pfet_01v8_lvt", w_um=1.0, l_um=0.5, fingers=2, dummies=1), kw, ok)
    if kw.get("l_um", 1.0) < 0.35:
        assert "used at L >= 0.35 um" in msg, msg


NATIVE_OFF_BIN = [(5.0, 0.5), (0.42, 0.9), (0.42, 0.805), (0.42, 0.495), (0.415, 0.5),
                  (10.005, 0.5), (10.0, 0.6), (4.0, 0.6), (1.0, 0.8), (0.7, 0.8)]


@pytest.mark.parametrize("w_um, l_um", tech.NVT_BINS_UM)
def test_native_bins_accepted(w_um, l_um):
    assert dp.validate("nfet_03v3_nvt", w_um, l_um, 2, 1) == (tech.to_grid(w_um), tech.to_grid(l_um))


@pytest.mark.parametrize("w_um, l_um", NATIVE_OFF_BIN)
def test_native_off_bin_refused(w_um, l_um):
    with pytest.raises(ValueError) as e:
        dp.validate("nfet_03v3_nvt", w_um, l_um, 2, 1)
    msg = str(e.value)
    for word in ("w_um", "l_um", str(w_um), str(l_um), "(0.42, 0.5)", "(10, 0.5)"):
        assert word in msg, msg


@pytest.mark.parametrize("kw, ok", [
    (dict(fingers=3), False), (dict(fingers=2), True),
    (dict(fingers=66), False), (dict(fingers=64), True),
    (dict(dummies=0), False), (dict(dummies=1), True),
    (dict(dummies=9), False), (dict(dummies=8), True),
])
def test_native_pattern_limits(kw, ok):
    check_limit(dict(device="nfet_03v3_nvt", w_um=0.42, l_um=0.5, fingers=2, dummies=1), kw, ok)
