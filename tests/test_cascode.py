# ==============================================================================
# test_cascode.py
# The cascoded mirror's rows, read-back and parameter limits
# ==============================================================================
import pytest

from brequa import spice, tech
from brequa.primitives import cascode as cs
from brequa.primitives import mirror as mr
from brequa.verify import centroid
from readback import lef_read, nm, pins_off_metal, region, ring_follows_device, written

# device, w_um, l_um, ratios, fingers, dummies, rows, cascode w and l, bias, bias w, l, fingers
SIZES = [
    ("nfet_01v8_lvt", 2.0, 1.0, [1, 1], 2, 1, 1, 2.0, 0.5, "device", 1.0, 4.0, 2),
    ("nfet_01v8_lvt", 1.0, 1.0, [1, 2, 4], 2, 1, 1, 1.5, 0.5, "port", None, None, None),
    ("nfet_01v8_lvt", 1.0, 1.0, [1, 2], 2, 1, 2, 1.0, 0.5, "device", 1.0, 2.0, 2),
    ("pfet_01v8_lvt", 2.0, 2.0, [1, 2, 2], 2, 1, 1, 2.0, 0.5, "device", 0.5, 4.0, 4),
    ("pfet_01v8_lvt", 1.0, 0.5, [2, 1], 2, 2, 2, 1.0, 0.35, "port", None, None, None),
]


def size_id(p):
    return "{}_k{}_r{}_{}".format(tech.DEVICES[p[0]]["tag"], "x".join(map(str, p[3])), p[6], p[9])


@pytest.fixture(scope="module", params=SIZES, ids=size_id)
def built(request, tmp_path_factory):
    p = request.param
    cell = cs.mirror_cascoded(*p[:7], cascode_w_um=p[7], cascode_l_um=p[8], bias=p[9],
                              bias_w_um=p[10], bias_l_um=p[11], bias_fingers=p[12])
    paths, layout = written(cell, tmp_path_factory.mktemp("cascode"))
    return dict(cell=cell, paths=paths, layout=layout, device=p[0], w=p[1], l=p[2], ratios=p[3],
                nf=p[4], d=p[5], rows=p[6], wc=p[7], lc=p[8], bias=p[9], wb=p[10], lb=p[11],
                nb=p[12])


def layer(built, name):
    return region(built["layout"], *tech.LAYERS[name])


def outputs(ratios):
    return [f"o{k}" for k in range(1, len(ratios))]


def mids(ratios):
    return [f"m{k}" for k in range(1, len(ratios))]


# ------------------------------------------------------------------------------
# Cascode rows and name
# ------------------------------------------------------------------------------

def test_cascode_labels():
    assert cs.cascode_labels(list("dRAARd")) == ["d", "CR", "t", "CA", "CA", "t", "CR", "d"]
    assert cs.cascode_labels(list("dAAAARRAAAAd")) == \
        ["d", "CA", "CA", "CA", "CA", "t", "CR", "CR", "t", "CA", "CA", "CA", "CA", "d"]
    assert cs.cascode_labels(list("ddRRdd")) == ["d", "d", "CR", "CR", "d", "d"]


def test_cascode_nets():
    labels = cs.cascode_labels(list("dRAARd"))
    nets = cs.cascode_nets(labels, {"R": "mref", "A": "m1"}, {"R": "ref", "A": "o1"})
    assert nets == ["ref", "ref", "mref", "m1", "o1", "m1", "mref", "ref", "ref"]
    labels = cs.cascode_labels(list("dAARd"))
    nets = cs.cascode_nets(labels, {"R": "mref", "A": "m1"}, {"R": "ref", "A": "o1"})
    assert nets == ["m1", "m1", "o1", "m1", "mref", "ref", "ref"]
    labels = cs.cascode_labels(list("dRRRAAAARRRd"))
    nets = cs.cascode_nets(labels, {"R": "mref", "A": "m1"}, {"R": "ref", "A": "o1"})
    assert nets == ["ref", "ref", "mref", "ref", "mref", "m1", "o1", "m1", "o1", "m1",
                    "mref", "ref", "mref", "ref", "ref"]


def test_tie_offs_sit_between_intermediate_nodes():
    """Every tie-off finger of every arrangement has an intermediate node on both sides."""
    for ratios in ([1, 1], [1, 2], [1, 2, 4], [2, 3], [1, 1, 1], [3, 1, 2]):
        for nf, rows in ((2, 1), (4, 1), (2, 2), (3, 2)):
            arranged = mr.arrange(ratios, nf, rows)
            if arranged is None:
                continue
            plan = cs.Plan("nfet_01v8_lvt", ratios, nf, 1, rows, "port", None, (1,) * 6)
            for labels in plan.cascode_rows:
                nets = cs.cascode_nets(labels, plan.mids, plan.drains)
                for i, lab in enumerate(labels):
                    if lab == "t":
                        assert nets[i] in plan.mids.values() and nets[i + 1] in plan.mids.values()


def test_odd_run_inside_a_row_is_refused():
    with pytest.raises(ValueError) as e:
        cs.cascode_nets(["d", "CR", "CR", "t", "CA", "t", "CR", "CR", "d"],
                        {"R": "mref", "A": "m1"}, {"R": "ref", "A": "o1"})
    assert "odd run" in str(e.value)


def test_name_encodes_parameters():
    assert cs.cell_name("nfet_01v8_lvt", 2.0, 1.0, [1, 1], 2, 1, 1, 2.0, 0.5, "device", 1.0, 4.0, 2) \
        == "mirror_nlvt_w2p0_l1p0_k1x1_nf2_d1_c2p0x0p5_b1p0x4p0x2"
    assert cs.cell_name("pfet_01v8_lvt", 1.0, 0.5, [2, 1], 2, 2, 2, 1.0, 0.35, "port", None, None,
                        None) == "mirror_plvt_w1p0_l0p5_k2x1_nf2_d2_r2_c1p0x0p35_bp"
    names = {cs.cell_name(*p) for p in SIZES}
    assert len(names) == len(SIZES)


# ------------------------------------------------------------------------------
# Read-back
# ------------------------------------------------------------------------------

def test_gates_drawn_equal_devices_listed(built):
    """Every gate is one device in the netlist: each unit's mirror fingers between its
    intermediate node and s, its cascode fingers between that node and its drain, the bias
    fingers a diode on cb, and every dummy and tie-off off."""
    gates = layer(built, "poly") & layer(built, "diff")
    name, ports, devices = spice.read(open(built["paths"]["spice"]).read())
    ratios, nf = built["ratios"], built["nf"]
    assert gates.count() == len(devices)

    drains = ["ref", *outputs(ratios)]
    inner = ["mref", *mids(ratios)]
    for drain, mid, r in zip(drains, inner, ratios):
        mine = [x for x in devices if x["g"] == "ref" and mid in (x["d"], x["s"])]
        assert len(mine) == r * nf and all({x["d"], x["s"]} == {mid, "s"} for x in mine)
        cas = [x for x in devices if x["g"] == "cb" and drain in (x["d"], x["s"])]
        assert len(cas) == r * nf and all({x["d"], x["s"]} == {mid, drain} for x in cas)
    bias = [x for x in devices if x["g"] == "cb" and {x["d"], x["s"]} == {"cb", "s"}]
    assert len(bias) == (built["nb"] or 0)
    off = [x for x in devices if x["g"] == "b"]
    assert len(off) == len(devices) - 2 * sum(ratios) * nf - len(bias)
    assert all(x["b"] == "b" for x in devices)
    assert {x["model"] for x in devices} == {tech.DEVICES[built["device"]]["model"]}

    sizes = {(poly.bbox().width(), poly.bbox().height()) for poly in gates.each()}
    lay = built["layout"]
    want = {(nm(lay, built["l"]), nm(lay, built["w"])), (nm(lay, built["lc"]), nm(lay, built["wc"]))}
    if built["bias"] == "device":
        want.add((nm(lay, built["lb"]), nm(lay, built["wb"])))
    assert sizes == want
    assert name == built["cell"].name
    assert ports == ["ref", *outputs(ratios), *mids(ratios), "cb", "s", "b"]


def test_ring_kind_follows_device(built):
    assert ring_follows_device(built["layout"], tech.DEVICES[built["device"]]["type"])


def test_lef_pins_match_layout(built):
    lay = built["layout"]
    pins = lef_read(built["paths"]["lef"], lay)
    ratios = built["ratios"]
    assert set(pins) == {"ref", *outputs(ratios), *mids(ratios), "cb", "s", "b"}
    assert len(pins["ref"]["met1"]) == len(pins["cb"]["met1"]) == len(pins["s"]["met3"]) == built["rows"]
    assert pins_off_metal(lay, pins) == []


def test_rows_share_centre(built):
    """The centroid check finds two groups, the mirror devices on ref and the cascodes with
    the bias device on cb; each cascode row is centred over its mirror row, so the groups'
    centroids agree in x to half a grid step, and in y too when there are two rows."""
    cell = centroid.read_cell(built["paths"]["gds"])
    assert [group.name for group in cell.groups] == ["{cb}", "{ref}"]
    cascodes, mirrors = cell.groups
    ratios = built["ratios"]
    assert len(mirrors.devices) == len(ratios)
    assert len(cascodes.devices) == len(ratios) + (built["bias"] == "device")
    assert cascodes.spread == mirrors.spread == (0, 0)
    dx, dy = (abs(a - b) * cell.nm_per_dbu for a, b in zip(cascodes.centroid, mirrors.centroid))
    assert dx <= tech.GRID_NM / 2
    assert (dy == 0) == (built["rows"] == 2)


# ------------------------------------------------------------------------------
# Parameter limits
# ------------------------------------------------------------------------------

BASE = dict(device="nfet_01v8_lvt", w_um=1.0, l_um=1.0, ratios=[1, 2], fingers=2, dummies=1, rows=1,
            cascode_w_um=1.0, cascode_l_um=0.5, bias="device", bias_w_um=0.5, bias_l_um=4.0,
            bias_fingers=2)
PORT = dict(BASE, bias="port", bias_w_um=None, bias_l_um=None, bias_fingers=None)


@pytest.mark.parametrize("kw, words", [
    (dict(cascode_l_um=0.145), ["cascode_l_um", "0.145", "0.15"]),
    (dict(cascode_l_um=20.005), ["cascode_l_um", "20.005"]),
    (dict(device="pfet_01v8_lvt", cascode_l_um=0.345), ["cascode_l_um", "0.345", "L >= 0.35 um"]),
    (dict(cascode_w_um=0.415), ["cascode_w_um", "0.415", "0.42"]),
    (dict(cascode_w_um=None), ["cascode_w_um", "None", "number"]),
    (dict(cascode_l_um=0.1234), ["0.1234", "grid"]),
    (dict(device="nokit_nfet"), ["device", "nokit_nfet"]),
    (dict(device="nfet_03v3_nvt", w_um=0.42, l_um=0.5), ["nfet_03v3_nvt", "native"]),
    (dict(bias="nokit"), ["bias", "'nokit'", "device", "port"]),
    (dict(bias=None, cascode_w_um=1.0), ["bias", "None"]),
    (dict(bias_w_um=1.5), ["bias_w_um = 1.5", "no wider than the cascode", "cascode_w_um = 1.0"]),
    (dict(bias_l_um=0.145), ["bias_l_um", "0.145"]),
    (dict(bias_w_um=0.415), ["bias_w_um", "0.415"]),
    (dict(bias_fingers=3), ["bias_fingers = 3", "even"]),
    (dict(bias_fingers=0), ["bias_fingers = 0"]),
    (dict(bias_fingers=18), ["bias_fingers = 18"]),
    (dict(bias_fingers=2.0), ["bias_fingers", "integer"]),
    (dict(bias_fingers=None), ["bias = 'device' needs bias_fingers"]),
    (dict(bias_w_um=None, bias_l_um=None), ["needs bias_w_um, bias_l_um"]),
    (dict(PORT, bias_fingers=2), ["bias = 'port'", "bias_fingers"]),
    (dict(ratios=[1, 0]), ["ratios", "[1, 0]"]),
    (dict(ratios=[2, 3], fingers=1), ["2:3", "holds it"]),
])
def test_bad_parameters_refused(kw, words):
    with pytest.raises(ValueError) as e:
        cs.validate(**dict(BASE, **kw))
    for word in words:
        assert word in str(e.value), str(e.value)


@pytest.mark.parametrize("kw", [
    dict(), PORT, dict(cascode_l_um=0.15), dict(cascode_l_um=20.0), dict(cascode_w_um=0.42, bias_w_um=0.42),
    dict(bias_w_um=1.0), dict(bias_fingers=16), dict(device="pfet_01v8_lvt", cascode_l_um=0.35),
    dict(rows=2),
])
def test_limits_accepted(kw):
    cs.validate(**dict(BASE, **kw))


def test_stack_beyond_tap_reach_is_refused():
    """Two rows of 24 fingers: at 4.5 um the inner cascode rows lie 15.74 um from the ring's
    licons in y and further in x, and are refused; at 4 um they fit."""
    kw = dict(BASE, fingers=8, rows=2, cascode_l_um=1.0)
    with pytest.raises(ValueError) as e:
        cs.mirror_cascoded(**dict(kw, w_um=4.5, cascode_w_um=4.5))
    assert "15.74 um from the ring's licons" in str(e.value)
    cs.mirror_cascoded(**dict(kw, w_um=4.0, cascode_w_um=4.0))
