# ==============================================================================
# test_mimarray.py
# The capacitor array's patterns, wiring, read-back and limits
# ==============================================================================
import os
from fractions import Fraction

import klayout.db as kdb
import pytest

from brequa import spice, tech
from brequa.primitives import mimarray as ma
from readback import lef_read, pins_off_metal, region, ring_follows_device, written

# unit_um, units, columns, shared_top, dummy_net
SIZES = [
    (7.755, [4, 4], 4, True, "b"),
    (5.0, [1, 2], 3, False, "b"),
    (3.0, [2, 2, 4, 8], 4, True, "dum"),
    (4.6, [4, 4], 4, False, "b"),
    (2.0, [1, 4, 4], 3, True, "b"),
    (12.0, [2, 2], 2, False, "sub_dummy"),
]


def size_id(p):
    return f"w{p[0]}_u{'x'.join(str(u) for u in p[1])}_c{p[2]}_{'top' if p[3] else 'tops'}_{p[4]}"


@pytest.fixture(scope="module", params=SIZES, ids=size_id)
def built(request, tmp_path_factory):
    unit_um, units, columns, shared_top, dummy_net = request.param
    cell = ma.mimarray(ma.DEVICE, unit_um, units, columns, shared_top, dummy_net)
    paths, layout = written(cell, tmp_path_factory.mktemp("mimarray"))
    return dict(cell=cell, paths=paths, layout=layout, unit_um=unit_um, units=units,
                columns=columns, rows=sum(units) // columns, shared_top=shared_top,
                dummy_net=dummy_net)


def layer(built, name):
    return region(built["layout"], *tech.LAYERS[name])


def nm(built, value_grid):
    return round(tech.to_um(value_grid) / built["layout"].dbu)


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def rows_text(units, columns):
    rows = sum(units) // columns
    return ["".join(ma.LETTERS[k] for k in row) for row in ma.pattern(units, rows, columns)]


def test_pattern():
    assert rows_text([4, 4], 4) == ["abab", "baba"]
    assert rows_text([1, 2], 3) == ["bab"]
    assert rows_text([2, 1], 3) == ["aba"]
    assert rows_text([2, 2, 4, 8], 4) == ["dcda", "bdcd", "dcdb", "adcd"]
    assert rows_text([1, 4, 4], 3) == ["bcb", "cac", "bcb"]
    assert rows_text([2, 2], 2) == ["ab", "ba"]


def centroid(row_list, k):
    """Mean column and row of capacitor k's units."""
    places = [(c, r) for r, row in enumerate(row_list) for c, cap in enumerate(row) if cap == k]
    return (Fraction(sum(c for c, _ in places), len(places)),
            Fraction(sum(r for _, r in places), len(places)))


@pytest.mark.parametrize("units,columns", [
    ([1, 2], 3), ([4, 4], 4), ([4, 4], 2), ([4, 4], 8), ([2, 2, 4, 8], 4), ([1, 4, 4], 3),
    ([6, 2], 4), ([3, 2, 4], 3), ([2, 6, 4, 2], 2), ([32, 32], 8), ([5, 2, 2], 9),
])
def test_every_capacitor_shares_the_centre(units, columns):
    rows = sum(units) // columns
    row_list = ma.pattern(units, rows, columns)
    centre = (Fraction(columns - 1, 2), Fraction(rows - 1, 2))
    assert all(len(row) == columns for row in row_list) and len(row_list) == rows
    for k, count in enumerate(units):
        assert sum(row.count(k) for row in row_list) == count
        assert centroid(row_list, k) == centre


@pytest.mark.parametrize("units,columns,would", [
    ([1, 1], 2, "units = [2, 2] would"),
    ([3, 1, 2], 3, "units = [6, 2, 4] would"),
    ([1, 2, 3], 3, "units = [2, 4, 6] would"),
    ([4, 4], 3, "columns = 1 or 2 or 4 or 8 would"),
    ([2, 4], 4, "columns = 1 or 2 or 3 or 6 would"),
])
def test_no_shared_centroid_is_refused_naming_what_would(units, columns, would):
    with pytest.raises(ValueError) as e:
        ma.mimarray(units=units, columns=columns)
    assert would in str(e.value)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_netlist(built):
    name, ports, devices = spice.read(open(built["paths"]["spice"]).read())
    assert name == built["cell"].name
    expected = ma.ports(built["units"], built["shared_top"]) + ["b"]
    if built["dummy_net"] != "b":
        expected.append(built["dummy_net"])
    assert ports == expected
    assert {d["model"] for d in devices} == {ma.MODEL}
    assert {(d["w"], d["l"]) for d in devices} == {(built["unit_um"], built["unit_um"])}

    dummies = [d for d in devices if d["c0"] == d["c1"]]
    assert len(dummies) == 2 * (built["rows"] + built["columns"]) + 4
    assert {d["c0"] for d in dummies} == {built["dummy_net"]}
    for k, count in enumerate(built["units"]):
        letter = ma.LETTERS[k]
        top = "top" if built["shared_top"] else f"{letter}_top"
        mine = [d for d in devices if d["c1"] == f"{letter}_bot"]
        assert len(mine) == count
        assert {d["c0"] for d in mine} == {top}


# ------------------------------------------------------------------------------
# Wiring per unit
# ------------------------------------------------------------------------------

def units_with_wiring(built):
    """Each active unit's top and bottom nets and, per layer, the count and area of the shapes
    on those nets that lie wholly within the unit's footprint: its column, from the plate of the
    row below up to its own plate's top. Tracks, spines and pins reach beyond it and are left out."""
    cell = built["cell"]
    capms = [(b, n) for (ly, b, n) in cell.shapes if ly == "capm"]
    ys = sorted({b.y0 for b, _ in capms})
    pitch_y = ys[1] - ys[0]
    plates = {b: n for (ly, b, n) in cell.shapes if ly == "met3"}
    units = []
    for capm, top in capms:
        if top == built["dummy_net"]:
            continue
        bottom = next(n for b, n in plates.items()
                      if b.x0 <= capm.x0 and b.x1 >= capm.x1 and b.y0 <= capm.y0 and b.y1 >= capm.y1)
        top_y = capm.y1 + ma.PLATE_ENC
        x0, x1, y0 = capm.x0 - ma.PLATE_ENC, capm.x1 + ma.PLATE_ENC, top_y - pitch_y
        figures = {}
        for ly, b, n in cell.shapes:
            if n in (top, bottom) and b.x0 >= x0 and b.x1 <= x1 and b.y0 >= y0 and b.y1 <= top_y:
                count, area = figures.get(ly, (0, 0))
                figures[ly] = (count + 1, area + b.w * b.h)
        units.append((top, bottom, figures))
    assert len(units) == sum(built["units"])
    return units


@pytest.mark.parametrize("layer_name", ["met3", "via2", "met2", "via1", "capm", "met4", "via4"])
def test_every_unit_is_wired_alike(built, layer_name):
    figures = {fig.get(layer_name) for _, _, fig in units_with_wiring(built)}
    assert len(figures) == 1 and None not in figures, figures


def test_via3_fields(built):
    """With one shared top every unit has the same via3 field. With a top plate each, the via3
    rows step aside for the via4 of the unit's own track, so the field is alike within each
    capacitor."""
    fields = {}
    for top, bottom, fig in units_with_wiring(built):
        fields.setdefault(bottom, set()).add(fig["via3"])
    assert all(len(f) == 1 for f in fields.values()), fields
    if built["shared_top"]:
        assert len(set.union(*fields.values())) == 1, fields


def test_tracks_span_one_width(built):
    shapes = built["cell"].shapes
    top = {(b.x0, b.x1) for (ly, b, n) in shapes if ly == "met5"}
    bottom = {(b.x0, b.x1) for (ly, b, n) in shapes
              if ly == "met1" and n.endswith("_bot") and b.h == ma.TRACK_H}
    assert len(top) == 1 and len(bottom) == 1, (top, bottom)


def test_stubs_are_alike(built):
    """Every bottom stub spans the same height, whatever tracks its channel holds."""
    pins = {box for (_, _, box) in built["cell"].pins}
    heights = {b.h for (ly, b, n) in built["cell"].shapes
               if ly == "met2" and n.endswith("_bot") and b.w == ma.STUB_W and b not in pins}
    assert len(heights) == 1, heights


# ------------------------------------------------------------------------------
# Read-back
# ------------------------------------------------------------------------------

def test_units_read_back(built):
    capm = layer(built, "capm")
    pieces = list(capm.each())
    dummies = 2 * (built["rows"] + built["columns"]) + 4
    assert len(pieces) == sum(built["units"]) + dummies
    side = nm(built, tech.to_grid(built["unit_um"]))
    for p in pieces:
        assert p.is_box() and p.bbox().width() == p.bbox().height() == side


def test_units_stand_on_a_regular_grid(built):
    boxes = [p.bbox() for p in layer(built, "capm").each()]
    xs = sorted({b.left for b in boxes})
    ys = sorted({b.bottom for b in boxes})
    assert len(xs) == built["columns"] + 2 and len(ys) == built["rows"] + 2
    assert len({b - a for a, b in zip(xs, xs[1:])}) == 1
    assert len({b - a for a, b in zip(ys, ys[1:])}) == 1


def test_rule_clearances(built):
    """The rules of the capacitor that neither the generator's own arithmetic nor the decks'
    wording make obvious: capm.1, capm.2a, capm.3, capm.4, capm.5, capm.8, capm.2b and Magic's
    capm.11, with m4.1 and m5.4 of the top plates' routing."""
    capm, met3 = layer(built, "capm"), layer(built, "met3")
    via2, via3 = layer(built, "via2"), layer(built, "via3")
    assert met3.enclosing_check(capm, nm(built, tech.M3_CAPM_ENC)).is_empty()
    via3_in = via3 & capm
    assert capm.enclosing_check(via3_in, nm(built, tech.CAPM_VIA3_ENC)).is_empty()
    assert (via3 - capm).separation_check(capm, nm(built, tech.CAPM_VIA3_SPACE)).is_empty()
    assert via2.separation_check(capm, nm(built, tech.CAPM_VIA2_SPACE)).is_empty()
    assert (via2 & capm).is_empty()
    assert capm.width_check(nm(built, tech.CAPM_W_MIN)).is_empty()
    assert capm.space_check(nm(built, tech.CAPM_SPACE)).is_empty()
    assert layer(built, "met4").width_check(nm(built, tech.M4_W_MIN)).is_empty()
    nm2 = (built["layout"].dbu * 1000) ** 2
    assert all(p.area() * nm2 > tech.M5_AREA_MIN_NM2 for p in layer(built, "met5").each())
    plates = met3.interacting(capm)
    assert plates.space_check(nm(built, tech.CAPM_PLATE_SPACE)).is_empty()
    for plate in plates.each():
        own = capm & kdb.Region(plate)
        others = capm - own
        assert kdb.Region(plate).separation_check(others, nm(built, tech.CAPM_M3_SPACE)).is_empty()


def test_no_li1_or_met1_under_a_capm(built):
    """capm.10: a capm must not straddle li1 or met1. Neither the KLayout deck nor Magic's rules
    hold this rule, so the generator keeps both from under every capm."""
    capm = layer(built, "capm")
    for name in ("li1", "met1"):
        assert layer(built, name).interacting(capm).is_empty(), name


def test_via4_clear_of_the_capm_via3(built):
    via3_in = layer(built, "via3") & layer(built, "capm")
    via4 = layer(built, "via4")
    assert via3_in.separation_check(via4, nm(built, ma.VIA4_CLEAR)).is_empty()
    assert (via3_in & via4).is_empty()


def test_ring_and_pins(built):
    assert ring_follows_device(built["layout"], "n")
    pins = lef_read(built["paths"]["lef"], built["layout"])
    assert set(pins) == set(built["cell"].ports)
    assert not pins_off_metal(built["layout"], pins)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

GOOD = dict(device=ma.DEVICE, unit_um=5.0, units=[2, 2], columns=2, shared_top=True,
            dummy_net="b")


@pytest.mark.parametrize("change,message", [
    ({"device": "nokit_cap"}, "drawn in cap_mim_m3_1"),
    ({"device": "cap_mim_m3_2"}, "drawn in cap_mim_m3_1"),
    ({"unit_um": 1.995}, "2.0 to 30.0"),
    ({"unit_um": 30.005}, "2.0 to 30.0"),
    ({"unit_um": 0.0}, "2.0 to 30.0"),
    ({"unit_um": -5.0}, "2.0 to 30.0"),
    ({"unit_um": 5.001}, "off the 5 nm grid"),
    ({"unit_um": "5"}, "number of microns"),
    ({"units": [4]}, "two or more capacitors"),
    ({"units": []}, "two or more capacitors"),
    ({"units": 4}, "two or more capacitors"),
    ({"units": [2, 0]}, "1 or more"),
    ({"units": [-2, 2]}, "1 or more"),
    ({"units": [2, 1.5]}, "must be an integer"),
    ({"units": [2.0, 2]}, "must be an integer"),
    ({"units": [True, 2]}, "must be an integer"),
    ({"units": [2] * 9, "columns": 6}, "at most 8"),
    ({"units": [32, 34], "columns": 6}, "at most 64"),
    ({"units": [1, 1]}, "cannot share a centroid"),
    ({"columns": 3}, "do not fill whole rows"),
    ({"columns": 0}, "do not fill whole rows"),
    ({"columns": -2}, "do not fill whole rows"),
    ({"columns": 2.0}, "must be an integer"),
    ({"units": [17, 17], "columns": 34}, "at most 16"),
    ({"shared_top": "yes"}, "true or false"),
    ({"shared_top": 1}, "true or false"),
    ({"dummy_net": "a_bot"}, "capacitor's port"),
    ({"dummy_net": "top"}, "capacitor's port"),
    ({"dummy_net": "Dum"}, "lower-case"),
    ({"dummy_net": ""}, "lower-case"),
    ({"shared_top": False, "unit_um": 4.515}, "at least 4.52 um"),
])
def test_limits(change, message, tmp_path):
    with pytest.raises(ValueError, match=message):
        ma.mimarray(**{**GOOD, **change}).write(str(tmp_path))
    assert not any(files for _, _, files in os.walk(tmp_path))


@pytest.mark.parametrize("change", [
    {"unit_um": 2.0}, {"unit_um": 30.0, "units": [1, 2], "columns": 3},
    {"units": [32, 32], "columns": 8}, {"units": [2] * 8, "columns": 4},
    {"units": [8, 8], "columns": 16}, {"shared_top": False, "unit_um": 4.52},
])
def test_just_inside_the_limits(change):
    ma.mimarray(**{**GOOD, **change})
