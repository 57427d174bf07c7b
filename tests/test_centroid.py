# ==============================================================================
# test_centroid.py
# The centroid check on drawn pairs and bad files
# ==============================================================================
import pathlib
import subprocess
import sys
from fractions import Fraction

import klayout.db as kdb
import pytest

from brequa import cli, tech
from brequa.primitives import diffpair, mimarray, mirror, resarray
from brequa.verify import centroid
from patched import patched_build, patched_builds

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

# synthetic resistor array, in nm
RES_W_NM     = 1000
RES_L_NM     = 4000
RES_HEAD_NM  = 600
RES_PITCH_NM = 1500

# synthetic MIM array, in nm
CAP_NM       = 2000
CAP_PITCH_NM = 4000
PLATE_NM     = 140
TAB_NM       = 430
VIA3_NM      = 200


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


def resistors(path, row="dABBAd", ends=None, shift=None, joints=(), widths=None, pitch=RES_PITCH_NM,
              transpose=False, heads=True, name=None):
    """A row of vertical poly strips, each body under polyres between a head below and a head
    above. A letter's unit has its ends labelled x1 below and x2 above, a dummy ('d') has both
    heads strapped on met1 and labelled b, and a '.' leaves its place empty. `ends` sets a
    unit's two labels (None for none), `joints` = (index, 'bot' or 'top') joins that head of a
    unit to the next unit's on met1, and `heads=False` leaves out every top head."""
    ends = ends or {}
    shift = shift or {}
    widths = widths or {}
    drawing = Drawing(name or f"res_{row}", transpose)
    centres = []
    for i, letter in enumerate(row):
        x = i * pitch + shift.get(i, 0)
        w = widths.get(i, RES_W_NM)
        cx = x + w // 2
        centres.append(cx)
        if letter == ".":
            continue
        drawing.box("poly", x, -RES_HEAD_NM, x + w, RES_L_NM + (RES_HEAD_NM if heads else 0))
        drawing.box("polyres", x, 0, x + w, RES_L_NM)
        if letter == "d":
            bottom, top = "b", None
            drawing.box("met1", cx - CUT_NM // 2, -RES_HEAD_NM // 2 - CUT_NM // 2,
                        cx + CUT_NM // 2, RES_L_NM + RES_HEAD_NM // 2 + CUT_NM // 2)
        else:
            bottom, top = ends.get(i, (f"{letter.lower()}1", f"{letter.lower()}2"))
        drawing.stack(cx, -RES_HEAD_NM // 2, bottom)
        if heads:
            drawing.stack(cx, RES_L_NM + RES_HEAD_NM // 2, top)
    for i, side in joints:
        y = -RES_HEAD_NM // 2 if side == "bot" else RES_L_NM + RES_HEAD_NM // 2
        drawing.box("met1", centres[i] - CUT_NM // 2, y - CUT_NM // 2, centres[i + 1] + CUT_NM // 2,
                    y + CUT_NM // 2)
    return drawing.write(path)


def mims(path, rows=("dddd", "dABd", "dBAd", "dddd"), shift=None, widths=None, shared_top=True,
         plates=None, unlabelled=(), tops=None, tab_vias=(), name=None):
    """An array of MIM units, rows from the bottom, each a capm over its met3 plate with a via3
    field up to met4. A letter's unit has its bottom label x_bot on the met3 tab below the capm
    and its top label on the met4, `top` or x_top. A dummy ('d') is unlabelled, with a via3 in
    its tab that joins its met4 to its own met3, and a '.' leaves its place empty. Units are
    keyed (row, column): `shift` moves a unit by (dx, dy), `widths` sets its capm width,
    `plates` draws its met3 as "none" or as "part" of the capm, `unlabelled` leaves out its
    bottom label, `tops` sets its top label and `tab_vias` gives it a dummy's tab via3."""
    shift = shift or {}
    widths = widths or {}
    plates = plates or {}
    tops = tops or {}
    drawing = Drawing(name or "mim_" + "_".join(rows))
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            if letter == ".":
                continue
            dx, dy = shift.get((r, c), (0, 0))
            x0, y0 = c * CAP_PITCH_NM + dx, r * CAP_PITCH_NM + dy
            x1, y1 = x0 + widths.get((r, c), CAP_NM), y0 + CAP_NM
            cx = (x0 + x1) // 2
            drawing.box("capm", x0, y0, x1, y1)
            plate = plates.get((r, c))
            if plate == "part":
                drawing.box("met3", x0 - PLATE_NM, y0 - TAB_NM, cx, y1 + PLATE_NM)
            elif plate is None:
                drawing.box("met3", x0 - PLATE_NM, y0 - TAB_NM, x1 + PLATE_NM, y1 + PLATE_NM)
            for vx in (x0 + 400, x1 - 600):
                for vy in (y0 + 400, y1 - 600):
                    drawing.box("via3", vx, vy, vx + VIA3_NM, vy + VIA3_NM)
            drawing.box("met4", x0, y0, x1, y1)
            if letter == "d" or (r, c) in tab_vias:
                drawing.box("via3", x0 + 400, y0 - 340, x0 + 400 + VIA3_NM, y0 - 140)
                drawing.box("met4", x0 + 335, y0 - 405, x1, y0)
            if letter == "d":
                continue
            x = letter.lower()
            top = tops.get((r, c), "top" if shared_top else f"{x}_top")
            labels = [("met4", top, (cx, (y0 + y1) // 2))]
            if (r, c) not in unlabelled:
                labels.append(("met3", f"{x}_bot", (cx, y0 - TAB_NM // 2)))
            for metal, text, (lx, ly) in labels:
                drawing.top.shapes(drawing.layout.layer(*T.LABEL[metal])).insert(kdb.Text(text, lx, ly))
    return drawing.write(path)


def assert_exchanged(cells, step_nm, spread_nm):
    """Two readings of one array with a and b exchanged: the same spread in x and the same
    verdict, and each centroid where the other's was."""
    assert cells[0].groups[0].spread == cells[1].groups[0].spread
    assert cells[0].groups[0].spread[0] * cells[0].nm_per_dbu == spread_nm
    assert [centroid.verdicts(cell)[1] for cell in cells] == [step_nm == 0] * 2
    found = [{device.gate: (device.fingers, device.centroid) for device in cell.groups[0].devices}
             for cell in cells]
    assert found[0]["a"] == found[1]["b"] and found[0]["b"] == found[1]["a"]


def check(*paths):
    lines = []
    status = centroid.run([str(path) for path in paths], out=lines.append)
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
# Resistor arrays
# ------------------------------------------------------------------------------

def test_resistor_array_passes(tmp_path):
    status, lines = check(resistors(tmp_path / "r.gds"))
    assert status == 0
    assert lines == [
        "res_dABBAd: resistor units 6, dummies 2",
        "  output                     units        x um        y um    dx nm    dy nm",
        "  a (a1, a2)                     2      4.2500      2.0000      0.0      0.0",
        "  b (b1, b2)                     2      4.2500      2.0000      0.0      0.0",
        "  group {a,b} spread                                            0.0      0.0",
        "centroid: pass res_dABBAd group {a,b}: spread x 0.0 nm, y 0.0 nm < 5 nm",
        "centroid: PASS (1 cell)"]


@pytest.mark.parametrize("transpose", [False, True], ids=["x", "y"])
def test_resistor_unit_moved_one_grid_step(tmp_path, transpose):
    """Output a's one unit at the centre of b's two, moved by 5 nm."""
    axis = "y" if transpose else "x"
    status, lines = check(resistors(tmp_path / "r.gds", "dBABd", shift={2: 5}, transpose=transpose))
    assert status == 1
    assert misses(lines) == [f"centroid: FAIL res_dBABd group {{a,b}}: spread {axis} 5.0 nm >= 5 nm",
                             "centroid: FAIL (1 of 1 cell)"]


@pytest.mark.parametrize("shift_nm, spread", [(5, "2.5"), (9, "4.5"), (10, None)])
def test_resistor_unit_of_two_moved(tmp_path, shift_nm, spread):
    """One of a's two units moved: half the step shows in a's centroid."""
    status, lines = check(resistors(tmp_path / "r.gds", shift={4: shift_nm}))
    if spread is None:
        assert status == 1
        assert misses(lines)[0] == "centroid: FAIL res_dABBAd group {a,b}: spread x 5.0 nm >= 5 nm"
        return
    assert status == 0
    assert f"centroid: pass res_dABBAd group {{a,b}}: spread x {spread} nm, y 0.0 nm < 5 nm" in lines


def test_resistor_units_swapped(tmp_path):
    status, lines = check(resistors(tmp_path / "r.gds", "dBABAd"))
    assert status == 1
    assert misses(lines) == ["centroid: FAIL res_dBABAd group {a,b}: spread x 1500.0 nm >= 5 nm",
                             "centroid: FAIL (1 of 1 cell)"]


@pytest.mark.parametrize("rows, moved, step_nm, spread_nm", [
    (("dABBAd", "dBAABd"), 4, 0, 0), (("dABBAd", "dBAABd"), 4, 10, 5),
    (("dBABd", "dABAd"), 2, 0, 0), (("dBABd", "dABAd"), 2, 10, 10),
], ids=["equal", "equal-moved", "unequal", "unequal-moved"])
def test_resistor_order_of_a_and_b(tmp_path, rows, moved, step_nm, spread_nm):
    """The same drawing with a and b exchanged, the moved unit one output's in the first and
    the other's in the second: the same spread and verdict, each centroid where the other's was."""
    cells = [centroid.read_cell(resistors(tmp_path / f"{row}.gds", row, shift={moved: step_nm}))
             for row in rows]
    assert_exchanged(cells, step_nm, spread_nm)


def test_resistor_centroid_weighted_by_area(tmp_path):
    """a's units are 1 and 2 um wide, centred at 3.5 and 13.0 um: (3.5 + 2 x 13.0) / 3 um."""
    path = resistors(tmp_path / "r.gds", widths={4: 2000}, pitch=3000)
    devices = {device.gate: device for device in centroid.read_cell(path).groups[0].devices}
    assert devices["a"].centroid == (Fraction(29500, 3), Fraction(RES_L_NM, 2))
    assert devices["b"].centroid == (Fraction(8000), Fraction(RES_L_NM, 2))


def test_resistor_series_joints(tmp_path):
    """Pairs of units joined at their top heads by unlabelled met1: each pair is one chain
    from x1 to x2, and a's two chains are one output."""
    joints = [(1, "top"), (3, "top"), (5, "top"), (7, "top")]
    ends = {i: (f"{letter}{1 + i % 2}", None) for i, letter in enumerate("daabbbbaad") if letter != "d"}
    path = resistors(tmp_path / "r.gds", "dAABBBBAAd", ends=ends, joints=joints)
    status, lines = check(path)
    assert status == 0
    assert "  a (a1, a2)                     4      7.2500      2.0000      0.0      0.0" in lines


def test_resistor_end_unlabelled_and_dangling(tmp_path):
    status, lines = check(resistors(tmp_path / "r.gds", ends={1: ("a1", None)}))
    assert status == 1
    found = misses(lines)
    assert len(found) == 2 and found[-1] == "centroid: FAIL (1 of 1 cell)"
    assert found[0].startswith("centroid: FAIL res_dABBAd: resistor at (2.000, 2.000) um: "
                               "its end net $")
    assert found[0].endswith(" carries no label and reaches no other unit")


def test_resistors_joined_to_three_labels(tmp_path):
    ends = {1: ("a1", None), 2: ("a2", None), 3: ("b1", None)}
    path = resistors(tmp_path / "r.gds", "dABBd", ends=ends, joints=[(1, "top"), (2, "top")])
    status, lines = check(path)
    assert status == 1
    assert misses(lines)[0] == ("centroid: FAIL res_dABBd: 3 resistors from (2.000, 2.000) um, "
                                "joined at unlabelled nets, reach 3 labelled nets (a1, a2, b1), not 2")


def test_resistor_with_one_end(tmp_path):
    status, lines = check(resistors(tmp_path / "r.gds", heads=False))
    assert status == 1
    assert misses(lines)[0] == ("centroid: FAIL res_dABBAd: resistor at (0.500, 2.000) um: "
                                "poly ends 1, not 2")


def test_resistor_lone_output(tmp_path):
    status, lines = check(resistors(tmp_path / "r.gds", "dAAd"))
    assert status == 1
    assert misses(lines) == ["centroid: FAIL res_dAAd: device a (a1, a2) has no partner",
                             "centroid: FAIL (1 of 1 cell)"]


def test_resistor_units_all_dummies(tmp_path):
    status, lines = check(resistors(tmp_path / "r.gds", "dddd"))
    assert status == 1
    assert lines[0] == "centroid: FAIL res_dddd: all 4 resistor units are dummies, no output found"


def test_polyres_without_poly(tmp_path):
    drawing = Drawing("marker")
    drawing.box("polyres", 0, 0, 1000, 4000)
    drawing.box("polyres", 1500, 0, 2500, 4000)
    status, lines = check(drawing.write(tmp_path / "marker.gds"))
    assert status == 1
    assert lines == ["centroid: FAIL marker: polyres drawn, but no resistor found (poly over polyres)",
                     "centroid: FAIL (1 of 1 cell)"]


def test_resistor_file_cut_short(tmp_path):
    whole = pathlib.Path(resistors(tmp_path / "r.gds"))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:len(whole.read_bytes()) // 2])
    status, lines = check(cut)
    assert status == 1
    assert lines[0].startswith(f"centroid: FAIL {cut}: not a readable GDS")
    assert lines[-1] == "centroid: FAIL (1 of 1 cell)"


def test_pair_and_resistors_in_one_cell(tmp_path):
    """A pair and a resistor array 20 um above it, in one cell: two groups, each judged alone."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    mixed = layout.create_cell("mixed")
    for source, dy in ((pair(tmp_path / "p.gds"), 0), (resistors(tmp_path / "r.gds"), 20000)):
        drawn = kdb.Layout()
        drawn.read(source)
        for index in drawn.layer_indexes():
            info = drawn.get_info(index)
            target = mixed.shapes(layout.layer(info.layer, info.datatype))
            for shape in drawn.top_cell().shapes(index).each():
                target.insert(shape, kdb.ICplxTrans(0, dy))
    path = tmp_path / "mixed.gds"
    layout.write(str(path))
    status, lines = check(path)
    assert status == 0, lines
    assert lines[0] == "mixed: gates 6, dummies 2; resistor units 6, dummies 2"
    assert [line.split()[0] for line in lines if line.startswith("  ") and "x um" in line] == \
        ["device", "output"]
    assert [line.split(" group ")[1].split(":")[0] for line in lines if " group " in line and
            line.startswith("centroid: pass")] == ["{ga,gb}", "{a,b}"]


@pytest.mark.xfail(strict=True, reason="every resistor output of a cell is taken as one array, so two "
                   "arrays side by side, each about its own centroid, are read as one group and fail")
def test_two_resistor_arrays_in_one_cell(tmp_path):
    status, lines = check(resistors(tmp_path / "r.gds", "dABBAd..dCDDCd"))
    assert status == 0, lines


RESARRAY_CASES = sorted(path.stem for path in (ROOT / "tests" / "cases").glob("resarray_*.toml"))


@pytest.mark.parametrize("case", RESARRAY_CASES)
def test_built_resarray_by_hand(tmp_path, case):
    """Each output's units and centroid against a count from the pattern: unit c of a row sits
    at the array's left edge plus c (w + 0.5 um) plus w / 2, at the middle of its row's body."""
    path, params = built(tmp_path, case)
    status, lines = check(path)
    assert status == 0, "\n".join(lines)

    outs = resarray.outputs(params["units"])
    rows = resarray.pattern(outs, params.get("rows", 1))
    dummies = params.get("dummies", 1)
    w_nm = T.to_grid(params["w_um"]) * T.GRID_NM
    pitch_nm = w_nm + 500

    layout = kdb.Layout()
    layout.read(str(path))
    marker = layout.layer(*T.LAYERS["polyres"])
    bodies = kdb.Region(layout.top_cell().begin_shapes_rec(marker)).merged()
    boxes = [polygon.bbox() for polygon in bodies.each()]
    left = min(box.left for box in boxes)
    middles = sorted({Fraction(box.bottom + box.top, 2) for box in boxes})
    assert len(middles) == len(rows)

    where = {}
    for middle, row in zip(middles, rows):
        for c, k in enumerate(row):
            x = left + (dummies + c) * pitch_nm + Fraction(w_nm, 2)
            where.setdefault(outs[k][0], []).append((x, middle))

    cell = centroid.read_cell(str(path))
    assert len(cell.groups) == 1
    devices = {device.gate: device for device in cell.groups[0].devices}
    assert sorted(devices) == [letter for letter, _, _ in outs]
    for letter, _, count in outs:
        points = where[letter]
        assert devices[letter].sd == frozenset((f"{letter}1", f"{letter}2"))
        assert devices[letter].fingers == len(points) == count
        assert [c * cell.nm_per_dbu for c in devices[letter].centroid] == \
            [sum(p[axis] for p in points) / len(points) for axis in (0, 1)]
    assert cell.units == sum(len(row) + 2 * dummies for row in rows)
    assert cell.unit_dummies == 2 * dummies * len(rows)


def test_res_unit_swap_fails(tmp_path):
    """tests/faults/res_unit_swap.patch, applied to a copy of the package, exchanges the first
    units of a and b in row 0; the netlist follows, so only this check can see it."""
    paths = patched_builds(tmp_path, "res_unit_swap", RESARRAY_CASES)
    assert len(paths) == len(RESARRAY_CASES)
    status, lines = check(*paths)
    assert status == 1
    assert lines[-1] == f"centroid: FAIL ({len(paths)} of {len(paths)} cells)"
    for path in paths:
        assert any(line.startswith(f"centroid: FAIL {path.stem} group {{") for line in lines), path.stem


# ------------------------------------------------------------------------------
# MIM arrays
# ------------------------------------------------------------------------------

def test_mim_array_passes(tmp_path):
    status, lines = check(mims(tmp_path / "m.gds"))
    assert status == 0
    assert lines == [
        "mim_dddd_dABd_dBAd_dddd: capm units 16, dummies 12",
        "  capacitor                  units        x um        y um    dx nm    dy nm",
        "  a (a_bot, top)                 2      7.0000      7.0000      0.0      0.0",
        "  b (b_bot, top)                 2      7.0000      7.0000      0.0      0.0",
        "  group {a,b} spread                                            0.0      0.0",
        "centroid: pass mim_dddd_dABd_dBAd_dddd group {a,b}: spread x 0.0 nm, y 0.0 nm < 5 nm",
        "centroid: PASS (1 cell)"]


@pytest.mark.parametrize("move, axis", [((5, 0), "x"), ((0, 5), "y")], ids=["x", "y"])
def test_mim_unit_moved_one_grid_step(tmp_path, move, axis):
    """Capacitor a's one unit at the centre of b's two, moved by 5 nm."""
    path = mims(tmp_path / "m.gds", ("ddddd", "dBABd", "ddddd"), shift={(1, 2): move})
    status, lines = check(path)
    assert status == 1
    assert misses(lines) == [f"centroid: FAIL mim_ddddd_dBABd_ddddd group {{a,b}}: spread {axis} "
                             f"5.0 nm >= 5 nm", "centroid: FAIL (1 of 1 cell)"]


@pytest.mark.parametrize("move, spread", [
    ((5, 0), "x 2.5 nm, y 0.0 nm"), ((0, 5), "x 0.0 nm, y 2.5 nm"), ((9, 0), "x 4.5 nm, y 0.0 nm"),
    ((0, 9), "x 0.0 nm, y 4.5 nm"), ((10, 0), None), ((0, 10), None),
], ids=["x5", "y5", "x9", "y9", "x10", "y10"])
def test_mim_unit_of_two_moved(tmp_path, move, spread):
    """One of a's two units moved: half the step shows in a's centroid."""
    status, lines = check(mims(tmp_path / "m.gds", shift={(1, 1): move}))
    if spread is None:
        axis = "x" if move[0] else "y"
        assert status == 1
        assert misses(lines)[0] == (f"centroid: FAIL mim_dddd_dABd_dBAd_dddd group {{a,b}}: "
                                    f"spread {axis} 5.0 nm >= 5 nm")
        return
    assert status == 0
    assert f"centroid: pass mim_dddd_dABd_dBAd_dddd group {{a,b}}: spread {spread} < 5 nm" in lines


def test_mim_units_swapped(tmp_path):
    status, lines = check(mims(tmp_path / "m.gds", ("dddd", "dBAd", "dBAd", "dddd")))
    assert status == 1
    assert misses(lines) == ["centroid: FAIL mim_dddd_dBAd_dBAd_dddd group {a,b}: spread x 4000.0 nm "
                             ">= 5 nm", "centroid: FAIL (1 of 1 cell)"]


@pytest.mark.parametrize("rows, moved, step_nm, spread_nm", [
    ((("dddd", "dABd", "dBAd", "dddd"), ("dddd", "dBAd", "dABd", "dddd")), (1, 1), 0, 0),
    ((("dddd", "dABd", "dBAd", "dddd"), ("dddd", "dBAd", "dABd", "dddd")), (1, 1), 10, 5),
    ((("ddddd", "dBABd", "ddddd"), ("ddddd", "dABAd", "ddddd")), (1, 2), 0, 0),
    ((("ddddd", "dBABd", "ddddd"), ("ddddd", "dABAd", "ddddd")), (1, 2), 10, 10),
], ids=["equal", "equal-moved", "unequal", "unequal-moved"])
def test_mim_order_of_a_and_b(tmp_path, rows, moved, step_nm, spread_nm):
    """The same array with a and b exchanged, the moved unit one capacitor's in the first and
    the other's in the second: the same spread and verdict, each centroid where the other's was."""
    cells = [centroid.read_cell(mims(tmp_path / f"{n}.gds", grid, shift={moved: (step_nm, 0)}))
             for n, grid in enumerate(rows)]
    assert_exchanged(cells, step_nm, spread_nm)


def test_mim_centroid_weighted_by_area(tmp_path):
    """a's units are 2 and 3 um wide, centred at 5.0 and 17.5 um: (2 x 5.0 + 3 x 17.5) / 5 um."""
    path = mims(tmp_path / "m.gds", ("dABBAd",), widths={(0, 4): 3000})
    devices = {device.gate: device for device in centroid.read_cell(path).groups[0].devices}
    assert devices["a"].centroid == (Fraction(12500), Fraction(CAP_NM, 2))
    assert devices["b"].centroid == (Fraction(11000), Fraction(CAP_NM, 2))


def test_mim_via3_over_capm_joins_the_top_plate(tmp_path):
    """Every via3 of an active unit lies over its capm, so its top and bottom stay two nets. A
    via3 in the tab, beside the capm, joins met4 to met3 as a dummy's does, so that unit is read
    as a dummy and its capacitor loses it."""
    drawn = centroid.read_cell(mims(tmp_path / "m.gds"))
    shorted = centroid.read_cell(mims(tmp_path / "s.gds", tab_vias={(1, 1)}))
    assert (drawn.capms, drawn.capm_dummies) == (16, 12)
    assert {device.gate: device.fingers for device in drawn.groups[0].devices} == {"a": 2, "b": 2}
    assert (shorted.capms, shorted.capm_dummies) == (16, 13)
    assert {device.gate: device.fingers for device in shorted.groups[0].devices} == {"a": 1, "b": 2}


@pytest.mark.parametrize("plate, cause", [("none", "no met3 under it"),
                                          ("part", "part of it lies off met3")])
def test_mim_capm_off_met3(tmp_path, plate, cause):
    status, lines = check(mims(tmp_path / "m.gds", plates={(1, 1): plate}))
    assert status == 1
    assert misses(lines) == [f"centroid: FAIL mim_dddd_dABd_dBAd_dddd: capm at (5.000, 5.000) um: "
                             f"{cause}", "centroid: FAIL (1 of 1 cell)"]


def test_mim_bottom_net_unlabelled(tmp_path):
    status, lines = check(mims(tmp_path / "m.gds", unlabelled={(1, 1)}))
    assert status == 1
    found = misses(lines)
    assert len(found) == 2 and found[-1] == "centroid: FAIL (1 of 1 cell)"
    assert found[0].startswith("centroid: FAIL mim_dddd_dABd_dBAd_dddd: capm at (5.000, 5.000) um: "
                               "its bottom net $")
    assert found[0].endswith(" carries no label")


def test_mim_capacitor_on_two_top_nets(tmp_path):
    status, lines = check(mims(tmp_path / "m.gds", tops={(1, 1): "x_top"}))
    assert status == 1
    assert misses(lines) == ["centroid: FAIL mim_dddd_dABd_dBAd_dddd: capacitor on a_bot: its units "
                             "reach 2 top nets (top, x_top), not 1", "centroid: FAIL (1 of 1 cell)"]


@pytest.mark.parametrize("shared_top, top", [(True, "top"), (False, "a_top")])
def test_mim_lone_capacitor(tmp_path, shared_top, top):
    status, lines = check(mims(tmp_path / "m.gds", ("dddd", "dAAd", "dddd"), shared_top=shared_top))
    assert status == 1
    assert misses(lines) == [f"centroid: FAIL mim_dddd_dAAd_dddd: device a (a_bot, {top}) has no "
                             f"partner", "centroid: FAIL (1 of 1 cell)"]


def test_mim_units_all_dummies(tmp_path):
    status, lines = check(mims(tmp_path / "m.gds", ("ddd", "ddd")))
    assert status == 1
    assert lines == ["centroid: FAIL mim_ddd_ddd: all 6 capm units are dummies, no capacitor found",
                     "centroid: FAIL (1 of 1 cell)"]


MIMARRAY_CASES = sorted(path.stem for path in (ROOT / "tests" / "cases").glob("mimarray_*.toml"))


@pytest.mark.parametrize("case", MIMARRAY_CASES)
def test_built_mimarray_by_hand(tmp_path, case):
    """Each capacitor's units and centroid against a count from the pattern. Unit (r, c) of the
    pattern, with the ring of dummies around it, has its capm at the lower left capm plus
    (c + 1, r + 1) pitches, plus half a unit. The x pitch is the unit plus 1.48 um, capm.11's
    1.34 um from a capm to the next plate plus capm.3's 0.14 um. The y pitch is the unit plus
    capm.3's 0.14 um above, the 0.43 um tab below (capm.5 0.14, via3 0.2, via3.5 0.09) and the
    channel, which holds a row's met1 tracks at 0.46 um each (via1 0.15, two via.5a ends of
    0.085, met1.2 0.14), less one space, plus the generator's 1.0 um clearance, and is never
    under m5.2's 1.6 um."""
    path, params = built(tmp_path, case)
    status, lines = check(path)
    assert status == 0, "\n".join(lines)

    counts = params["units"]
    columns = params["columns"]
    rows = mimarray.pattern(counts, sum(counts) // columns, columns)
    unit_nm = T.to_grid(params["unit_um"]) * T.GRID_NM
    tracks = max(len(set(row)) for row in rows)
    pitch_x = unit_nm + 1480
    pitch_y = unit_nm + 140 + 430 + max(1600, tracks * 460 - 140 + 1000)

    layout = kdb.Layout()
    layout.read(str(path))
    capm = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*T.LAYERS["capm"]))).merged()
    boxes = [polygon.bbox() for polygon in capm.each()]
    left = min(box.left for box in boxes)
    bottom = min(box.bottom for box in boxes)
    assert sorted({box.left for box in boxes}) == [left + c * pitch_x for c in range(columns + 2)]
    assert sorted({box.bottom for box in boxes}) == [bottom + r * pitch_y for r in range(len(rows) + 2)]

    where = {}
    for r, row in enumerate(rows):
        for c, k in enumerate(row):
            where.setdefault(mimarray.LETTERS[k], []).append(
                (left + (c + 1) * pitch_x + Fraction(unit_nm, 2),
                 bottom + (r + 1) * pitch_y + Fraction(unit_nm, 2)))

    cell = centroid.read_cell(str(path))
    assert len(cell.groups) == 1
    devices = {device.gate: device for device in cell.groups[0].devices}
    letters = [mimarray.LETTERS[k] for k in range(len(counts))]
    assert sorted(devices) == letters
    for letter, count in zip(letters, counts):
        points = where[letter]
        top = "top" if params.get("shared_top", False) else f"{letter}_top"
        assert (devices[letter].bottom, devices[letter].top) == (f"{letter}_bot", top)
        assert devices[letter].fingers == len(points) == count
        assert [c * cell.nm_per_dbu for c in devices[letter].centroid] == \
            [sum(p[axis] for p in points) / len(points) for axis in (0, 1)]
    assert cell.capms == (len(rows) + 2) * (columns + 2)
    assert cell.capm_dummies == cell.capms - sum(counts)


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
