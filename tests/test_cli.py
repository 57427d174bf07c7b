# ==============================================================================
# test_cli.py
# brequa build: good, bad and mixed cases
# ==============================================================================
import pathlib
import subprocess
import sys

import pytest

from brequa import cli
from brequa.cell import Cell

ROOT = pathlib.Path(__file__).resolve().parent.parent

GOOD = """primitive = "diffpair"
device = "nfet_01v8_lvt"
w_um = 1.0
l_um = 0.5
fingers = 2
dummies = 1
"""
GOOD_CELL = "diffpair_nlvt_w1p0_l0p5_nf2_d1"
PFET      = GOOD.replace('"nfet_01v8_lvt"', '"pfet_01v8_lvt"')
NATIVE    = GOOD.replace('"nfet_01v8_lvt"', '"nfet_03v3_nvt"')
RING      = """primitive = "guardring"
kind = "dnw"
device = "nfet_01v8_lvt"
w_um = 1.0
l_um = 0.5
fingers = 2
"""
MIRROR    = """primitive = "mirror"
device = "nfet_01v8_lvt"
w_um = 1.0
l_um = 1.0
ratios = [1, 2]
fingers = 2
dummies = 1
"""
CASCODE   = MIRROR + """cascode_w_um = 1.0
cascode_l_um = 0.5
bias = "device"
bias_w_um = 0.5
bias_l_um = 4.0
bias_fingers = 2
"""
TGATE     = """primitive = "tgate"
n_w_um = 1.0
n_l_um = 0.15
n_fingers = 2
p_w_um = 2.0
p_l_um = 0.35
p_fingers = 2
"""

# Three good cases of different cells, and a bad one
MIXED = {
    "a.toml":   (GOOD, GOOD_CELL),
    "b.toml":   (GOOD.replace("fingers = 2", "fingers = 4"), "diffpair_nlvt_w1p0_l0p5_nf4_d1"),
    "c.toml":   (GOOD.replace("w_um = 1.0", "w_um = 2.0"), "diffpair_nlvt_w2p0_l0p5_nf2_d1"),
    "bad.toml": (GOOD.replace("fingers = 2", "fingers = 3"), None),
}


def files(out):
    return sorted(str(p.relative_to(out)) for p in pathlib.Path(out).rglob("*") if p.is_file())


def cell_files(name):
    return [f"gds/{name}.gds", f"lef/{name}.lef", f"spice/{name}.spice"]


def run(tmp_path, text, capsys, name="case.toml"):
    case = tmp_path / name
    if text is not None:
        case.write_text(text)
    out = tmp_path / "out"
    rc = cli.main(["build", str(case), "--out", str(out)])
    return rc, capsys.readouterr().err, out


def run_many(tmp_path, names, capsys):
    for name in names:
        (tmp_path / name).write_text(MIXED[name][0])
    out = tmp_path / "out"
    rc = cli.main(["build", *(str(tmp_path / name) for name in names), "--out", str(out)])
    captured = capsys.readouterr()
    return rc, captured.out, captured.err, out


# ------------------------------------------------------------------------------
# One case
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, name", [
    (GOOD,   GOOD_CELL),
    (PFET,   "diffpair_plvt_w1p0_l0p5_nf2_d1"),
    (NATIVE, "diffpair_nnvt_w1p0_l0p5_nf2_d1"),
    (GOOD + "rows = 1\n", GOOD_CELL),
    (GOOD + "rows = 2\n", "diffpair_nlvt_w1p0_l0p5_nf2_d1_r2"),
    (RING, "guardring_dnw_nlvt_w1p0_l0p5_nf2"),
    (RING + "contact_rows = 2\nring_w_um = 1.0\n", "guardring_dnw_nlvt_w1p0_l0p5_nf2_c2_rw1p0"),
    (MIRROR, "mirror_nlvt_w1p0_l1p0_k1x2_nf2_d1"),
    (MIRROR + "rows = 2\n", "mirror_nlvt_w1p0_l1p0_k1x2_nf2_d1_r2"),
    (CASCODE, "mirror_nlvt_w1p0_l1p0_k1x2_nf2_d1_c1p0x0p5_b0p5x4p0x2"),
    (MIRROR + 'cascode_w_um = 1.0\ncascode_l_um = 0.5\nbias = "port"\n',
     "mirror_nlvt_w1p0_l1p0_k1x2_nf2_d1_c1p0x0p5_bp"),
    (TGATE, "tgate_nlvt_w1p0_l0p15_nf2_plvt_w2p0_l0p35_nf2"),
    (TGATE.replace("fingers = 2", "fingers = 1") + 'dummy = "width"\n',
     "tgate_nlvt_w1p0_l0p15_nf1_plvt_w2p0_l0p35_nf1_dw"),
])
def test_good_case_builds(tmp_path, capsys, text, name):
    rc, err, out = run(tmp_path, text, capsys)
    assert rc == 0, err
    assert files(out) == cell_files(name)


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
    (GOOD + "rows = 3\n", ["rows = 3", "two"]),
    (GOOD + "rows = 0\n", ["rows = 0"]),
    (GOOD + 'rows = "2"\n', ["rows", "integer"]),
    (RING.replace('kind = "dnw"\n', ""), ["missing", "kind"]),
    (RING.replace('"dnw"', '"nokit"'), ["kind", "nokit"]),
    (RING.replace('"dnw"', '"nwell"'), ["nfet_01v8_lvt", "nwell", "pfet_01v8_lvt"]),
    (RING + "contact_rows = 5\n", ["contact_rows = 5"]),
    (RING + "ring_w_um = 0.285\n", ["ring_w_um = 0.285", "0.29"]),
    (RING + "dummies = 1\n", ["unknown", "dummies"]),
    (MIRROR.replace("ratios = [1, 2]\n", ""), ["missing", "ratios"]),
    (MIRROR.replace("[1, 2]", "[1, 0]"), ["ratios", "[1, 0]"]),
    (MIRROR.replace("[1, 2]", "[1, -2]"), ["ratios", "[1, -2]"]),
    (MIRROR.replace("[1, 2]", "[1, 2.5]"), ["ratios", "2.5", "integer"]),
    (MIRROR.replace("[1, 2]", '"1:2"'), ["ratios", "'1:2'"]),
    (MIRROR.replace("[1, 2]", "[2, 3]").replace("fingers = 2", "fingers = 1"), ["2:3", "holds it"]),
    (MIRROR.replace('"nfet_01v8_lvt"', '"nfet_03v3_nvt"').replace("l_um = 1.0", "l_um = 0.5"),
     ["nfet_03v3_nvt", "native"]),
    (MIRROR.replace('"nfet_01v8_lvt"', '"nokit_nfet"'), ["device", "nokit_nfet"]),
    (MIRROR.replace("l_um = 1.0", "l_um = 20.005"), ["l_um", "20.005"]),
    (CASCODE.replace("cascode_l_um = 0.5", "cascode_l_um = 0.145"), ["cascode_l_um", "0.145"]),
    (CASCODE.replace("bias_w_um = 0.5", "bias_w_um = 2.0"), ["bias_w_um = 2.0", "no wider"]),
    (CASCODE.replace("bias_fingers = 2", "bias_fingers = 3"), ["bias_fingers = 3", "even"]),
    (CASCODE.replace('"nfet_01v8_lvt"', '"nokit_nfet"'), ["device", "nokit_nfet"]),
    (CASCODE.replace('"device"', '"port"'), ["bias = 'port'", "bias_w_um"]),
    (CASCODE + "cascode_rows = 2\n", ["unknown", "cascode_rows"]),
    (TGATE.replace("p_l_um = 0.35", "p_l_um = 0.3"), ["p_l_um = 0.3", "L >= 0.35"]),
    (TGATE + 'nfet = "nfet_03v3_nvt"\n', ["nfet_03v3_nvt", "native"]),
    (TGATE + 'nfet = "nokit_nfet"\n', ["nokit_nfet", "unknown"]),
    (TGATE.replace("n_w_um = 1.0", "n_w_um = 1.002"), ["n_w_um = 1.002", "grid"]),
    (TGATE.replace("n_fingers = 2", "n_fingers = 3"), ["n_fingers = 3", "even"]),
    (TGATE.replace("n_w_um = 1.0", "n_w_um = 1.005") + 'dummy = "width"\n',
     ["n_w_um = 1.005", "exactly half"]),
    (TGATE.replace("p_fingers = 2\n", ""), ["missing", "p_fingers"]),
    (TGATE + "fingers = 2\n", ["unknown", "fingers"]),
])
def test_bad_case_fails_and_writes_nothing(tmp_path, capsys, text, words):
    rc, err, out = run(tmp_path, text, capsys)
    assert rc != 0
    for w in words:
        assert w in err, err
    assert "case.toml" in err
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
    case = tmp_path / "bad.toml"
    case.write_text(GOOD.replace("fingers = 2", "fingers = 3"))
    r = subprocess.run([sys.executable, "-m", "brequa.cli", "build", str(case), "--out", str(tmp_path / "o")],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0 and "fingers = 3" in r.stderr
    assert not (tmp_path / "o").exists()


# ------------------------------------------------------------------------------
# Several cases in one call
# ------------------------------------------------------------------------------

def test_several_cases_build_in_one_call(tmp_path, capsys):
    names = ["a.toml", "b.toml", "c.toml"]
    rc, stdout, err, out = run_many(tmp_path, names, capsys)
    assert rc == 0, err
    assert files(out) == sorted(f for name in names for f in cell_files(MIXED[name][1]))
    for name in names:
        assert f"{name}: {MIXED[name][1]}" in stdout


@pytest.mark.parametrize("names", [
    ["bad.toml", "a.toml", "b.toml"],
    ["a.toml", "bad.toml", "b.toml"],
    ["a.toml", "b.toml", "bad.toml"],
], ids=["bad first", "bad between", "bad last"])
def test_bad_case_among_good_fails_and_names_it(tmp_path, capsys, names):
    rc, stdout, err, out = run_many(tmp_path, names, capsys)
    assert rc != 0
    errors = [line for line in err.splitlines() if line.startswith("brequa: error:")]
    assert len(errors) == 1 and "bad.toml" in errors[0] and "fingers = 3" in errors[0], err
    assert "1 of 3 cases failed" in err

    # The good cases are written whole, the bad one not at all.
    good = [name for name in names if name != "bad.toml"]
    assert files(out) == sorted(f for name in good for f in cell_files(MIXED[name][1]))


def test_failed_write_among_good_leaves_no_half_file(tmp_path, capsys, monkeypatch):
    real_lef_text = Cell.lef_text

    def broken_for_b(self):
        if self.name == MIXED["b.toml"][1]:
            raise OSError("deliberate failure while writing the LEF of b")
        return real_lef_text(self)
    monkeypatch.setattr("brequa.cell.Cell.lef_text", broken_for_b)

    names = ["a.toml", "b.toml", "c.toml"]
    rc, stdout, err, out = run_many(tmp_path, names, capsys)
    assert rc != 0
    assert "b.toml" in err and "deliberate failure" in err
    assert files(out) == sorted(cell_files(MIXED["a.toml"][1]) + cell_files(MIXED["c.toml"][1]))


def test_entry_point_with_a_bad_case_among_good(tmp_path):
    for name in ("a.toml", "bad.toml"):
        (tmp_path / name).write_text(MIXED[name][0])
    out = tmp_path / "o"
    brequa = pathlib.Path(sys.executable).with_name("brequa")
    r = subprocess.run([str(brequa), "build", str(tmp_path / "a.toml"), str(tmp_path / "bad.toml"),
                        "--out", str(out)], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0
    assert "bad.toml" in r.stderr and "fingers = 3" in r.stderr
    assert files(out) == cell_files(GOOD_CELL)
