# ==============================================================================
# test_cli.py
# Case files built, and bad ones refused
# ==============================================================================
import os
import pathlib
import tomllib

import pytest

from brequa import cli
from brequa.primitives import diffpair as dp

GOOD = """primitive = "diffpair"
device = "nfet_01v8_lvt"
w_um = 1.0
l_um = 0.5
fingers = 2
dummies = 1
"""
PFET   = GOOD.replace('"nfet_01v8_lvt"', '"pfet_01v8_lvt"')
NATIVE = GOOD.replace('"nfet_01v8_lvt"', '"nfet_03v3_nvt"')


def files(out):
    return sorted(str(p.relative_to(out)) for p in pathlib.Path(out).rglob("*") if p.is_file())


def run(tmp_path, text, capsys, name="case.toml"):
    case = tmp_path / name
    if text is not None:
        case.write_text(text)
    out = tmp_path / "out"
    rc = cli.main(["build", str(case), "--out", str(out)])
    return rc, capsys.readouterr().err, out


@pytest.mark.parametrize("text, name", [
    (GOOD, "diffpair_nlvt_w1p0_l0p5_nf2_d1"),
    (PFET, "diffpair_plvt_w1p0_l0p5_nf2_d1"),
    (NATIVE, "diffpair_nnvt_w1p0_l0p5_nf2_d1"),
])
def test_good_case_builds(tmp_path, capsys, text, name):
    rc, err, out = run(tmp_path, text, capsys)
    assert rc == 0, err
    assert files(out) == [f"gds/{name}.gds", f"lef/{name}.lef", f"spice/{name}.spice"]


@pytest.mark.parametrize("text, words", [
    (None, ["no such file"]),
    ("primitive = diffpair\n", ["not valid TOML"]),
    ("\x00\x01", ["not valid TOML"]),
    (GOOD.replace('"diffpair"', '"nokit"'), ["primitive", "nokit"]),
    (GOOD.replace("dummies = 1\n", ""), ["missing", "dummies"]),
    (GOOD + "nf = 2\n", ["unknown", "nf"]),
    (GOOD.replace('"nfet_01v8_lvt"', '"nokit"'), ["device", "nokit"]),
    (GOOD.replace("w_um = 1.0", "w_um = 0.415"), ["w_um", "0.415", "0.42"]),
    (GOOD.replace("l_um = 0.5", "l_um = 0.145"), ["l_um", "0.145", "0.15"]),
    (GOOD.replace("fingers = 2", "fingers = 3"), ["fingers", "3", "even"]),
    (GOOD.replace("fingers = 2", "fingers = 0"), ["fingers", "0"]),
    (GOOD.replace("dummies = 1", "dummies = 0"), ["dummies", "0", "at least 1"]),
    (GOOD.replace("w_um = 1.0", 'w_um = "1.0"'), ["w_um", "number"]),
    (GOOD.replace('"nfet_01v8_lvt"', '"nokit_nfet"'), ["device", "nokit_nfet"]),
    (PFET.replace("l_um = 0.5", "l_um = 0.15"), ["l_um", "0.15", "used at L >= 0.35 um"]),
    (PFET.replace("w_um = 1.0", "w_um = 0.415"), ["w_um", "0.415", "0.42"]),
    (NATIVE.replace("w_um = 1.0", "w_um = 5.0"), ["w_um = 5.0", "l_um = 0.5", "(10, 0.5)"]),
    (NATIVE.replace("l_um = 0.5", "l_um = 0.9"), ["w_um = 1.0", "l_um = 0.9", "(1, 0.6)"]),
])
def test_bad_case_fails_and_writes_nothing(tmp_path, capsys, text, words):
    rc, err, out = run(tmp_path, text, capsys)
    assert rc != 0
    for w in words:
        assert w in err, err
    assert not out.exists() or files(out) == []


def test_failed_write_leaves_good_files_untouched(tmp_path, capsys, monkeypatch):
    rc, err, out = run(tmp_path, GOOD, capsys)
    assert rc == 0
    before = {f: (out / f).read_bytes() for f in files(out)}

    def broken(self):
        raise ValueError("deliberate failure while writing the LEF")
    monkeypatch.setattr("brequa.cell.Cell.lef_text", broken)
    rc, err, _ = run(tmp_path, GOOD, capsys)
    assert rc != 0 and "deliberate failure" in err
    assert {f: (out / f).read_bytes() for f in files(out)} == before   # no temp file left either


def test_cli_module_exit_code(tmp_path):
    import subprocess
    import sys
    case = tmp_path / "bad.toml"
    case.write_text(GOOD.replace("fingers = 2", "fingers = 3"))
    r = subprocess.run([sys.executable, "-m", "brequa.cli", "build", str(case), "--out", str(tmp_path / "o")],
                       capture_output=True, text=True, cwd=pathlib.Path(__file__).parent.parent)
    assert r.returncode != 0 and "fingers = 3" in r.stderr
    assert not (tmp_path / "o").exists()
