# ==============================================================================
# test_diffpair.py
# The ABBA pair read back, and its parameter limits
# ==============================================================================
import re

import klayout.db as kdb
import pytest

from brequa import spice, tech
from brequa.primitives import diffpair as dp

SIZES = [
    ("nfet_01v8_lvt", 0.42, 0.15, 2, 1), ("nfet_01v8_lvt", 1.0, 0.5, 2, 1),
    ("nfet_01v8_lvt", 2.0, 0.35, 4, 2), ("nfet_01v8_lvt", 1.0, 1.0, 6, 3),
    ("pfet_01v8_lvt", 0.42, 0.35, 2, 1), ("pfet_01v8_lvt", 2.0, 0.5, 4, 1),
    ("pfet_01v8_lvt", 5.0, 1.0, 8, 2),
    ("nfet_03v3_nvt", 0.42, 0.5, 2, 1), ("nfet_03v3_nvt", 0.42, 0.8, 4, 1),
    ("nfet_03v3_nvt", 10.0, 0.5, 16, 2),
]
GDS = {name: tech.LAYERS[name] for name in ("diff", "tap", "poly", "nwell", "nsdm", "psdm",
                                            "lvtn", "hvi", "lvid")}


def size_id(p):
    return "{}_w{}_l{}_nf{}_d{}".format(tech.DEVICES[p[0]]["tag"], *p[1:])


@pytest.fixture(scope="module", params=SIZES, ids=size_id)
def built(request, tmp_path_factory):
    device, w, l, nf, d = request.param
    cell = dp.diffpair(device, w, l, nf, d)
    out = tmp_path_factory.mktemp("dp")
    paths = cell.write(str(out))
    layout = kdb.Layout()
    layout.read(paths["gds"])
    return dict(cell=cell, paths=paths, layout=layout, device=device, w=w, l=l, nf=nf, d=d)


def region(layout, layer, dt):
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(layer, dt))).merged()


def layer(built, name):
    return region(built["layout"], *GDS[name])


def gates(built):
    return layer(built, "poly") & layer(built, "diff")


def nm(layout, value_um):
    return round(value_um / layout.dbu)


# ------------------------------------------------------------------------------
# Pattern and name
# ------------------------------------------------------------------------------

def test_pattern_and_nets():
    assert "".join(dp.pattern(4, 2)) == "ddABBAABBAdd"
    nets = dp.region_nets(dp.pattern(4, 2))
    assert nets == ["s", "s", "da", "s", "db", "s", "da", "s", "db", "s", "da", "s", "s"]
    for nf in (2, 4, 8):
        nets = dp.region_nets(dp.pattern(nf, 1))
        assert nets.count("da") == nf // 2 + 1 and nets.count("db") == nf // 2


def test_name_encodes_parameters():
    assert dp.cell_name("nfet_01v8_lvt", 2.0, 0.5, 4, 2) == "diffpair_nlvt_w2p0_l0p5_nf4_d2"
    assert dp.cell_name("nfet_01v8_lvt", 0.42, 0.15, 2, 1) == "diffpair_nlvt_w0p42_l0p15_nf2_d1"
    assert dp.cell_name("nfet_01v8_lvt", 1.0, 0.5, 2, 1) != dp.cell_name("nfet_01v8_lvt", 1.0, 0.5, 2, 2)
    assert dp.cell_name("pfet_01v8_lvt", 0.42, 0.35, 2, 1) == "diffpair_plvt_w0p42_l0p35_nf2_d1"
    assert dp.cell_name("nfet_03v3_nvt", 10.0, 0.5, 16, 2) == "diffpair_nnvt_w10p0_l0p5_nf16_d2"


# ------------------------------------------------------------------------------
# Read-back, every device
# ------------------------------------------------------------------------------

def test_gates_drawn_equal_devices_listed(built):
    """Every gate (poly over diffusion) is one device in the netlist, dummies included."""
    lay = built["layout"]
    g = gates(built)
    name, ports, devs = spice.read(open(built["paths"]["spice"]).read())
    nf, d = built["nf"], built["d"]
    assert g.count() == 2 * nf + 2 * d == len(devs)
    by = {k: [x for x in devs if x["name"][0] == k] for k in "ABd"}
    assert len(by["A"]) == len(by["B"]) == nf and len(by["d"]) == 2 * d
    assert all(x["g"] == "ga" and {x["d"], x["s"]} == {"da", "s"} for x in by["A"])
    assert all(x["g"] == "gb" and {x["d"], x["s"]} == {"db", "s"} for x in by["B"])
    assert all(x["b"] == "b" for x in devs)
    assert all(x["g"] == "b" for x in by["d"])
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


def parse_lef(text):
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    pins = {}
    for m in re.finditer(r"PIN (\S+)\n(.*?)END \1\n", text, re.S):
        layers = {}
        cur = None
        for line in m.group(2).splitlines():
            line = line.strip()
            if line.startswith("LAYER"):
                cur = line.split()[1]
            elif line.startswith("RECT"):
                layers.setdefault(cur, []).append(tuple(float(v) for v in line.split()[1:5]))
        pins[m.group(1)] = layers
    return (float(size.group(1)), float(size.group(2))), pins


def test_lef_pins_match_layout(built):
    (sx, sy), pins = parse_lef(open(built["paths"]["lef"]).read())
    lay = built["layout"]
    bb = lay.top_cell().dbbox()
    assert (round(bb.left, 3), round(bb.bottom, 3)) == (0, 0)
    assert (round(bb.right, 3), round(bb.top, 3)) == (sx, sy)
    assert set(pins) == set(dp.PORTS)
    assert set(pins["da"]) == {"met3"} and len(pins["s"]["met3"]) == 2
    assert set(pins["ga"]) == {"met1"} and len(pins["b"]["met1"]) == 4
    layer_no = {"met1": (68, 20), "met3": (70, 20)}
    for port, layers in pins.items():
        for metal, rects in layers.items():
            met = region(lay, *layer_no[metal])
            for r in rects:
                box = kdb.Region(kdb.Box(*(round(v / lay.dbu) for v in r)))
                assert (box - met).is_empty(), f"LEF pin {port} {r} not all on {metal}"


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
