# ==============================================================================
# test_ota_size.py
# OTA sizing: budget lines, worst picks, inputs, regeneration
# ==============================================================================
import copy
import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
HERE = ROOT / "blocks" / "ota"

spec = importlib.util.spec_from_file_location("size", HERE / "size.py")
size = importlib.util.module_from_spec(spec)
spec.loader.exec_module(size)


@pytest.fixture(scope="module")
def sized():
    """The committed budget evaluated at the 15 conditions, once for the module."""
    budget = size.load_budget()
    try:
        tables = size.load_tables()
    except size.SizingError as e:
        pytest.fail(f"gm/ID tables not built (run make): {e}")
    return budget, size.evaluate(budget, tables)


# ------------------------------------------------------------------------------
# Regeneration
# ------------------------------------------------------------------------------

def test_sizing_toml_is_what_the_committed_inputs_give(sized, tmp_path):
    budget, results = sized
    assert size.sizing_text(budget, results) == (HERE / "sizing.toml").read_text()


def test_the_committed_budget_misses_no_line(sized):
    budget, results = sized
    assert size.failures(budget, results) == []


# ------------------------------------------------------------------------------
# Budget lines just past their limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line, figure, pick, message", [
    ("idd_ua", lambda r: 1e6 * r.branch["idd"], max, "idd at {where}: .* over"),
    ("settle_ns", lambda r: r.est["settle_ns"], max, "settling at {where}: .* over"),
    ("offset_mv", lambda r: r.sigma["offset_mv"], max, "offset at {where}: .* over")],
    ids=["idd", "settling", "offset"])
def test_a_budget_just_past_its_limit_fails_naming_the_condition(sized, line, figure, pick,
                                                                 message):
    budget, results = sized
    held = pick(results, key=figure)
    tight = copy.deepcopy(budget)
    tight["limits"][line] = figure(held) * 0.999
    where = f"{held.corner} {held.temp_c} C"
    missed = size.failures(tight, results)
    assert any(__import__("re").fullmatch(message.format(where=where) + ".*", m) for m in missed)
    loose = copy.deepcopy(budget)
    loose["limits"][line] = figure(held) * 1.001
    assert size.failures(loose, results) == []


def test_a_phase_margin_line_just_past_the_least_fails(sized):
    budget, results = sized
    least = min(results, key=lambda r: r.est["pm_deg"])
    tight = copy.deepcopy(budget)
    tight["limits"]["pm_allowance_deg"] = least.est["pm_deg"] - tight["limits"]["pm_deg"] + 0.01
    assert any(m.startswith(f"phase margin at {least.corner} {least.temp_c} C")
               for m in size.failures(tight, results))


def test_a_vds_margin_line_just_past_the_least_fails_naming_the_device(sized):
    budget, results = sized
    margin, name, where = min((r.devices[n].margin, n, f"{r.corner} {r.temp_c} C")
                              for r in results for n in size.SATURATED)
    tight = copy.deepcopy(budget)
    tight["limits"]["vds_margin_mv"] = 1e3 * margin + 0.01
    assert [m for m in size.failures(tight, results) if m.startswith(f"{name} at {where}")]


def test_a_failed_sizing_writes_no_file(tmp_path, capsys):
    text = (HERE / "budget.toml").read_text().replace("idd_ua           = 600.0",
                                                      "idd_ua           = 100.0")
    budget = tmp_path / "budget.toml"
    budget.write_text(text)
    out = tmp_path / "sizing.toml"
    assert size.main(["--budget", str(budget), "--out", str(out)]) == 1
    assert "idd at" in capsys.readouterr().err
    assert not out.exists()


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------

def test_the_least_margin_is_picked_in_both_orders(sized):
    budget, results = sized
    pair = [r for r in results if (r.corner, r.temp_c) in (("tt", 27), ("ss", -40), ("fs", 125))]
    forward = size.sizing_text(budget, pair)
    backward = size.sizing_text(budget, pair[::-1])
    assert forward == backward
    least = min(pair, key=lambda r: r.devices["m6"].margin)
    assert f'vds_margin_at = "{least.corner} {least.temp_c} C"' in forward.split(
        "[device.m6]")[1].split("[device.")[0]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_tables_fail(tmp_path):
    with pytest.raises(size.SizingError, match="no such table; run make"):
        size.load_tables(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("[limits]", "[limit]"), r"no \[limits\] section"),
    (lambda t: t.replace("[device.m6]", "[device.sink]"), r"no \[device.m6\]"),
    (lambda t: t.replace("[resistor.rz]", "[resistor.nulling]"), r"no \[resistor.rz\]"),
    (lambda t: t + "\n[design\n", "not valid TOML")],
    ids=["section", "device", "resistor", "garbled"])
def test_a_garbled_budget_fails(tmp_path, change, message):
    path = tmp_path / "budget.toml"
    path.write_text(change((HERE / "budget.toml").read_text()))
    with pytest.raises(size.SizingError, match=message):
        size.load_budget(path)


def test_a_missing_budget_fails(tmp_path):
    with pytest.raises(size.SizingError, match="no such budget"):
        size.load_budget(tmp_path / "budget.toml")


# ------------------------------------------------------------------------------
# Hand checks
# ------------------------------------------------------------------------------

def test_the_resistor_unit_matches_the_array_page():
    """The resistor array's page gives 498.96 kohm for eight units of 1.41 by 42.4 um at 27 C by
    its hand calculation; this unit omits the 25-to-27 C heads' drift, under 0.5 %."""
    assert 8 * size.unit_kohm(1.41, 42.4) == pytest.approx(498.96, rel=0.005)


def test_the_capacitor_unit_matches_the_array_page():
    """The capacitor array's page: 16 units of 7.755 um make 2.0 pF at nominal, 125 fF each."""
    assert 2.0 * (7.755 + 0.15) ** 2 == pytest.approx(125.0, rel=0.001)
    budget = size.load_budget()
    unit = budget["capacitor"]["cc"]
    assert budget["passive"]["cc_pf"] == pytest.approx(
        unit["units"] * 2.0 * (unit["unit_um"] + 0.15) ** 2 / 1e3)


def test_the_second_pole_recomputed_at_tt(sized):
    """p2 = gm7 C_C / (C1 C2 + C_C (C1 + C2)), recomputed from the report's own figures."""
    budget, results = sized
    r = next(r for r in results if (r.corner, r.temp_c) == ("tt", 27))
    e = r.est
    c1, c2, cc = e["c1_pf"] * 1e-12, e["c2_pf"] * 1e-12, e["c_c_pf"] * 1e-12
    p2 = e["gm7_us"] * 1e-6 * cc / (c1 * c2 + cc * (c1 + c2)) / (2 * math.pi)
    assert e["p2_mhz"] == pytest.approx(p2 / 1e6, rel=1e-9)
    assert e["gbw_mhz"] == pytest.approx(e["gm1_us"] * 1e-6 / (2 * math.pi * cc) / 1e6)


# ------------------------------------------------------------------------------
# Gain line
# ------------------------------------------------------------------------------

def test_the_gain_needed_at_the_specifications_beta_is_50_db():
    """100 / (1 + A beta) = 0.73 % at beta = 0.43 gives A = 135.99 / 0.43 = 316.3, 50.0 dB."""
    limits = {"gain_err_pct": 0.73}
    assert size.gain_needed_db(limits, 0.43) == pytest.approx(50.0, abs=0.01)
    assert size.gain_needed_db(limits, 0.42) > size.gain_needed_db(limits, 0.43)


def test_a_gain_line_just_past_the_least_gain_fails_there(sized):
    budget, results = sized
    least = min(results, key=lambda r: r.silicon["gain_db"] - size.gain_needed_db(
        budget["limits"], r.silicon["beta"]))
    spare = least.silicon["gain_db"] - size.gain_needed_db(budget["limits"],
                                                           least.silicon["beta"])
    tight = copy.deepcopy(budget)
    tight["limits"]["gain_allowance_db"] = spare + 0.01
    assert any(m.startswith(f"gain at {least.corner} {least.temp_c} C")
               for m in size.failures(tight, results))
    loose = copy.deepcopy(budget)
    loose["limits"]["gain_allowance_db"] = spare - 0.01
    assert not [m for m in size.failures(loose, results) if m.startswith("gain at")]


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def edited_budget(tmp_path, old, new):
    text = (HERE / "budget.toml").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "budget.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('holds = { mbn = "ref", m1 = "o1", mnpc = "o2", ma3 = "o3" }',
     'holds = { mbn = "ref", m1 = "o2", mnpc = "o1", ma3 = "o3" }',
     r"\[cell.nbias\]: m1 is .* but slot 'o2' holds"),
    ('holds = { r2 = "a b" }', 'holds = { r2 = "a b", r1 = "a" }',
     r"\[cell.r2\]: r1 is already held by \[cell.r1\]"),
    ('holds = { ma2 = "device" }', 'holds = { }', r"no cell holds ma2"),
    ('holds = { ma2 = "device" }', 'holds = { ma2 = "gate" }', r"slot 'gate': no such slot"),
    ('unit_um = 2.05\nunits = [2, 2]\ncolumns = 2\nshared_top = true',
     'unit_um = 2.05\nunits = [2, 2]\ncolumns = 2\nshared_top = false',
     r"\[cell.c1\]: .*units of at least"),
    ('kind = "nwell"\ndevice = "pfet_01v8_lvt"\nw_um = 5.0\nl_um = 3.0\nfingers = 3',
     'kind = "nwell"\ndevice = "nokit_pfet"\nw_um = 5.0\nl_um = 3.0\nfingers = 3',
     r"\[cell.servoload\]: .*nokit_pfet")],
    ids=["slot", "twice", "unheld", "no-slot", "refused", "nokit"])
def test_a_cell_that_does_not_hold_the_sizing_fails(tmp_path, old, new, message):
    with pytest.raises(size.SizingError, match=message):
        size.load_budget(edited_budget(tmp_path, old, new))


def test_every_cell_is_named_by_its_generator(sized):
    budget, _ = sized
    names = budget["cell_names"]
    assert set(names) == set(budget["cell"])
    assert names["fold"] == "mirror_plvt_w5p0_l1p5_k1x5x5x1_nf8_d1_c5p0x0p35_b5p0x0p5x8"
    assert names["pair"] == "diffpair_nnvt_w10p0_l0p5_nf16_d2"


def test_a_slot_is_read_from_the_cell():
    fold = size.case_of(size.load_budget()["cell"]["fold"])
    assert size.slot_size(fold, "o1") == ("pfet_01v8_lvt", 5.0, 1.5, 40)
    assert size.slot_size(fold, "cascode ref") == ("pfet_01v8_lvt", 5.0, 0.35, 8)
    assert size.slot_size(fold, "bias") == ("pfet_01v8_lvt", 5.0, 0.5, 8)
    with pytest.raises(ValueError, match="slot 'o4'"):
        size.slot_size(fold, "o4")
