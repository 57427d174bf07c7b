# ==============================================================================
# test_guardring.py
# The ring cases read back, and their parameter limits
# ==============================================================================
import pathlib

import klayout.db as kdb
import pytest

from brequa import cli, spice, tech
from brequa.cell import Cell
from brequa.draw import Box
from brequa.primitives import guardring as gr
from readback import written

ROOT = pathlib.Path(__file__).resolve().parent.parent

# kind, device, w_um, l_um, fingers, contact_rows, ring_w_um
SIZES = [
    ("ptap", "nfet_01v8_lvt", 1.0, 0.5, 2, 1, None),
    ("ptap", "nfet_01v8_lvt", 0.42, 0.15, 1, 1, None),
    ("ptap", "nfet_03v3_nvt", 1.0, 0.5, 2, 2, None),
    ("ptap", "nfet_01v8_lvt", 2.0, 0.35, 3, 3, 1.2),
    ("nwell", "pfet_01v8_lvt", 1.0, 0.35, 2, 1, None),
    ("nwell", "pfet_01v8_lvt", 2.0, 0.5, 4, 2, None),
    ("dnw", "nfet_01v8_lvt", 1.0, 0.5, 2, 1, None),
    ("dnw", "nfet_01v8_lvt", 2.0, 0.5, 4, 2, 1.0),
]


def of_kind(kind):
    return [p for p in SIZES if p[0] == kind]


def size_id(p):
    return "{}_{}_w{}_l{}_nf{}_c{}_rw{}".format(p[0], tech.DEVICES[p[1]]["tag"], *p[2:])


@pytest.fixture(scope="module", params=SIZES, ids=size_id)
def built(request, tmp_path_factory):
    kind, device, w, l, nf, rows, ring_w = request.param
    cell = gr.guardring(kind, device, w, l, nf, rows, ring_w)
    paths, layout = written(cell, tmp_path_factory.mktemp("gr"))
    return dict(cell=cell, paths=paths, layout=layout, kind=kind, device=device, w=w, l=l, nf=nf,
                rows=rows, ring_w=ring_w)


def layer(built, name):
    layout = built["layout"]
    index = layout.layer(*tech.LAYERS[name])
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def nm(value_um):
    return round(value_um * 1000)


def rings(built, implant):
    """Tap polygons under the implant, outermost first."""
    taps = layer(built, "tap") & layer(built, implant)
    return sorted(taps.each(), key=lambda p: -p.bbox().area())


# ------------------------------------------------------------------------------
# Width and name
# ------------------------------------------------------------------------------

def test_least_width_by_hand():
    # mcon rows with met1.5 on both sides: 0.17 + 0.12, then 0.36 a row more
    assert [tech.to_um(gr.least_width(k)) for k in (1, 2, 3)] == [0.29, 0.65, 1.01]
    assert gr.RING_W == gr.least_width(1)


def test_name_encodes_parameters():
    assert gr.cell_name("ptap", "nfet_01v8_lvt", 1.0, 0.5, 2) == "guardring_ptap_nlvt_w1p0_l0p5_nf2"
    assert gr.cell_name("dnw", "nfet_01v8_lvt", 2.0, 0.5, 4, 2, 1.0) == \
        "guardring_dnw_nlvt_w2p0_l0p5_nf4_c2_rw1p0"
    names = {gr.cell_name(*p) for p in SIZES}
    assert len(names) == len(SIZES)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

GOOD = dict(kind="ptap", device="nfet_01v8_lvt", w_um=1.0, l_um=0.5, fingers=2, contact_rows=1,
            ring_w_um=None)


@pytest.mark.parametrize("change, ok", [
    ({}, True),
    ({"kind": "noring"}, False),
    ({"device": "nokit_nfet"}, False),
    ({"kind": "ptap", "device": "pfet_01v8_lvt"}, False),
    ({"kind": "nwell", "device": "nfet_01v8_lvt"}, False),
    ({"kind": "nwell", "device": "pfet_01v8_lvt", "l_um": 0.35}, True),
    ({"kind": "dnw", "device": "nfet_03v3_nvt"}, False),
    ({"kind": "dnw", "device": "nfet_01v8_lvt"}, True),
    ({"fingers": 0}, False), ({"fingers": 1}, True),
    ({"fingers": 64}, True), ({"fingers": 65}, False),
    ({"fingers": 2.0}, False), ({"fingers": True}, False),
    ({"contact_rows": 0}, False), ({"contact_rows": 1}, True),
    ({"contact_rows": 4}, True), ({"contact_rows": 5}, False),
    ({"ring_w_um": 0.285}, False), ({"ring_w_um": 0.29}, True),
    ({"contact_rows": 2, "ring_w_um": 0.645}, False), ({"contact_rows": 2, "ring_w_um": 0.65}, True),
    ({"ring_w_um": 5.0}, True), ({"ring_w_um": 5.005}, False),
    ({"ring_w_um": 0.3001}, False), ({"ring_w_um": "0.3"}, False), ({"ring_w_um": True}, False),
    ({"w_um": 0.415}, False), ({"l_um": 0.145}, False),
])
def test_parameter_limits(change, ok):
    args = {**GOOD, **change}
    if ok:
        gr.validate(**args)
    else:
        with pytest.raises(ValueError):
            gr.validate(**args)


def test_enclose_refuses_unknown_kind_and_narrow_ring():
    cell = gr.guardring()
    with pytest.raises(ValueError, match="rings are"):
        gr.enclose(cell, "noring")
    with pytest.raises(ValueError, match="at least"):
        gr.enclose(cell, "ptap", width=gr.least_width(2) - 1, contact_rows=2)
    with pytest.raises(ValueError, match="deep n-well"):
        gr.enclose(cell, "dnw")


# ------------------------------------------------------------------------------
# Device and ports
# ------------------------------------------------------------------------------

def test_gates_drawn_equal_devices_listed(built):
    gates = layer(built, "poly") & layer(built, "diff")
    assert gates.count() == built["nf"]
    with open(built["paths"]["spice"]) as f:
        _, ports, devices = spice.read(f.read())
    assert tuple(ports) == tuple(built["cell"].ports)
    assert len(devices) == built["nf"]
    for dev in devices:
        assert dev["b"] == "b" and dev["g"] == "g"
        assert {dev["d"], dev["s"]} == {"d", "s"}


def test_ports_labelled_on_metal(built):
    ports = ("d", "g", "s", "b", "nw") if built["kind"] == "dnw" else ("d", "g", "s", "b")
    assert tuple(built["cell"].ports) == ports
    labels = set()
    layout = built["layout"]
    for metal in tech.METALS:
        index = layout.layer(*tech.LABEL[metal])
        for shape in layout.top_cell().shapes(index).each():
            labels.add(shape.text.string)
    assert labels == set(ports)


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def test_body_ring_closed_around_the_device(built):
    body = rings(built, "psdm" if built["kind"] != "nwell" else "nsdm")[-1]
    assert body.holes() == 1
    hole = kdb.Region(kdb.Polygon(list(body.each_point_hole(0))))
    assert (layer(built, "diff") - hole).is_empty()
    assert (layer(built, "poly") - hole).is_empty()


def test_ring_width_and_contact_rows(built):
    least = tech.to_um(gr.least_width(built["rows"]))
    width = nm(built["ring_w"] or least)
    licons = layer(built, "licon")
    for polygon in rings(built, "psdm") + rings(built, "nsdm"):
        box = polygon.bbox()
        hole = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
        assert hole.bottom - box.bottom == width
        assert box.right - hole.right == width
        # rows of licons in the bottom side, and one column each in the left side
        bottom = licons & kdb.Region(kdb.Box(box.left, box.bottom, box.right, hole.bottom))
        assert len({p.bbox().bottom for p in bottom.each()}) == built["rows"]
        left = licons & kdb.Region(kdb.Box(box.left, hole.bottom, hole.left, hole.top))
        assert len({p.bbox().left for p in left.each()}) == built["rows"]


@pytest.mark.parametrize("built", of_kind("nwell"), indirect=True, ids=size_id)
def test_nwell_ring_encloses_pfet_and_tap(built):
    nwell = layer(built, "nwell")
    assert nwell.count() == 1
    for name in ("diff", "tap"):
        assert (layer(built, name).sized(nm(0.18)) - nwell).is_empty()   # difftap.8, difftap.10


@pytest.mark.parametrize("built", of_kind("ptap"), indirect=True, ids=size_id)
def test_ptap_ring_has_no_well(built):
    assert layer(built, "nwell").is_empty()
    assert layer(built, "dnwell").is_empty()
    assert (layer(built, "hvi").is_empty()) == (built["device"] != "nfet_03v3_nvt")


@pytest.mark.parametrize("built", of_kind("dnw"), indirect=True, ids=size_id)
def test_deep_nwell_rules_by_hand(built):
    """The n-well ring lies 0.4 um past the deep n-well's edge (nwell.5) and its inner edge 1.03
    um inside it (nwell.6), 0.13 um from the p-tap ring (difftap.11)."""
    dnwell = layer(built, "dnwell")
    nwell = layer(built, "nwell")
    assert dnwell.count() == 1 and nwell.count() == 1
    ring = next(nwell.each())
    assert ring.holes() == 1
    d = dnwell.bbox()
    outer = ring.bbox()
    hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    assert d.left - outer.left == nm(0.4) and outer.top - d.top == nm(0.4)
    assert hole.left - d.left == nm(1.03) and d.top - hole.top == nm(1.03)

    body = rings(built, "psdm")
    assert len(body) == 1
    body_box = body[0].bbox()
    assert body_box.left - hole.left == nm(0.13) and hole.top - body_box.top == nm(0.13)
    # the p-well: the body ring and the nfet inside the deep n-well and clear of the n-well
    assert (layer(built, "diff") - dnwell).is_empty()
    assert (layer(built, "diff") & nwell).is_empty()
    assert (layer(built, "tap") & layer(built, "psdm") & nwell).is_empty()
    well_tap = layer(built, "tap") & layer(built, "nsdm")
    assert (well_tap - nwell).is_empty() and not well_tap.is_empty()


def test_pins_on_each_ring(built):
    sides = {}
    for port, metal, box in built["cell"].pins:
        if port in ("b", "nw"):
            assert metal == "met1"
            sides[port] = sides.get(port, 0) + 1
    assert sides == ({"b": 4, "nw": 4} if built["kind"] == "dnw" else {"b": 4})


# ------------------------------------------------------------------------------
# Body ties in Magic's extraction of the ring cases
# ------------------------------------------------------------------------------

def ring_cases():
    cases = []
    for path in sorted((ROOT / "tests" / "cases").glob("*.toml")):
        gen, kwargs = cli.load_case(path)
        if gen is gr.guardring:
            cases.append((path.stem, gr.cell_name(**kwargs), kwargs["kind"]))
    return cases


@pytest.fixture(scope="module")
def extracted(extract):
    return extract([cell for _, cell, _ in ring_cases()])


def test_every_kind_has_two_cases():
    kinds = [kind for _, _, kind in ring_cases()]
    assert all(kinds.count(kind) >= 2 for kind in gr.KINDS), kinds


@pytest.mark.parametrize("case, cell, kind", ring_cases(), ids=[c[0] for c in ring_cases()])
def test_body_tie_in_extraction(extracted, case, cell, kind):
    """Every device's body is b. In the n-well and deep n-well kinds the substrate is a node
    of its own, which no device terminal touches. In the p-tap kind b is the substrate, so no
    such node is left."""
    text = extracted[cell]
    _, ports, devices = spice.read(text, parasitics=True)
    assert devices and all(dev["b"] == "b" for dev in devices)
    terminals = {net for dev in devices for net in (dev["d"], dev["g"], dev["s"], dev["b"])}
    assert terminals == {"d", "g", "s", "b"}
    substrate = "untied_substrate" in text
    assert substrate == (kind != "ptap")
    assert ("nw" in ports) == (kind == "dnw")


# ------------------------------------------------------------------------------
# Tap reach (LU.2, LU.3)
# ------------------------------------------------------------------------------

def test_depth_by_hand():
    assert gr.depth2(0, 10, 0, 100) == 20
    assert gr.depth2(90, 100, 0, 100) == 20
    assert gr.depth2(40, 60, 0, 100) == 100
    assert gr.depth2(0, 100, 0, 100) == 100
    assert gr.depth2(60, 70, 0, 101) == 2 * 41
    assert gr.depth2(10, 30, 0, 101) == 2 * 30


def diffusions(*boxes):
    """A cell holding only the diffusion boxes given, in grid counts."""
    cell = Cell("reach", ["b"])
    for box in boxes:
        cell.rect("diff", Box(*box))
    return cell


# The innermost licon row of a one-row ring sits this far outside its inner edge:
# (0.29 - 0.17) / 2 um.
GAP = tech.um(0.06)


def test_licon_gap_by_hand():
    assert gr.licon_gap(gr.RING_W, 1) == GAP
    # two rows: 0.65 um wide, licons 0.17 + 0.17 + 0.17 centred, 0.07 um to spare a side
    assert gr.licon_gap(gr.least_width(2), 2) == tech.um(0.07)


def test_reach_at_the_limit_passes_and_one_step_past_fails():
    limit = tech.TAP_REACH - GAP
    inner = Box(0, 0, tech.um(100.0), 2 * limit)
    gr.check_reach(diffusions((tech.um(40.0), limit - 10, tech.um(60.0), limit + 10)), inner, gr.RING_W, 1)
    inner = Box(0, 0, tech.um(100.0), 2 * limit + 2)
    with pytest.raises(ValueError) as e:
        gr.check_reach(diffusions((tech.um(40.0), limit - 10, tech.um(60.0), limit + 10)), inner,
                       gr.RING_W, 1)
    assert "14.92 um from the ring's licons" in str(e.value) and "LU.2" in str(e.value)


@pytest.mark.parametrize("order", [1, -1], ids=["deep_last", "deep_first"])
def test_reach_takes_the_deepest_diffusion(order):
    inner = Box(0, 0, tech.um(100.0), tech.um(40.0))
    shallow = (tech.um(1.0), tech.um(1.0), tech.um(2.0), tech.um(2.0))
    deep = (tech.um(40.0), tech.um(19.0), tech.um(60.0), tech.um(21.0))
    with pytest.raises(ValueError) as e:
        gr.check_reach(diffusions(*[shallow, deep][::order]), inner, gr.RING_W, 1)
    assert f"{20.0 + tech.to_um(GAP):g} um" in str(e.value)


def test_reach_with_more_contact_rows_is_measured_from_the_inner_row():
    width = gr.least_width(2)
    limit = tech.TAP_REACH - tech.um(0.07)
    body = (tech.um(40.0), limit - 10, tech.um(60.0), limit + 10)
    gr.check_reach(diffusions(body), Box(0, 0, tech.um(100.0), 2 * limit), width, 2)
    with pytest.raises(ValueError):
        gr.check_reach(diffusions(body), Box(0, 0, tech.um(100.0), 2 * limit + 2), width, 2)
