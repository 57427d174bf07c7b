# ==============================================================================
# test_tgate.py
# The transmission gate's devices, dummies, wiring and limits
# ==============================================================================
import pytest

from brequa import spice, tech
from brequa.draw import Box
from brequa.primitives import tgate as tg
from brequa.verify import ring
from readback import lef_read, pins_off_metal, written

T = tech

# n_w_um, n_l_um, n_fingers, p_w_um, p_l_um, p_fingers, dummy
SIZES = [
    (5.0, 0.15, 4, 2.0, 0.35, 16, "count"),
    (0.42, 0.15, 2, 0.42, 0.35, 2, "count"),
    (2.0, 0.15, 8, 3.0, 0.5, 12, "count"),
    (1.0, 0.15, 1, 1.0, 0.35, 3, "width"),
    (0.84, 0.2, 3, 2.0, 0.35, 5, "width"),
]

MODELS = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}
GATES  = {"n": ("clk", "clkb"), "p": ("clkb", "clk")}
BODIES = {"n": "vss", "p": "vdd"}


def size_id(p):
    return f"n{p[0]}x{p[2]}_p{p[3]}x{p[5]}_{p[6]}"


@pytest.fixture(scope="module", params=SIZES, ids=size_id)
def built(request, tmp_path_factory):
    n_w, n_l, n_nf, p_w, p_l, p_nf, dummy = request.param
    cell = tg.tgate(n_w, n_l, n_nf, p_w, p_l, p_nf, dummy)
    paths, layout = written(cell, tmp_path_factory.mktemp("tgate"))
    sizes = {"n": (n_w, n_l, n_nf), "p": (p_w, p_l, p_nf)}
    return dict(cell=cell, paths=paths, layout=layout, sizes=sizes, dummy=dummy)


def devices(built):
    _, ports, found = spice.read(open(built["paths"]["spice"]).read())
    assert ports == list(tg.PORTS)
    return found


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def test_name():
    assert tg.cell_name(tg.NFET, 5.0, 0.15, 4, tg.PFET, 2.0, 0.35, 16) == \
        "tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16"
    assert tg.cell_name(tg.NFET, 1.0, 0.15, 1, tg.PFET, 1.0, 0.35, 3, "width") == \
        "tgate_nlvt_w1p0_l0p15_nf1_plvt_w1p0_l0p35_nf3_dw"


@pytest.mark.parametrize("kind", ["n", "p"])
def test_switch_fingers(built, kind):
    w, l, nf = built["sizes"][kind]
    gate, _ = GATES[kind]
    switch = [d for d in devices(built) if d["model"] == MODELS[kind] and d["g"] == gate]
    assert len(switch) == nf
    for d in switch:
        assert {d["d"], d["s"]} == {"a", "b"}
        assert (d["w"], d["l"], d["b"]) == (w, l, BODIES[kind])


def gate_area(found):
    return sum(T.to_grid(d["w"]) * T.to_grid(d["l"]) for d in found)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_dummy_is_half_the_switch(built, kind):
    """Each dummy finger has drain and source on b and its gate on the opposite clock, and its
    gate area, so its channel charge, is exactly half the switch's."""
    w, l, nf = built["sizes"][kind]
    _, dummy_gate = GATES[kind]
    found = [d for d in devices(built) if d["model"] == MODELS[kind]]
    dummies = [d for d in found if d["g"] == dummy_gate]
    for d in dummies:
        assert (d["d"], d["s"], d["b"], d["l"]) == ("b", "b", BODIES[kind], l)
    if built["dummy"] == "count":
        assert len(dummies) * 2 == nf
        assert {d["w"] for d in dummies} == {w}
    else:
        assert len(dummies) == nf
        assert {d["w"] for d in dummies} == {w / 2}
    assert 2 * gate_area(dummies) == gate_area([d for d in found if d not in dummies])
    assert len(found) == nf + len(dummies)


# ------------------------------------------------------------------------------
# Rings, pins and wiring
# ------------------------------------------------------------------------------

def test_one_ring_a_half(built):
    """The nfets sit in a p-tap ring and the pfets in an n-well ring, side by side."""
    found = ring.read_cell(built["paths"]["gds"])
    assert sorted(r.kind for r in found.rings) == ["n-well", "p-tap"]
    assert not found.problems and not found.taps
    assert all(not r.problems for r in found.rings)
    boxes = [r.outer for r in found.rings]
    assert not boxes[0].overlaps(boxes[1])


def test_pins_and_lef(built):
    pins = lef_read(built["paths"]["lef"], built["layout"])
    assert sorted(pins) == sorted(tg.PORTS)
    assert pins_off_metal(built["layout"], pins) == []
    for port in ("a", "b", "clk", "clkb"):
        assert list(pins[port]) == ["met3"]
    for port in ("vdd", "vss"):
        assert list(pins[port]) == ["met1"]
    lef = open(built["paths"]["lef"]).read()
    for port, use in (("vss", "GROUND"), ("vdd", "POWER"), ("b", "SIGNAL"), ("clk", "SIGNAL")):
        assert f"PIN {port}\n    DIRECTION INOUT ;\n    USE {use} ;" in lef


ADJACENT = {"li1": ("li1", "met1"), "met1": ("li1", "met1", "met2"),
            "met2": ("met1", "met2", "met3"), "met3": ("met2", "met3")}


def crossings(cell):
    """Pairs of b metal and clock metal that overlap on one layer or on neighbouring ones."""
    b_metal = [(ly, box) for ly, box, net in cell.shapes if net == "b" and ly in ADJACENT]
    clocks = [(ly, box) for ly, box, net in cell.shapes
              if net in ("clk", "clkb") and ly in ADJACENT]
    assert b_metal and clocks
    return [(ly, box, cly, cbox) for ly, box in b_metal for cly, cbox in clocks
            if cly in ADJACENT[ly] and box.x0 < cbox.x1 and cbox.x0 < box.x1
            and box.y0 < cbox.y1 and cbox.y0 < box.y1]


def test_sampled_side_crosses_no_clock_wiring(built):
    """The only clock coupling into b is then the devices' own, which the dummies cancel."""
    assert crossings(built["cell"]) == []


def test_planted_crossing_is_seen():
    cell = tg.tgate()
    b_track = next(box for ly, box, net in cell.shapes if ly == "met3" and net == "b")
    strap = Box(b_track.x0, b_track.y0 - 100, b_track.x0 + 60, b_track.y1 + 100)
    cell.shapes.append(("met2", strap, "clk"))
    assert crossings(cell) == [("met3", b_track, "met2", strap)]


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, words", [
    (dict(p_l_um=0.3), ["p_l_um = 0.3", "L >= 0.35"]),
    (dict(p_l_um=0.345), ["p_l_um = 0.345", "L >= 0.35"]),
    (dict(nfet="nfet_03v3_nvt"), ["nfet_03v3_nvt", "native"]),
    (dict(nfet="nokit_nfet"), ["nokit_nfet", "unknown"]),
    (dict(pfet="nfet_01v8_lvt"), ["pfet", "not an p-channel"]),
    (dict(nfet="pfet_01v8_lvt"), ["nfet", "not an n-channel"]),
    (dict(n_w_um=5.002), ["n_w_um = 5.002", "5 nm grid"]),
    (dict(p_l_um=0.352), ["p_l_um = 0.352", "5 nm grid"]),
    (dict(n_fingers=3), ["n_fingers = 3", "even"]),
    (dict(p_fingers=15), ["p_fingers = 15", "even"]),
    (dict(n_fingers=0), ["n_fingers = 0"]),
    (dict(p_fingers=66), ["p_fingers = 66", "64"]),
    (dict(n_fingers=2.0), ["n_fingers", "integer"]),
    (dict(dummy="width", p_w_um=2.005), ["p_w_um = 2.005", "cannot be exactly half"]),
    (dict(dummy="width", n_w_um=0.83), ["n_w_um = 0.83", "least W"]),
    (dict(dummy="third"), ["dummy = 'third'", "count", "width"]),
    (dict(n_w_um=0.415), ["n_w_um = 0.415", "0.42"]),
])
def test_bad_parameters(change, words):
    kw = dict(n_w_um=5.0, n_l_um=0.15, n_fingers=4, p_w_um=2.0, p_l_um=0.35, p_fingers=16)
    kw.update(change)
    with pytest.raises(ValueError) as e:
        tg.tgate(**kw)
    for w in words:
        assert w in str(e.value), str(e.value)


def test_width_dummy_just_inside_the_least_w():
    cell = tg.tgate(n_w_um=0.84, n_fingers=1, p_w_um=0.84, p_fingers=1, dummy="width")
    assert {d.w for d in cell.devices if d.d == d.s == "b"} == {T.to_grid(0.42)}
