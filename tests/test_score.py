# ==============================================================================
# test_score.py
# Drawn sets, their ranges, and the score's readers
# ==============================================================================
import collections
import importlib.util
import json
import pathlib
import shutil
import subprocess
import tomllib

import pytest

from brequa import cli, score, tech
from brequa.primitives import cascode, diffpair, guardring, mimarray, mirror, resarray, tgate

ROOT   = pathlib.Path(__file__).resolve().parent.parent
RANGES = ROOT / "scripts" / "score_ranges.toml"

spec = importlib.util.spec_from_file_location("score_script", ROOT / "scripts" / "score.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)


@pytest.fixture(scope="module")
def ranges():
    return score.load_ranges(RANGES)


@pytest.fixture(scope="module")
def drawn(ranges):
    return score.draw(1, 300, ranges) + score.draw(2, 300, ranges)


def validated(family, case):
    """The generator's own checks of a set, those it makes before drawing anything."""
    kw = {**cli.PRIMITIVES[family][2], **case}
    if family == "diffpair":
        diffpair.validate(**kw)
    elif family == "guardring":
        guardring.validate(**kw)
    elif family == "mirror" and kw["cascode_w_um"] is None:
        mirror.validate(*(kw[k] for k in cli.PRIMITIVES["mirror"][1]), kw["rows"])
    elif family == "mirror":
        cascode.validate(**kw)
    elif family == "resarray":
        _, _, outs = resarray.validate(**kw)
        resarray.pattern(outs, kw["rows"])
    elif family == "mimarray":
        unit, counts, rows = mimarray.validate(**kw)
        tops = mimarray.row_tops(mimarray.pattern(counts, rows, kw["columns"]), kw["shared_top"])
        need = mimarray.least_unit(max(len(t) for t in tops))
        if unit < need:
            raise ValueError(f"unit_um = {kw['unit_um']}: under {tech.to_um(need)} um")
    else:
        tgate.validate(**kw)


# ------------------------------------------------------------------------------
# The draw
# ------------------------------------------------------------------------------

def test_one_seed_gives_the_same_sets_twice(ranges):
    assert score.draw(5, 30, ranges) == score.draw(5, 30, ranges)


def test_two_seeds_give_different_sets(ranges):
    one, two = score.draw(1, 30, ranges), score.draw(2, 30, ranges)
    assert all(a != b for a, b in zip(one, two))


def test_families_in_turn_each_its_share(ranges):
    sets = score.draw(1, 20, ranges)
    assert [family for family, _ in sets] == [score.FAMILIES[k % 6] for k in range(20)]
    counts = collections.Counter(family for family, _ in sets)
    assert set(counts) == set(score.FAMILIES) and min(counts.values()) >= 20 // 6


def test_no_set_repeats(drawn):
    for seed_sets in (drawn[:300], drawn[300:]):
        keys = [json.dumps(s, sort_keys=True) for s in seed_sets]
        assert len(set(keys)) == len(keys)


def test_every_set_inside_its_ranges(drawn, ranges):
    for family, case in drawn:
        assert score.outside(family, case, ranges) == [], (family, case)


def test_every_set_passes_its_generators_validate(drawn):
    for family, case in drawn:
        validated(family, case)


def test_native_sizes_are_model_bins(drawn):
    native = [(c["w_um"], c["l_um"]) for _, c in drawn if c.get("device") == "nfet_03v3_nvt"]
    assert native and set(native) <= set(tech.NVT_BINS_UM)


def test_every_option_is_drawn(drawn):
    seen = collections.defaultdict(set)
    for family, case in drawn:
        for key, value in case.items():
            if not isinstance(value, list):
                seen[family, key].add(value)
        seen[family, "keys"].add(len(case))
    assert seen["diffpair", "device"] == set(tech.DEVICES)
    assert seen["guardring", "kind"] == set(guardring.KINDS)
    assert seen["guardring", "keys"] == {6, 7}
    assert seen["mirror", "bias"] == {"device", "port"}
    assert seen["mirror", "keys"] == {7, 10, 13}
    assert seen["resarray", "rows"] == seen["diffpair", "rows"] == {1, 2}
    assert seen["mimarray", "shared_top"] == {False, True}
    assert seen["tgate", "dummy"] == set(tgate.DUMMY_KINDS)


def test_case_files_load_as_drawn(drawn, tmp_path):
    for k, (family, case) in enumerate(drawn[:60]):
        path = tmp_path / f"{k}.toml"
        path.write_text(score.case_text(family, case, "drawn"))
        _, kw = cli.load_case(str(path))
        assert kw == {**cli.PRIMITIVES[family][2], **case}


def test_a_sample_builds_in_memory(ranges):
    for family, case in score.draw(3, 24, ranges):
        gen, _, optional = cli.PRIMITIVES[family]
        assert gen(**{**optional, **case}).name.startswith(family)


def single(ranges, family, key, choice):
    return {**ranges, family: {**ranges[family], key: score.Choices([choice])}}


def test_a_set_that_the_ranges_cannot_hold_fails(ranges):
    odd = single(ranges, "diffpair", "fingers", 3)
    with pytest.raises(ValueError, match="set 1 .diffpair.: no new set"):
        score.draw(1, 1, odd)


def test_a_repeat_is_drawn_again_until_the_tries_end(ranges):
    narrow = {**ranges, "diffpair": {k: score.Choices([v]) for k, v in
                                     {"device": "nfet_01v8_lvt", "w_um": 1.0, "l_um": 0.5,
                                      "fingers": 2, "dummies": 1, "rows": 1}.items()}}
    assert len(score.draw(1, 6, narrow)) == 6
    with pytest.raises(ValueError, match="set 7 .diffpair.: no new set"):
        score.draw(1, 7, narrow)


def test_a_range_that_a_generator_rule_cannot_take_fails(ranges):
    with pytest.raises(ValueError, match="set 3 .mirror.: the ranges hold a value .*Zero"):
        score.draw(1, 3, single(ranges, "mirror", "rows", 0))
    off = single(ranges, "guardring", "ring_w_um", 0.3333)
    with pytest.raises(ValueError, match="set 2 .guardring.: .* off the 5 nm grid"):
        score.draw(1, 12, off)


def test_an_unknown_device_is_drawn_and_its_generator_refuses_it(ranges):
    (family, case), = score.draw(1, 1, single(ranges, "diffpair", "device", "nokit"))
    assert case["device"] == "nokit"
    with pytest.raises(ValueError, match="unknown"):
        validated(family, case)


@pytest.mark.parametrize("seed, count", [(1, 0), (1.5, 3), (1, True), ("1", 3)])
def test_seed_and_count_are_whole_numbers(ranges, seed, count):
    with pytest.raises(ValueError):
        score.draw(seed, count, ranges)


# ------------------------------------------------------------------------------
# Ranges
# ------------------------------------------------------------------------------

def ranges_data():
    with open(RANGES, "rb") as f:
        return tomllib.load(f)


def test_the_ranges_file_gives_every_case_key():
    data = ranges_data()
    for family in score.FAMILIES:
        assert set(data[family]) == set(score.case_keys(family))


def test_a_missing_ranges_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        score.load_ranges(tmp_path / "none.toml")


def test_a_ranges_file_that_is_not_toml_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[diffpair\n")
    with pytest.raises(ValueError, match="not valid TOML"):
        score.load_ranges(path)


def test_a_missing_family_fails():
    data = ranges_data()
    del data["mimarray"]
    with pytest.raises(ValueError, match="no table for mimarray"):
        score.parse_ranges(data)


def test_an_unknown_family_fails():
    with pytest.raises(ValueError, match="unknown family inverter"):
        score.parse_ranges({**ranges_data(), "inverter": {}})


def test_an_unknown_key_fails():
    data = ranges_data()
    data["tgate"]["q_w_um"] = {"min": 1, "max": 2}
    with pytest.raises(ValueError, match=r"\[tgate\] unknown key q_w_um"):
        score.parse_ranges(data)


def test_a_missing_key_fails():
    data = ranges_data()
    del data["guardring"]["ring_w_um"]
    with pytest.raises(ValueError, match=r"\[guardring\] no range for ring_w_um"):
        score.parse_ranges(data)


@pytest.mark.parametrize("garbled, words", [
    ({"min": 5.0, "max": 0.42, "step": 0.005}, "min = 5.0 is above max"),
    ({"min": "0.42", "max": 5.0, "step": 0.005}, "min = '0.42' is not a finite number"),
    ({"min": 0.42, "max": 5.0, "step": True}, "step = True is not a finite number"),
    ({"min": 0.42, "max": float("inf"), "step": 0.005}, "max = inf is not a finite number"),
    ({"min": float("nan"), "max": 5.0, "step": 0.005}, "min = nan is not a finite number"),
    ({"min": 0.42, "max": 5.0}, "needs its step"),
    ({"min": 0.42, "max": 5.0, "step": 0}, "must be above zero"),
    ({"min": 0.42, "max": 5.003, "step": 0.005}, "not min = 0.42 plus a whole number"),
    ({"min": 0.42, "max": 5.0, "stride": 0.005}, "fields max, min, stride"),
    ({"choices": []}, "one value or more"),
    ({"choices": [1.0, 1]}, "given twice"),
    ({"choices": [{"w": 1}]}, "not a string, number or boolean"),
    ({"min": 0, "max": score.VALUES_MAX}, f"{score.VALUES_MAX + 1} values; at most"),
    (0.42, "a table of choices"),
], ids=["min_over_max", "string_min", "bool_step", "infinite_max", "nan_min", "no_step", "zero_step", "off_step",
        "unknown_field", "no_choice", "twice", "table_choice", "too_many", "not_a_table"])
def test_a_garbled_domain_fails(garbled, words):
    data = ranges_data()
    data["diffpair"]["w_um"] = garbled
    with pytest.raises(ValueError, match=r"\[diffpair\] w_um") as e:
        score.parse_ranges(data)
    assert words in str(e.value)


@pytest.mark.parametrize("garbled, words", [
    ({"items": {"min": 1, "max": 4}, "length": {"min": 0, "max": 3}}, "from 1 up"),
    ({"items": {"min": 1, "max": 4}, "length": {"choices": [2]}}, "from 1 up"),
    ({"items": {"items": {"min": 1, "max": 4}, "length": {"min": 2, "max": 2}},
      "length": {"min": 2, "max": 3}}, "cannot be lists"),
    ({"items": {"min": 4, "max": 1}, "length": {"min": 2, "max": 3}}, "items: min = 4"),
], ids=["length_zero", "length_choices", "nested", "items_garbled"])
def test_a_garbled_list_domain_fails(garbled, words):
    data = ranges_data()
    data["mirror"]["ratios"] = garbled
    with pytest.raises(ValueError, match=r"\[mirror\] ratios") as e:
        score.parse_ranges(data)
    assert words in str(e.value)


def test_range_edges():
    w = score.domain({"min": 0.42, "max": 5.0, "step": 0.005}, "w")
    assert 0.42 in w and 5.0 in w and 0.425 in w and 1 in w
    assert 0.415 not in w and 5.005 not in w and 0.4225 not in w and True not in w
    assert len(score.domain({"min": 1, "max": score.VALUES_MAX}, "n").values) == score.VALUES_MAX
    fingers = score.domain({"min": 2, "max": 16, "step": 2}, "fingers")
    assert 2 in fingers and 16 in fingers
    assert 18 not in fingers and 3 not in fingers and 4.0 not in fingers
    units = score.domain({"items": {"choices": [1, "1/2"]}, "length": {"min": 2, "max": 3}}, "u")
    assert [1, "1/2"] in units and [1, 1, 1] in units
    assert [1] not in units and [1, 1, 1, 1] not in units and [1, "1/3"] not in units
    assert (1, 1) not in units


def test_a_set_outside_its_ranges_is_named(ranges):
    case = {"device": "nfet_01v8_lvt", "w_um": 5.005, "l_um": 0.5, "fingers": 18, "dummies": 1,
            "rows": 1, "colour": 1}
    assert score.outside("diffpair", case, ranges) == ["w_um", "fingers", "colour"]


# ------------------------------------------------------------------------------
# The score's readers
# ------------------------------------------------------------------------------

CELLS = ["cell_a", "cell_b"]


def report(tmp_path, edit=None):
    checks = {check: {"status": "pass", "items": [
        {"name": cell if check != "lef" else f"{cell}/pins", "status": "pass", "text": "ok"}
        for cell in CELLS]} for check in script.CHECKS}
    data = {"verdict": "PARTIAL", "checks": checks}
    if edit:
        edit(data)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return path


def test_report_all_pass(tmp_path):
    assert script.read_report(report(tmp_path), CELLS) == {"cell_a": [], "cell_b": []}


def test_report_failed_items_go_to_their_cells(tmp_path):
    def edit(data):
        data["checks"]["drc"]["status"] = data["checks"]["lef"]["status"] = "fail"
        data["checks"]["drc"]["items"][1].update(status="fail", text="2 violations of met1.2")
        data["checks"]["lef"]["items"][0].update(status="fail", text="pin s off its net")
    misses = script.read_report(report(tmp_path, edit), CELLS)
    assert misses == {"cell_a": [("lef", "pins pin s off its net")],
                      "cell_b": [("drc", "2 violations of met1.2")]}


def test_report_missing_fails(tmp_path):
    with pytest.raises(script.ScoreError, match="no report"):
        script.read_report(tmp_path / "report.json", CELLS)


def test_report_not_json_fails(tmp_path):
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(script.ScoreError, match="not JSON"):
        script.read_report(tmp_path / "report.json", CELLS)


@pytest.mark.parametrize("edit, words", [
    (lambda d: d.pop("checks"), "no checks"),
    (lambda d: d.update(checks=[]), "no checks"),
    (lambda d: d["checks"]["lvs"].pop("items"), "no lvs section with items"),
    (lambda d: d["checks"]["lvs"]["items"][0].pop("text"), "has no name, status and text"),
], ids=["no_checks", "checks_a_list", "no_items", "item_without_text"])
def test_report_garbled_fails(tmp_path, edit, words):
    with pytest.raises(script.ScoreError, match=words):
        script.read_report(report(tmp_path, edit), CELLS)


@pytest.mark.parametrize("check", script.CHECKS)
def test_report_missing_check_section_fails(tmp_path, check):
    with pytest.raises(script.ScoreError, match=f"no {check} section"):
        script.read_report(report(tmp_path, lambda d: d["checks"].pop(check)), CELLS)


@pytest.mark.parametrize("status", ["n/a", "open", "PASS", ""])
def test_report_unknown_item_status_fails(tmp_path, status):
    def edit(data):
        data["checks"]["lvs"]["items"][0]["status"] = status
    with pytest.raises(script.ScoreError, match="neither pass nor fail"):
        script.read_report(report(tmp_path, edit), CELLS)


def test_report_cell_without_an_item_fails(tmp_path):
    def edit(data):
        data["checks"]["pex"]["items"].pop()
    with pytest.raises(script.ScoreError, match="pex judged no item of cell_b"):
        script.read_report(report(tmp_path, edit), CELLS)


def test_report_item_of_no_cell_fails(tmp_path):
    def edit(data):
        data["checks"]["drc"]["items"].append({"name": "deck", "status": "fail", "text": "crash"})
    with pytest.raises(script.ScoreError, match="deck is no cell of the draw"):
        script.read_report(report(tmp_path, edit), CELLS)


@pytest.mark.parametrize("status, item", [("pass", "fail"), ("fail", "pass"), ("n/a", "pass")])
def test_report_check_status_against_its_items_fails(tmp_path, status, item):
    def edit(data):
        data["checks"]["drc"]["status"] = status
        data["checks"]["drc"]["items"][0]["status"] = item
    with pytest.raises(script.ScoreError, match="drc has status"):
        script.read_report(report(tmp_path, edit), CELLS)


def test_own_check_verdicts():
    assert script.own_verdict("ring", 0, "cell ring 1 -> pass\nring: PASS (1 cell)\n") == (True, "")
    out = "ring: FAIL c ring 1: open on the left\nring: FAIL (1 of 1 cell)\n"
    assert script.own_verdict("ring", 1, out) == (False, "c ring 1: open on the left")


@pytest.mark.parametrize("code, out", [
    (0, "ring: FAIL (1 of 1 cell)\n"), (1, "ring: PASS (1 cell)\n"), (2, "usage: brequa\n"),
    (0, ""), (1, "Traceback (most recent call last):\n"), (0, "centroid: PASS (1 cell)\n")],
    ids=["pass_code_fail_line", "fail_code_pass_line", "usage", "silent", "crash", "other_check"])
def test_own_check_that_cannot_run_fails(code, out):
    with pytest.raises(script.ScoreError):
        script.own_verdict("ring", code, out)


def test_build_outcomes():
    out = "a.toml: cell_a\n"
    err = "brequa: error: case b.toml: fingers = 3: odd\nbrequa: 1 of 2 cases failed: b.toml\n"
    assert script.build_results(["a.toml", "b.toml"], 2, out, err) == {
        "a.toml": ("built", "cell_a"), "b.toml": ("refused", "fingers = 3: odd")}


def test_build_crash_leaves_the_rest():
    err = "Traceback (most recent call last):\nZeroDivisionError: division by zero\n"
    assert script.build_results(["a.toml", "b.toml"], 1, "a.toml: cell_a\n", err) == {
        "a.toml": ("built", "cell_a")}


@pytest.mark.parametrize("code, out, err", [
    (0, "a.toml: cell_a\n", ""), (2, "a.toml: cell_a\n", ""), (-9, "", ""),
    (0, "a.toml: cell_a\n", "brequa: error: case b.toml: odd\n")],
    ids=["unreported", "unreported_refusal", "killed", "refused_with_zero"])
def test_build_outcome_that_cannot_be_read_fails(code, out, err):
    with pytest.raises(script.ScoreError):
        script.build_results(["a.toml", "b.toml"], code, out, err)


def test_config_lists_the_cells_and_signoff_validates_it(tmp_path):
    text = script.config_text(1, CELLS)
    cfg = tomllib.loads(text)
    assert cfg["include"] == "signoff/primitives.limits.toml"
    assert cfg["library"] == {"cells": CELLS, "layout": "build/score/gds/{cell}.gds",
                              "schematic": "build/score/spice/{cell}.spice",
                              "lef": ["build/score/lef/{cell}.lef"]}
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH: the configuration cannot be validated")
    (tmp_path / "score.toml").write_text(text)
    done = subprocess.run(["signoff", "validate", str(tmp_path / "score.toml")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
