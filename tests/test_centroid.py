# ==============================================================================
# test_centroid.py
# The centroid check on drawn pairs and bad files
# ==============================================================================
import pathlib
import shutil
import subprocess
import sys
from fractions import Fraction

import klayout.db as kdb
import pytest

from brequa import cli, tech
from brequa.primitives import diffpair, mirror
from brequa.verify import centroid

T = tech
ROOT = pathlib.Path(__file__).resolve().parent.parent

# synthetic pair, in nm (one database unit)
W_NM     = 1000
L_NM     = 150
PITCH_NM = 500
END_NM   = 400
CUT_NM   = 170

# region nets left to right, the outer ends included
NETS = {
    "dABBAd": "s da s db s da s",
    "dBAABd": "s db s da s db s",
    "dAAd":   "s s da s s",
    "dABBA":  "s da s db s da",
}
GATES = {"A": "ga", "B": "gb"}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, name, transpose=False):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.transpose = transpose

    def box(self, layer, x0, y0, x1, y1):
        if self.transpose:
            x0, y0, x1, y1 = y0, x0, y1, x1
        self.top.shapes(self.layout.layer(*T.LAYERS[layer])).insert(kdb.Box(x0, y0, x1, y1))

    def stack(self, cx, cy, net):
        """licon, li1, mcon and met1 over one spot, and the net's label on met1."""
        x0, y0 = cx - CUT_NM // 2, cy - CUT_NM // 2
        for layer in ("licon", "li1", "mcon", "met1"):
            self.box(layer, x0, y0, x0 + CUT_NM, y0 + CUT_NM)
        if net:
            x, y = (cy, cx) if self.transpose else (cx, cy)
            self.top.shapes(self.layout.layer(*T.LABEL["met1"])).insert(kdb.Text(net, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def pair(path, row="dABBAd", shift=None, transpose=False, unlabelled=(), open_end=False, name=None):
    """A row of fingers on one diffusion strip: A on a top poly bar, B on a bottom one, each
    dummy wired down to the tap. `shift` moves fingers by index, in nm, and `open_end` stops
    the diffusion halfway across the last finger."""
    shift = shift or {}
    drawing = Drawing(name or f"pair_{row}", transpose)
    xs = [END_NM + i * PITCH_NM + shift.get(i, 0) for i in range(len(row))]
    diff_x1 = xs[-1] + L_NM // 2 if open_end else xs[-1] + L_NM + END_NM
    drawing.box("diff", 0, 0, diff_x1, W_NM)

    # source and drain contacts
    edges = [0] + [x for x0 in xs for x in (x0, x0 + L_NM)] + [diff_x1]
    nets = NETS[row].split()
    for j, net in enumerate(nets):
        if open_end and j == len(nets) - 1:
            break
        drawing.stack((edges[2 * j] + edges[2 * j + 1]) // 2, W_NM // 2, net)

    # tap strip below, labelled b
    drawing.box("tap", 0, -1800, diff_x1, -1500)
    drawing.box("li1", 0, -1800, diff_x1, -1500)
    drawing.stack(diff_x1 // 2, -1650, "b")

    # fingers, gate bars and dummies
    for side, (y0, y1) in (("A", (W_NM + 300, W_NM + 600)), ("B", (-600, -300))):
        xs_side = [x for x, label in zip(xs, row) if label == side]
        if not xs_side:
            continue
        drawing.box("poly", xs_side[0], y0, xs_side[-1] + L_NM, y1)
        net = GATES[side]
        drawing.stack((xs_side[0] + xs_side[-1] + L_NM) // 2, (y0 + y1) // 2,
                      None if net in unlabelled else net)
    for x, label in zip(xs, row):
        if label == "A":
            drawing.box("poly", x, -130, x + L_NM, W_NM + 600)
        elif label == "B":
            drawing.box("poly", x, -600, x + L_NM, W_NM + 130)
        else:
            drawing.box("poly", x, -700, x + L_NM, W_NM + 130)
            drawing.box("poly", x, -1000, x + CUT_NM, -700)
            drawing.box("licon", x, -1000, x + CUT_NM, -1000 + CUT_NM)
            drawing.box("li1", x, -1600, x + CUT_NM, -1000 + CUT_NM)
    return drawing.write(path)


def check(path):
    lines = []
    status = centroid.run([str(path)], out=lines.append)
    return status, lines


def misses(lines):
    return [line for line in lines if line.startswith("centroid: FAIL")]


# ------------------------------------------------------------------------------
# Spread at the grid step
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("transpose", [False, True], ids=["x", "y"])
def test_one_grid_step_fails(tmp_path, transpose):
    axis = "y" if transpose else "x"
    status, lines = check(pair(tmp_path / "p.gds", shift={4: 10}, transpose=transpose))
    assert status == 1
    assert misses(lines) == [f"centroid: FAIL pair_dABBAd group {{ga,gb}}: spread {axis} 5.0 nm >= 5 nm",
                             "centroid: FAIL (1 of 1 cell)"]


@pytest.mark.parametrize("transpose, shift_nm, spread", [
    (False, 5, "x 2.5 nm, y 0.0 nm"), (True, 5, "x 0.0 nm, y 2.5 nm"), (False, 9, "x 4.5 nm, y 0.0 nm"),
], ids=["x", "y", "x-under"])
def test_under_one_step_passes(tmp_path, transpose, shift_nm, spread):
    status, lines = check(pair(tmp_path / "p.gds", shift={4: shift_nm}, transpose=transpose))
    assert status == 0
    assert f"centroid: pass pair_dABBAd group {{ga,gb}}: spread {spread} < 5 nm" in lines
    assert lines[-1] == "centroid: PASS (1 cell)"


def test_equal_centroids_pass(tmp_path):
    status, lines = check(pair(tmp_path / "p.gds"))
    assert status == 0
    assert lines[-2:] == ["centroid: pass pair_dABBAd group {ga,gb}: spread x 0.0 nm, y 0.0 nm < 5 nm",
                          "centroid: PASS (1 cell)"]
    assert "pair_dABBAd: gates 6, dummies 2" in lines


@pytest.mark.parametrize("step_nm", [0, 10], ids=["pass", "fail"])
def test_order_of_a_and_b(tmp_path, step_nm):
    ab = centroid.read_cell(pair(tmp_path / "ab.gds", "dABBAd", shift={4: step_nm}))
    ba = centroid.read_cell(pair(tmp_path / "ba.gds", "dBAABd", shift={4: step_nm}))
    spreads = [[cell.groups[0].spread, cell.groups[0].centroid] for cell in (ab, ba)]
    assert spreads[0] == spreads[1]
    assert spreads[0][0][0] * ab.nm_per_dbu == step_nm // 2
    verdicts = [centroid.verdicts(cell)[1] for cell in (ab, ba)]
    assert verdicts == [step_nm == 0] * 2

    # the moved finger is A's in one and B's in the other
    moved = [{device.gate: device.centroid for device in cell.groups[0].devices} for cell in (ab, ba)]
    assert moved[0]["ga"] == moved[1]["gb"] and moved[0]["gb"] == moved[1]["ga"]


# ------------------------------------------------------------------------------
# Cells that stop the check (the files that stop it are in test_gds.py)
# ------------------------------------------------------------------------------

def test_no_gate(tmp_path):
    drawing = Drawing("bare")
    drawing.box("diff", 0, 0, 1000, 1000)
    drawing.box("poly", 0, 2000, 1000, 2200)
    assert check(drawing.write(tmp_path / "bare.gds"))[1][0] == \
        "centroid: FAIL bare: no gate found (poly over diff)"


def test_unlabelled_gate(tmp_path):
    status, lines = check(pair(tmp_path / "p.gds", unlabelled=("gb",)))
    assert status == 1
    found = misses(lines)
    assert len(found) == 3 and found[-1] == "centroid: FAIL (1 of 1 cell)"
    assert all("carries no label" in line and line.startswith("centroid: FAIL pair_dABBAd: gate at")
               for line in found[:2])


def test_lone_device(tmp_path):
    status, lines = check(pair(tmp_path / "p.gds", "dAAd"))
    assert status == 1
    assert misses(lines) == ["centroid: FAIL pair_dAAd: device ga (da, s) has no partner",
                             "centroid: FAIL (1 of 1 cell)"]


def test_gate_on_diffusion_end(tmp_path):
    status, lines = check(pair(tmp_path / "p.gds", "dABBA", open_end=True))
    assert status == 1
    assert misses(lines)[0].startswith("centroid: FAIL pair_dABBA: gate ga at")
    assert misses(lines)[0].endswith(": s/d neighbours 1, not 2")


# ------------------------------------------------------------------------------
# Built cells against a hand count
# ------------------------------------------------------------------------------

def hand_centroids(path, rows, l_um):
    """Finger count and gate centroid in nm of each letter of the pattern, from the rules
    that mos.py draws to and each row's diffusion."""
    nm = T.GRID_NM
    l_nm = T.to_grid(l_um) * nm
    pitch_nm = l_nm + (2 * T.LICON_GATE_SPACE + T.LICON) * nm                   # licon.11, licon.1
    outer_nm = max(T.DIFF_OVER_GATE,                                            # poly.7
                   T.LICON_GATE_SPACE + T.LICON + T.LICON_DIFF_ENC) * nm        # licon.11, .1, .5a

    # each row's diffusion, bottom first, as the origin of its fingers
    layout = kdb.Layout()
    layout.read(str(path))
    diff = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*T.LAYERS["diff"]))).merged()
    boxes = sorted((polygon.bbox() for polygon in diff.each()), key=lambda box: box.bottom)
    assert len(boxes) == len(rows)

    where = {}
    for labels, box in zip(rows, boxes):
        for i, item in enumerate(labels):
            where.setdefault(item, []).append((box.left + outer_nm + i * pitch_nm + Fraction(l_nm, 2),
                                               Fraction(box.bottom + box.top, 2)))
    return {item: (len(points), [sum(p[axis] for p in points) / len(points) for axis in (0, 1)])
            for item, points in where.items() if item != "d"}


def built(tmp_path, case):
    case = ROOT / "tests" / "cases" / f"{case}.toml"
    name = cli.build_case(case, tmp_path)
    _, params = cli.load_case(case)
    return tmp_path / "gds" / f"{name}.gds", params


@pytest.mark.parametrize("case", ["diffpair_nlvt_w5_l1_nf8", "diffpair_nnvt_w4_l0p5_nf8_r2",
                                  "diffpair_plvt_w2_l0p5_nf2_r2"])
def test_built_pair_by_hand(tmp_path, case):
    path, params = built(tmp_path, case)
    rows = diffpair.pattern(params["fingers"], params["dummies"], params["rows"])
    hand = hand_centroids(path, rows, params["l_um"])

    cell = centroid.read_cell(str(path))
    assert len(cell.groups) == 1
    devices = {device.gate: device for device in cell.groups[0].devices}
    assert sorted(devices) == ["ga", "gb"]
    for gate, label in (("ga", "A"), ("gb", "B")):
        fingers, point = hand[label]
        assert devices[gate].fingers == params["fingers"] == fingers
        assert [c * cell.nm_per_dbu for c in devices[gate].centroid] == point


@pytest.mark.parametrize("case", ["mirror_nlvt_w1_l1_k1x2x4_nf2", "mirror_nlvt_w1_l1_k1x2_nf2_r2"])
def test_built_mirror_is_one_group_by_hand(tmp_path, case):
    """The reference and every output share the gate and the source, so they form one group,
    each device found by its drain."""
    path, params = built(tmp_path, case)
    ratios = params["ratios"]
    rows = mirror.pattern(ratios, params["fingers"], params["dummies"], params["rows"])
    hand = hand_centroids(path, rows, params["l_um"])

    cell = centroid.read_cell(str(path))
    assert len(cell.groups) == 1
    devices = {device.sd: device for device in cell.groups[0].devices}
    assert len(devices) == len(ratios)
    for (letter, net), r in zip(mirror.drains(ratios).items(), ratios):
        device = devices[frozenset((net, "s"))]
        fingers, point = hand[letter]
        assert device.gate == "ref"
        assert device.fingers == r * params["fingers"] == fingers
        assert [c * cell.nm_per_dbu for c in device.centroid] == point


def patched_build(tmp_path, fault, case):
    """Build one case from a copy of the package with tests/faults/FAULT.patch applied;
    returns the GDS written."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "brequa", copy / "brequa", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    case = ROOT / "tests" / "cases" / f"{case}.toml"
    run = subprocess.run([sys.executable, "-m", "brequa.cli", "build", str(case), "--out", "out"],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return next((copy / "out" / "gds").glob("*.gds"))


def test_mirror_pair_swap_fails(tmp_path):
    """tests/faults/mirror_swap.patch, applied to a copy of the package, moves one output pair
    off the middle; the netlist follows, so only this check can see it."""
    status, lines = check(patched_build(tmp_path, "mirror_swap", "mirror_nlvt_w1_l1_k1x2x4_nf2"))
    assert status == 1
    assert len(misses(lines)) == 2, lines
    assert "group {ref}: spread x" in misses(lines)[0]
    assert lines[-1] == "centroid: FAIL (1 of 1 cell)"


def test_cascode_bias_shift_fails(tmp_path):
    """tests/faults/cascode_bias_shift.patch, applied to a copy of the package, moves the
    right bias half 10 nm out; the bias device joins the cascodes through the gate cb, so its
    centroid 5 nm off theirs fails that group, and the mirror group still passes."""
    status, lines = check(patched_build(tmp_path, "cascode_bias_shift",
                                        "mirror_nlvt_w2_l1_k1x1_nf2_c2x0p5_b1x4"))
    assert status == 1
    name = "mirror_nlvt_w2p0_l1p0_k1x1_nf2_d1_c2p0x0p5_b1p0x4p0x2"
    assert misses(lines) == [f"centroid: FAIL {name} group {{cb}}: spread x 5.0 nm >= 5 nm",
                             "centroid: FAIL (1 of 1 cell)"]
    assert any(line.startswith(f"centroid: pass {name} group {{ref}}") for line in lines)


def test_separate_strips_are_not_one_group(tmp_path):
    """Two devices on strips of their own, sharing only the source net, are not matched by
    position, so each is a device with no partner. Sharing a diffusion region or a gate net
    is what makes a group; a cascode and the mirror device under it share only a net."""
    drawing = Drawing("strips")
    for k, (gate, drain) in enumerate((("ga", "da"), ("gb", "db"))):
        y = k * 4000
        drawing.box("diff", 0, y, 2 * END_NM + L_NM, y + W_NM)
        drawing.box("poly", END_NM, y - 130, END_NM + L_NM, y + W_NM + 600)
        drawing.box("poly", END_NM, y + W_NM + 300, END_NM + L_NM + 400, y + W_NM + 600)
        drawing.stack(END_NM + L_NM + 300, y + W_NM + 450, gate)
        drawing.stack(END_NM // 2, y + W_NM // 2, "s")
        drawing.stack(END_NM + L_NM + END_NM // 2, y + W_NM // 2, drain)
    status, lines = check(drawing.write(tmp_path / "strips.gds"))
    assert status == 1
    assert misses(lines) == ["centroid: FAIL strips: device ga (da, s) has no partner",
                             "centroid: FAIL strips: device gb (db, s) has no partner",
                             "centroid: FAIL (1 of 1 cell)"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_cli(tmp_path):
    good = pair(tmp_path / "good.gds", name="good_pair")
    bad = pair(tmp_path / "bad.gds", shift={4: 10}, name="bad_pair")

    def run(*paths):
        return subprocess.run([sys.executable, "-m", "brequa.cli", "centroid", *paths], cwd=ROOT,
                              capture_output=True, text=True)

    both = run(good, bad)
    assert both.returncode == 1
    assert both.stdout.splitlines()[-2:] == [
        "centroid: FAIL bad_pair group {ga,gb}: spread x 5.0 nm >= 5 nm", "centroid: FAIL (1 of 2 cells)"]
    assert "centroid: pass good_pair group {ga,gb}" in both.stdout
    alone = run(good)
    assert alone.returncode == 0 and alone.stdout.splitlines()[-1] == "centroid: PASS (1 cell)"
