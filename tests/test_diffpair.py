"""The ABBA pair: its pattern and nets, the drawn GDS read back with klayout.db, its netlist
and LEF, and the parameter checks just past and just inside each limit."""
import re

import klayout.db as kdb
import pytest

from brequa import spice
from brequa.primitives import diffpair as dp

SIZES = [(0.42, 0.15, 2, 1), (1.0, 0.5, 2, 1), (2.0, 0.35, 4, 2), (1.0, 1.0, 6, 3)]


@pytest.fixture(scope="module", params=SIZES, ids=lambda p: "w{}_l{}_nf{}_d{}".format(*p))
def built(request, tmp_path_factory):
    w, l, nf, d = request.param
    cell = dp.diffpair("nfet_01v8_lvt", w, l, nf, d)
    out = tmp_path_factory.mktemp("dp")
    paths = cell.write(str(out))
    layout = kdb.Layout()
    layout.read(paths["gds"])
    return dict(cell=cell, paths=paths, layout=layout, w=w, l=l, nf=nf, d=d)


def region(layout, layer, dt):
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(layer, dt))).merged()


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


def test_gates_drawn_equal_devices_listed(built):
    """Every gate (poly over diffusion) is one device in the netlist, dummies included."""
    lay = built["layout"]
    gates = region(lay, 66, 20) & region(lay, 65, 20)
    n_gates = gates.count()
    name, ports, devs = spice.read(open(built["paths"]["spice"]).read())
    nf, d = built["nf"], built["d"]
    assert n_gates == 2 * nf + 2 * d == len(devs)
    by = {k: [x for x in devs if x["name"][0] == k] for k in "ABd"}
    assert len(by["A"]) == len(by["B"]) == nf and len(by["d"]) == 2 * d
    assert all(x["g"] == "ga" and {x["d"], x["s"]} == {"da", "s"} for x in by["A"])
    assert all(x["g"] == "gb" and {x["d"], x["s"]} == {"db", "s"} for x in by["B"])
    assert all(x["b"] == "b" for x in devs)
    assert all(x["g"] == "b" for x in by["d"])
    # each gate is W x L as listed
    w_nm, l_nm = round(built["w"] * 1000), round(built["l"] * 1000)
    dbu_nm = lay.dbu * 1000
    for poly in gates.each():
        bb = poly.bbox()
        assert (round(bb.width() * dbu_nm), round(bb.height() * dbu_nm)) == (l_nm, w_nm)
    assert all(x["w"] == built["w"] and x["l"] == built["l"] for x in devs)
    assert name == built["cell"].name and ports == list(dp.PORTS)


def test_ring_encloses_row(built):
    lay = built["layout"]
    tap = region(lay, 65, 44)
    diff = region(lay, 65, 20)
    polys = list(tap.each())
    assert len(polys) == 1 and polys[0].holes() == 1, "the tap is not one closed ring"
    hole = kdb.Region(kdb.Polygon(list(polys[0].each_point_hull()))) - tap
    assert (diff - hole).is_empty(), "diffusion is not inside the ring"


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


@pytest.mark.parametrize("kw, ok", [
    (dict(w_um=0.415), False), (dict(w_um=0.42), True),
    (dict(l_um=0.145), False), (dict(l_um=0.15), True),
    (dict(l_um=20.005), False), (dict(l_um=20.0), True),
    (dict(fingers=0), False), (dict(fingers=3), False), (dict(fingers=2), True),
    (dict(fingers=66), False), (dict(fingers=64), True),
    (dict(dummies=0), False), (dict(dummies=1), True),
    (dict(dummies=9), False), (dict(dummies=8), True),
    (dict(w_um=1.0001), False), (dict(fingers=2.0), False), (dict(dummies=True), False),
    (dict(device="nokit"), False), (dict(device="pfet_01v8_lvt"), False),
])
def test_parameter_limits(kw, ok):
    args = dict(device="nfet_01v8_lvt", w_um=1.0, l_um=0.5, fingers=2, dummies=1)
    args.update(kw)
    if ok:
        dp.validate(**args)
    else:
        name, value = next(iter(kw.items()))
        with pytest.raises(ValueError) as e:
            dp.validate(**args)
        msg = str(e.value)
        assert name in msg and str(value) in msg, msg
