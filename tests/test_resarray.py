# ==============================================================================
# test_resarray.py
# The resistor array's patterns, chains, read-back and limits
# ==============================================================================
import os
from fractions import Fraction

import pytest

from brequa import spice, tech
from brequa.primitives import resarray as ra
from readback import lef_read, pins_off_metal, region, ring_follows_device, written

# w_um, l_um, units, rows, dummies, dummy_net
SIZES = [
    (1.41, 42.4, [8, 8], 1, 1, "b"),
    (2.85, 10.0, [1, 2], 1, 1, "b"),
    (0.69, 8.0, [2, 2, 4, 8], 1, 1, "b"),
    (5.73, 5.0, [4, 4], 2, 1, "b"),
    (0.35, 20.0, ["1/2", 2], 1, 2, "b"),
    (1.41, 5.0, [2, 2], 2, 1, "dum"),
    (0.35, 0.51, [3, 2, 2], 1, 3, "b"),
    (2.85, 1.0, [2, 6, 4], 2, 4, "sub_dummy"),
]


def size_id(p):
    units = "x".join(str(u).replace("1/", "p") for u in p[2])
    return f"w{p[0]}_l{p[1]}_u{units}_r{p[3]}_d{p[4]}_{p[5]}"


@pytest.fixture(scope="module", params=SIZES, ids=size_id)
def built(request, tmp_path_factory):
    w, l, units, rows, dummies, dummy_net = request.param
    cell = ra.resarray(ra.DEVICE, w, l, units, rows, dummies, dummy_net)
    paths, layout = written(cell, tmp_path_factory.mktemp("resarray"))
    outs = ra.outputs(units)
    return dict(cell=cell, paths=paths, layout=layout, w=w, l=l, units=units, rows=rows,
                dummies=dummies, dummy_net=dummy_net, outs=outs)


def layer(built, name):
    return region(built["layout"], *tech.LAYERS[name])


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def rows_text(units, rows=1):
    outs = ra.outputs(units)
    return ["".join(ra.LETTERS[k] for k in row) for row in ra.pattern(outs, rows)]


def test_pattern():
    assert rows_text([8, 8]) == ["abababab" + "babababa"]
    assert rows_text([1, 2]) == ["bab"]
    assert rows_text([2, 1]) == ["aba"]
    assert rows_text([2, 2, 4, 8]) == ["dcdabdcd" + "dcdbadcd"]
    assert rows_text([4, 4], 2) == ["abab", "baba"]
    assert rows_text(["1/2", 2]) == ["abba"]


def centroid(row_list, k):
    """Mean column and row of output k's units."""
    places = [(c, r) for r, row in enumerate(row_list) for c, out in enumerate(row) if out == k]
    return (Fraction(sum(c for c, _ in places), len(places)),
            Fraction(sum(r for _, r in places), len(places)))


@pytest.mark.parametrize("units,rows", [
    ([1, 2], 1), ([3, 4], 1), ([5, 2, 2], 1), ([2, 2, 4, 8], 1), ([1, 6, 2, 2, 4], 1),
    ([2, 2], 2), ([2, 6], 2), ([6, 2], 2), ([4, 2, 2, 8], 2), (["1/3", 2], 1),
])
def test_every_output_shares_the_centre(units, rows):
    outs = ra.outputs(units)
    row_list = ra.pattern(outs, rows)
    centre = (Fraction(len(row_list[0]) - 1, 2), Fraction(rows - 1, 2))
    for k, (_, _, count) in enumerate(outs):
        assert sum(row.count(k) for row in row_list) == count
        assert centroid(row_list, k) == centre


@pytest.mark.parametrize("units,rows,would", [
    ([1, 1], 1, "[2, 2]"), ([3, 1, 2], 1, "[6, 2, 4]"), ([1, 2], 2, "[2, 4]"), ([3, 3], 2, "[6, 6]"),
])
def test_no_shared_centroid_is_refused_naming_what_would(units, rows, would):
    with pytest.raises(ValueError, match=r"cannot share a centroid|odd unit count") as e:
        ra.pattern(ra.outputs(units), rows)
    assert would in str(e.value)


# ------------------------------------------------------------------------------
# Netlist: chains from X1 to X2
# ------------------------------------------------------------------------------

def chains(devices):
    """Each output's units walked from X1 to X2 through the unlabelled joints."""
    ends = {}
    for d in devices:
        for net in (d["r0"], d["r1"]):
            ends.setdefault(net, []).append(d)
    return ends


def test_netlist_chains(built):
    name, ports, devices = spice.read(open(built["paths"]["spice"]).read())
    assert name == built["cell"].name
    expected_ports = ra.ports(built["outs"]) + ["b"]
    if built["dummy_net"] != "b":
        expected_ports.append(built["dummy_net"])
    assert ports == expected_ports
    assert {d["model"] for d in devices} == {ra.model(tech.to_grid(built["w"]))}
    assert {d["l"] for d in devices} == {built["l"]}
    assert all(d["b"] == "b" for d in devices)

    dummies = [d for d in devices if d["r0"] == d["r1"]]
    assert len(dummies) == 2 * built["dummies"] * built["rows"]
    assert {d["r0"] for d in dummies} == {built["dummy_net"]}

    ends = chains([d for d in devices if d["r0"] != d["r1"]])
    for letter, kind, count in built["outs"]:
        first, last = f"{letter}1", f"{letter}2"
        if kind == "parallel":
            units = [d for d in devices if {d["r0"], d["r1"]} == {first, last}]
            assert len(units) == count and len(ends[first]) == len(ends[last]) == count
            continue
        seen, net = [], first
        while net != last:
            step = [d for d in ends[net] if d["name"] not in seen]
            assert len(step) == 1, f"{net}: {len(step)} ways on"
            seen.append(step[0]["name"])
            net = step[0]["r1"] if step[0]["r0"] == net else step[0]["r0"]
            if net != last:
                assert net.startswith(f"{letter}_j") and len(ends[net]) == 2
        assert len(seen) == count


# ------------------------------------------------------------------------------
# Contacts and metal per unit
# ------------------------------------------------------------------------------

def per_output(cell, outs, layer_name):
    """Count and area of a layer's shapes on each output's nets."""
    out = {}
    for letter, _, _ in outs:
        boxes = [b for (ly, b, net) in cell.shapes if ly == layer_name and net is not None
                 and (net in (f"{letter}1", f"{letter}2") or net.startswith(f"{letter}_j"))]
        out[letter] = (len(boxes), sum(b.w * b.h for b in boxes))
    return out


def test_contacts_per_unit_are_alike(built):
    cell, outs = built["cell"], built["outs"]
    for layer_name in ("licon", "mcon"):
        counts = per_output(cell, outs, layer_name)
        per_unit = {Fraction(counts[letter][0], count) for letter, _, count in outs}
        assert len(per_unit) == 1, (layer_name, counts)


def test_equal_outputs_carry_equal_metal(built):
    """Outputs of one count and kind have the same vias and the same metal area."""
    cell, outs = built["cell"], built["outs"]
    for layer_name in ("via1", "met1", "met2"):
        figures = per_output(cell, outs, layer_name)
        for (la, ka, ca), (lb, kb, cb) in zip(outs, outs[1:]):
            if (ka, ca) == (kb, cb):
                assert figures[la] == figures[lb], (layer_name, la, lb)


def test_tracks_span_one_width(built):
    spans = {(b.x0, b.x1) for (ly, b, _) in built["cell"].shapes if ly == "met2"}
    assert len(spans) == 1


# ------------------------------------------------------------------------------
# Read-back
# ------------------------------------------------------------------------------

def test_units_read_back(built):
    bodies = layer(built, "poly") & layer(built, "polyres")
    counts = sum(c for _, _, c in built["outs"])
    units = counts + 2 * built["dummies"] * built["rows"]
    pieces = list(bodies.each())
    assert len(pieces) == units
    dbu = built["layout"].dbu
    for p in pieces:
        box = p.bbox()
        assert (round(box.width() * dbu, 3), round(box.height() * dbu, 3)) == (built["w"], built["l"])
        assert p.is_box()


def test_implants_cover_the_units(built):
    poly = layer(built, "poly")
    for name, enc in (("urpm", tech.URPM_RES_ENC), ("psdm", tech.PSDM_RES_ENC),
                      ("npc", tech.NPC_RES_ENC)):
        grown = poly.sized(round(tech.to_um(enc) / built["layout"].dbu))
        assert (grown - layer(built, name)).is_empty(), name
    assert layer(built, "nsdm").is_empty() and layer(built, "diff").is_empty()


def test_rule_clearances(built):
    """Units apart by poly.2, poly off the tap by poly.9, urpm at least urpm.1a wide."""
    dbu = built["layout"].dbu

    def nm(n):
        return round(tech.to_um(n) / dbu)

    poly, tap = layer(built, "poly"), layer(built, "tap")
    assert poly.space_check(nm(tech.RES_SPACE)).is_empty()
    assert poly.separation_check(tap, nm(tech.RES_TAP_SPACE)).is_empty()
    assert layer(built, "urpm").width_check(nm(tech.URPM_W_MIN)).is_empty()


def test_ring_and_pins(built):
    assert ring_follows_device(built["layout"], "n")
    pins = lef_read(built["paths"]["lef"], built["layout"])
    assert set(pins) == set(built["cell"].ports)
    assert not pins_off_metal(built["layout"], pins)



# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

GOOD = dict(device=ra.DEVICE, w_um=1.41, l_um=5.0, units=[2, 2], rows=1, dummies=1, dummy_net="b")


@pytest.mark.parametrize("change,message", [
    ({"device": "nokit_res"}, "drawn in res_xhigh_po"),
    ({"device": "nfet_01v8_lvt"}, "drawn in res_xhigh_po"),
    ({"w_um": 1.0}, "only at the widths"),
    ({"w_um": 1.405}, "only at the widths"),
    ({"w_um": 1.4101}, "off the 5 nm grid"),
    ({"w_um": "1.41"}, "number of microns"),
    ({"l_um": 0.505}, "0.51 to 200.0"),
    ({"l_um": 200.005}, "0.51 to 200.0"),
    ({"l_um": 0.0}, "0.51 to 200.0"),
    ({"l_um": -5.0}, "0.51 to 200.0"),
    ({"units": [4]}, "two or more outputs"),
    ({"units": []}, "two or more outputs"),
    ({"units": 4}, "two or more outputs"),
    ({"units": [2, 0]}, "1 or more"),
    ({"units": [-2, 2]}, "1 or more"),
    ({"units": [2, 1.5]}, "must be an integer"),
    ({"units": [2.0, 2]}, "must be an integer"),
    ({"units": [True, 2]}, "must be an integer"),
    ({"units": ["1/1", 2]}, "'1/P'"),
    ({"units": ["1/9", 2]}, "'1/P'"),
    ({"units": ["2", 2]}, "'1/P'"),
    ({"units": ["1/2.5", 2]}, "'1/P'"),
    ({"units": [2] * 9}, "at most 8"),
    ({"units": [32, 34]}, "at most 64"),
    ({"units": [1, 1]}, "cannot share a centroid"),
    ({"units": [1, 2], "rows": 2}, "odd unit count"),
    ({"units": ["1/2", 2], "rows": 2}, "parallel output is drawn in one row"),
    ({"rows": 3}, "1 or 2"),
    ({"rows": 0}, "1 or 2"),
    ({"dummies": 0}, "1 to 4"),
    ({"dummies": 5}, "1 to 4"),
    ({"dummies": 1.0}, "must be an integer"),
    ({"dummy_net": "a1"}, "output's port"),
    ({"dummy_net": "Dum"}, "lower-case"),
    ({"dummy_net": ""}, "lower-case"),
])
def test_limits(change, message, tmp_path):
    with pytest.raises(ValueError, match=message):
        ra.resarray(**{**GOOD, **change}).write(str(tmp_path))
    assert not any(files for _, _, files in os.walk(tmp_path))


@pytest.mark.parametrize("change", [
    {"l_um": 0.51}, {"l_um": 200.0}, {"units": [32, 32]}, {"units": [2] * 8},
    {"units": ["1/8", 2]}, {"dummies": 4}, {"rows": 2},
])
def test_just_inside_the_limits(change):
    ra.resarray(**{**GOOD, **change})


def test_every_kit_width_builds():
    for w_um in ra.WIDTHS_UM:
        cell = ra.resarray(**{**GOOD, "w_um": w_um})
        assert {d.model for d in cell.devices} == {f"sky130_fd_pr__res_xhigh_po_{w_um:.2f}".replace(".", "p")}
