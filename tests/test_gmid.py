# ==============================================================================
# test_gmid.py
# gm/ID tables: edges, orders, bad tables, direct simulation
# ==============================================================================
import json
import math
import os
import shutil

import numpy as np
import pytest

from brequa.gmid import sweep, table
from brequa.gmid.table import TableError

TABLES = table.ROOT


@pytest.fixture(scope="module")
def tables():
    """The tt 27 C table of each device, as `make` swept it."""
    missing = [name for name in sweep.DEVICES
               if not (TABLES / f"{sweep.table_name(name, 'tt', 27)}.npz").is_file()]
    if missing:
        pytest.fail(f"gm/ID tables not built (run make): {', '.join(missing)}")
    return {name: table.load(name, "tt", 27) for name in sweep.DEVICES}


def first_size(device):
    w_um, l_um = sweep.DEVICES[device].geometries[0]
    return {"l_um": l_um, "w_um": w_um if device == "nfet_03v3_nvt" else None}


# ------------------------------------------------------------------------------
# Grid edges
# ------------------------------------------------------------------------------

EDGES = [("vgs", 0, -1), ("vgs", -1, +1), ("vds", 0, -1), ("vds", -1, +1),
         ("vsb", 0, -1), ("vsb", -1, +1)]


@pytest.mark.parametrize("device", list(sweep.DEVICES))
@pytest.mark.parametrize("name, end, direction", EDGES,
                         ids=[f"{n}_{'low' if e == 0 else 'high'}" for n, e, _ in EDGES])
def test_a_point_just_past_each_edge_fails(tables, device, name, end, direction):
    t = tables[device]
    bias = {"vgs": float(t.axes["vgs"][len(t.axes["vgs"]) // 2]), "vds": 0.5, "vsb": 0.0}
    bias[name] = float(t.axes[name][end])
    t.at(**first_size(device), **bias)
    bias[name] += direction * 1e-4
    with pytest.raises(TableError, match=f"{name.upper()} = .* outside the table"):
        t.at(**first_size(device), **bias)


@pytest.mark.parametrize("device", list(sweep.DEVICES))
def test_a_gm_id_just_past_its_range_fails(tables, device):
    t = tables[device]
    least, greatest = t.gm_id_range(**first_size(device), vds=0.5)
    assert t.at_gmid(**first_size(device), gm_id=greatest - 1e-3, vds=0.5).gm_id == \
        pytest.approx(greatest - 1e-3, rel=1e-6)
    assert t.at_gmid(**first_size(device), gm_id=least + 1e-3, vds=0.5).gm_id == \
        pytest.approx(least + 1e-3, rel=1e-6)
    for gm_id in (greatest + 1e-2, least - 1e-2):
        with pytest.raises(TableError, match="gm/ID = .* outside the table"):
            t.at_gmid(**first_size(device), gm_id=gm_id, vds=0.5)


def test_a_vds_past_the_grid_fails_in_a_gm_id_lookup(tables):
    with pytest.raises(TableError, match="VDS = 1.001 V is outside"):
        tables["nfet_01v8_lvt"].at_gmid(0.5, 15, vds=1.001)
    with pytest.raises(TableError, match="VSB = -0.001 V is outside"):
        tables["nfet_01v8_lvt"].gm_id_range(0.5, vds=0.5, vsb=-0.001)


# ------------------------------------------------------------------------------
# Sizes, corners and temperatures
# ------------------------------------------------------------------------------

def test_an_unknown_length_fails(tables):
    with pytest.raises(TableError, match=r"L = 0.6 um is not swept; lengths: 0.15, 0.25"):
        tables["nfet_01v8_lvt"].at(0.6, 0.4, 0.5)
    with pytest.raises(TableError, match=r"L = 0.15 um is not swept"):
        tables["pfet_01v8_lvt"].at(0.15, 0.4, 0.5)


def test_an_lvt_finger_of_another_width_fails(tables):
    with pytest.raises(TableError, match=r"fingers of W = 5 um, not 2 um"):
        tables["nfet_01v8_lvt"].at(0.5, 0.4, 0.5, w_um=2.0)
    assert tables["nfet_01v8_lvt"].at(0.5, 0.4, 0.5, w_um=5.0) == \
        tables["nfet_01v8_lvt"].at(0.5, 0.4, 0.5)


def test_the_native_device_knows_its_nine_bins(tables):
    native = tables["nfet_03v3_nvt"]
    assert len(native.geometries) == 9
    with pytest.raises(TableError, match=r"model only at 9 finger sizes .*\(2, 0.5\) is not one"):
        native.at(0.5, 0.0, 0.3, 0.6, w_um=2.0)
    with pytest.raises(TableError, match=r"\(10, 0.6\) is not one"):
        native.at(0.6, 0.0, 0.3, 0.6, w_um=10.0)
    with pytest.raises(TableError, match=r"needs W and L"):
        native.at(0.5, 0.0, 0.3, 0.6)
    for w_um, l_um in sweep.NATIVE_BINS:
        assert native.at(l_um, 0.0, 0.3, 0.6, w_um=w_um).w_um == w_um


@pytest.mark.parametrize("device, corner, temp_c, message", [
    ("nokit_nfet", "tt", 27, "device 'nokit_nfet' is not swept"),
    ("nfet_01v8_lvt", "xx", 27, "corner 'xx' is not swept"),
    ("nfet_01v8_lvt", "tt", 85, "temperature 85 C is not swept")])
def test_an_unknown_device_corner_or_temperature_fails(device, corner, temp_c, message):
    with pytest.raises(TableError, match=message):
        table.load(device, corner, temp_c)


def test_two_lengths_in_both_orders_give_the_same_answers(tables):
    t = tables["nfet_01v8_lvt"]
    forward = [t.at_gmid(l, 18, 0.4125, 0.15) for l in (0.35, 2.0)]
    backward = [t.at_gmid(l, 18, 0.4125, 0.15) for l in (2.0, 0.35)]
    assert forward == backward[::-1]
    assert forward[0].id_w > 2 * forward[1].id_w


def test_two_corners_in_both_orders_give_the_same_answers():
    forward = [table.load("pfet_01v8_lvt", c, t) for c, t in (("ss", 125), ("ff", -40))]
    backward = [table.load("pfet_01v8_lvt", c, t) for c, t in (("ff", -40), ("ss", 125))]
    ask = dict(l_um=1.0, gm_id=12, vds=0.3125, vsb=0.05)
    assert [t.at_gmid(**ask) for t in forward] == [t.at_gmid(**ask) for t in backward][::-1]
    hot, cold = (t.at_gmid(**ask) for t in forward)
    assert hot.vth < cold.vth - 0.1 and hot.vgs < cold.vgs - 0.1


def test_a_table_of_another_condition_is_refused(tmp_path):
    shutil.copy(TABLES / "nfet_01v8_lvt_ss_125.npz", tmp_path / "nfet_01v8_lvt_tt_27.npz")
    with pytest.raises(TableError, match=r"holds \('nfet_01v8_lvt', 'ss', 125\)"):
        table.load("nfet_01v8_lvt", "tt", 27, root=tmp_path)


# ------------------------------------------------------------------------------
# Missing and garbled tables
# ------------------------------------------------------------------------------

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no such table; run make"):
        table.load("nfet_01v8_lvt", "tt", 27, root=tmp_path)


def rewrite(source, target, **change):
    """A copy of a table with some of its arrays replaced."""
    with np.load(source) as npz:
        arrays = {key: npz[key] for key in npz.files}
    arrays.update(change)
    np.savez(target, **arrays)


def garbled_meta(meta, **change):
    data = json.loads(meta)
    data.update(change)
    return json.dumps(data)


def garbles(source):
    with np.load(source) as npz:
        data, meta, vgs = npz["data"], str(npz["meta"]), npz["vgs"]
    nan = data.copy()
    nan[0, 0, 0, 0, 3] = np.nan
    negative = data.copy()
    negative[0, 1, 2, 3, 0] = -1e-9
    uneven = vgs.copy()
    uneven[5] += 0.01
    return {"not_finite": ({"data": nan}, "not finite"),
            "negative_current": ({"data": negative}, "drain current is not positive"),
            "short_data": ({"data": data[:, :, :, :-1]}, "data of shape"),
            "uneven_axis": ({"vgs": uneven}, "vgs axis is not evenly rising"),
            "meta_not_json": ({"meta": "{device"}, "not a readable table"),
            "meta_without_corner": ({"meta": json.dumps({"device": "nfet_01v8_lvt"})},
                                    "garbled settings"),
            "old_format": ({"meta": garbled_meta(meta, format=0)}, "another version"),
            "one_size_missing": ({"meta": garbled_meta(meta, geometries_um=[[5.0, 0.15]])},
                                 "finger sizes listed")}


@pytest.mark.parametrize("name", ["not_finite", "negative_current", "short_data", "uneven_axis",
                                  "meta_not_json", "meta_without_corner", "old_format",
                                  "one_size_missing"])
def test_a_garbled_table_fails(tmp_path, name):
    source = TABLES / "nfet_01v8_lvt_tt_27.npz"
    change, message = garbles(source)[name]
    rewrite(source, tmp_path / "nfet_01v8_lvt_tt_27.npz", **change)
    with pytest.raises(TableError, match=message):
        table.load("nfet_01v8_lvt", "tt", 27, root=tmp_path)


@pytest.mark.parametrize("blob", [b"PK\x03\x04 garbled", b""], ids=["broken_zip", "empty"])
def test_a_table_that_is_not_a_table_fails(tmp_path, blob):
    (tmp_path / "nfet_01v8_lvt_tt_27.npz").write_bytes(blob)
    with pytest.raises(TableError, match="not a readable table"):
        table.load("nfet_01v8_lvt", "tt", 27, root=tmp_path)


def test_a_table_without_data_fails(tmp_path):
    with np.load(TABLES / "nfet_01v8_lvt_tt_27.npz") as npz:
        arrays = {key: npz[key] for key in npz.files if key != "data"}
    np.savez(tmp_path / "nfet_01v8_lvt_tt_27.npz", **arrays)
    with pytest.raises(TableError, match="not a readable table"):
        table.load("nfet_01v8_lvt", "tt", 27, root=tmp_path)


# ------------------------------------------------------------------------------
# Interpolation and inversion
# ------------------------------------------------------------------------------

def test_the_cubic_is_exact_for_a_cubic_inside_and_at_both_ends():
    values = np.round(np.arange(0, 1.0001, 0.025), 6)
    poly = lambda x: 3 * x ** 3 - 2 * x ** 2 + 0.5 * x - 0.1
    for x in (0.0, 0.0123, 0.5, 0.9876, 1.0):
        nodes, w = table.weights(values, x)
        assert w @ poly(values[nodes]) == pytest.approx(poly(x), abs=1e-12)


def test_at_gmid_lands_on_its_gm_id_and_on_the_bias_point(tables):
    t = tables["nfet_01v8_lvt"]
    point = t.at_gmid(0.5, 17.3, 0.4625, 0.15)
    assert point.gm_id == pytest.approx(17.3, rel=1e-7)
    again = t.at(0.5, point.vgs, 0.4625, 0.15)
    assert again.id == pytest.approx(point.id, rel=1e-9)
    assert point.ft_hz == pytest.approx(point.gm / (2 * math.pi * point.cgg))
    assert point.id_w == pytest.approx(point.id / 5.0)


def test_a_lower_gm_id_needs_a_higher_vgs(tables):
    t = tables["pfet_01v8_lvt"]
    high, low = t.at_gmid(0.5, 20, 0.5), t.at_gmid(0.5, 8, 0.5)
    assert low.vgs > high.vgs and low.id_w > high.id_w and low.ft_hz > high.ft_hz


@pytest.mark.parametrize("device", list(sweep.DEVICES))
def test_at_id_lands_on_its_current_and_agrees_with_at(tables, device):
    t = tables[device]
    size = first_size(device)
    point = t.at(**size, vgs=0.3125, vds=0.4625, vsb=0.15)
    again = t.at_id(**size, id_a=point.id, vds=0.4625, vsb=0.15)
    assert again.vgs == pytest.approx(0.3125, abs=1e-9)
    assert again.id == pytest.approx(point.id, rel=1e-9)


@pytest.mark.parametrize("device", list(sweep.DEVICES))
def test_a_current_just_past_the_grid_fails(tables, device):
    t = tables[device]
    size = first_size(device)
    low = t.at(**size, vgs=float(t.axes["vgs"][0]), vds=0.5).id
    high = t.at(**size, vgs=float(t.axes["vgs"][-1]), vds=0.5).id
    assert t.at_id(**size, id_a=low * 1.001, vds=0.5).vgs >= t.axes["vgs"][0]
    assert t.at_id(**size, id_a=high * 0.999, vds=0.5).vgs <= t.axes["vgs"][-1]
    for id_a in (low * 0.99, high * 1.01, 0.0, -1e-6):
        with pytest.raises(TableError, match="ID = .* outside the table"):
            t.at_id(**size, id_a=id_a, vds=0.5)


def test_two_currents_in_both_orders_give_the_same_answers(tables):
    t = tables["nfet_03v3_nvt"]
    ask = dict(l_um=0.5, w_um=10.0, vds=0.3375, vsb=0.65)
    forward = [t.at_id(id_a=i, **ask) for i in (1e-6, 3e-6)]
    backward = [t.at_id(id_a=i, **ask) for i in (3e-6, 1e-6)]
    assert forward == backward[::-1]
    assert forward[1].vgs > forward[0].vgs


# ------------------------------------------------------------------------------
# Against a direct simulation
# ------------------------------------------------------------------------------

# Every voltage halfway between grid points; the native's point is the input pair's bias
OFF_GRID = [("nfet_01v8_lvt", 5.0, 0.5, 0.4125, 0.4625, 0.05),
            ("nfet_01v8_lvt", 5.0, 0.15, 0.6375, 0.2875, 0.15),
            ("pfet_01v8_lvt", 5.0, 1.0, 0.5875, 0.2375, 0.25),
            ("nfet_03v3_nvt", 10.0, 0.5, -0.1125, 0.3375, 0.65),
            ("nfet_03v3_nvt", 4.0, 0.5, 0.2125, 0.6625, 0.05)]


@pytest.mark.parametrize("device, w_um, l_um, vgs, vds, vsb", OFF_GRID,
                         ids=[f"{p[0]}_{p[3]}" for p in OFF_GRID])
def test_an_off_grid_point_matches_a_direct_operating_point(tables, tmp_path, device, w_um, l_um,
                                                            vgs, vds, vsb):
    w_key = w_um if device == "nfet_03v3_nvt" else None
    got = tables[device].at(l_um, vgs, vds, vsb, w_um=w_key)
    want = sweep.operating_point(device, "tt", 27, w_um, l_um, vgs, vds, vsb, tmp_path)
    for name in ("id", "gm", "gds"):
        assert getattr(got, name) == pytest.approx(want[name], rel=0.01), name
    for name in ("cgg", "cgd", "cdd"):
        assert getattr(got, name) == pytest.approx(want[name], rel=0.02), name


# ------------------------------------------------------------------------------
# Degeneration by the diffusion resistances
# ------------------------------------------------------------------------------

def test_the_terminal_factor_by_hand():
    value = {"gm": np.array([1e-3]), "gmbs": np.array([2e-4]), "gds": np.array([1e-5]),
             "id": np.array([1e-4]), "vgs": np.array([0.499]), "vds": np.array([0.498])}
    factor = sweep.terminal_factor(value, np.array([0.5]), np.array([0.5]))
    assert factor[0] == pytest.approx(1 + (1.2e-3 * 1e-3 + 1e-5 * 2e-3) / 1e-4)


def test_no_drop_means_no_degeneration():
    value = {"gm": np.array([1e-3]), "gmbs": np.array([2e-4]), "gds": np.array([1e-5]),
             "id": np.array([1e-4]), "vgs": np.array([0.5]), "vds": np.array([0.5])}
    assert sweep.terminal_factor(value, np.array([0.5]), np.array([0.5]))[0] == 1
