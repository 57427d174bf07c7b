# ==============================================================================
# test_ring.py
# The ring check on drawn rings and bad files
# ==============================================================================
import pathlib
import subprocess
import sys
from decimal import Decimal

import klayout.db as kdb
import pytest

from brequa import cli, tech
from brequa.primitives import guardring, tgate
from brequa.verify import ring

T = tech
ROOT = pathlib.Path(__file__).resolve().parent.parent

# synthetic ring, in nm (one database unit)
HOLE     = (0, 0, 4500, 3200)
RING_NM  = 290
CUT_NM   = 170
PITCH_NM = 340
END_NM   = 120
SDM_NM   = 125
NWELL_NM = 180
DIFF     = (1000, 1000, 3500, 2200)

# the same ring's outer corners in um, as the check names them
RING_AT = "(-0.290, -0.290) to (4.790, 3.490) um"


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, name="c"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*T.LAYERS[layer])).insert(kdb.Box(x0, y0, x1, y1))

    def frame(self, layer, outer, inner, cut=None):
        """Four sides between two nested boxes, with a 5 nm gap at `cut` = (side, position)."""
        sides = frames(outer, inner)
        for side, (x0, y0, x1, y1) in sides.items():
            if cut and cut[0] == side:
                at = cut[1]
                if side in ("bottom", "top"):
                    self.box(layer, x0, y0, at, y1)
                    self.box(layer, at + T.GRID_NM, y0, x1, y1)
                else:
                    self.box(layer, x0, y0, x1, at)
                    self.box(layer, x0, at + T.GRID_NM, x1, y1)
            else:
                self.box(layer, x0, y0, x1, y1)

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def frames(outer, inner):
    return {"bottom": (outer[0], outer[1], outer[2], inner[1]),
            "top":    (outer[0], inner[3], outer[2], outer[3]),
            "left":   (outer[0], inner[1], inner[0], inner[3]),
            "right":  (inner[2], inner[1], outer[2], inner[3])}


def positions(lo, hi, gap=None, place="between", mirrored=False):
    """Lower edges of cuts along [lo, hi] at the licon pitch. `gap` sets the stretch from the
    low end to the first cut ("end") or between the first two cuts ("between"); `mirrored`
    turns the row end for end."""
    first = lo + (gap if gap is not None and place == "end" else END_NM)
    xs = [first]
    x = first + (CUT_NM + gap if gap is not None and place == "between" else PITCH_NM)
    while x + CUT_NM <= hi - END_NM:
        xs.append(x)
        x += PITCH_NM
    if mirrored:
        xs = [lo + hi - x - CUT_NM for x in xs]
    return xs


def cut_gap(lo):
    """A spot between the first two cuts of a side."""
    return lo + END_NM + CUT_NM + (PITCH_NM - CUT_NM) // 2


def draw_ring(drawing, hole=HOLE, implant="psdm", widths=None, cut=None, nwell=True,
              no_cuts=(), gap=None, layers=("tap", "li1", "met1")):
    """A tap ring of rectangular sides with li1, met1, its implant and a licon and mcon row
    on each side's centre line. `cut` = (layer, side) opens one layer by one grid step.
    `no_cuts` leaves out (cut, side) rows, and `gap` = (cut, place, nm, mirrored) sets one
    stretch of the bottom row. `layers` are the ring's own layers that are drawn."""
    widths = widths or {}
    w = {side: widths.get(side, RING_NM) for side in ring.SIDES}
    outer = (hole[0] - w["left"], hole[1] - w["bottom"], hole[2] + w["right"], hole[3] + w["top"])
    sides = frames(outer, hole)

    for layer in layers:
        where = None
        if cut and cut[0] == layer:
            side = sides[cut[1]]
            where = (cut[1], cut_gap(side[0] if cut[1] in ("bottom", "top") else side[1]))
        drawing.frame(layer, outer, hole, where)
    drawing.frame(implant, grow(outer, SDM_NM), grow(hole, -SDM_NM))
    if implant == "nsdm" and nwell:
        drawing.box("nwell", *grow(outer, NWELL_NM))

    for name in ring.CUTS:
        for side, (x0, y0, x1, y1) in sides.items():
            if (name, side) in no_cuts:
                continue
            shift = {}
            if gap and gap[0] == name and side == "bottom":
                shift = {"place": gap[1], "gap": gap[2], "mirrored": gap[3]}
            if side in ("bottom", "top"):
                y = (y0 + y1 - CUT_NM) // 2
                for x in positions(x0, x1, **shift):
                    drawing.box(name, x, y, x + CUT_NM, y + CUT_NM)
            else:
                x = (x0 + x1 - CUT_NM) // 2
                for y in positions(y0, y1):
                    drawing.box(name, x, y, x + CUT_NM, y + CUT_NM)
    return outer


def cell(path, name="c", diff=(DIFF,), **ring_args):
    drawing = Drawing(name)
    draw_ring(drawing, **ring_args)
    for box in diff:
        drawing.box("diff", *box)
    return drawing.write(path)


def check(*paths):
    lines = []
    status = ring.run([str(path) for path in paths], out=lines.append)
    return status, lines


def misses(lines):
    return [line for line in lines if line.startswith("ring: FAIL")]


# ------------------------------------------------------------------------------
# Closed and cut rings
# ------------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    status, lines = check(cell(tmp_path / "c.gds"))
    assert status == 0
    assert lines == ["c ring 1 p-tap                  outer 5.080 x 3.780 um  width 0.290 um  "
                     "enclosed area 14.40 um2  licon 14/14/9/9  mcon 14/14/9/9 -> pass",
                     "ring: PASS (1 cell)"]


@pytest.mark.parametrize("side", ring.SIDES)
def test_tap_cut_by_one_grid_step(tmp_path, side):
    status, lines = check(cell(tmp_path / "c.gds", cut=("tap", side)))
    assert status == 1
    assert lines == [f"ring: FAIL c: tap {RING_AT} is open (no hole)", "ring: FAIL (1 of 1 cell)"]


@pytest.mark.parametrize("layer", ["met1", "li1"])
def test_metal_cut_over_whole_tap(tmp_path, layer):
    status, lines = check(cell(tmp_path / "c.gds", cut=(layer, "left")))
    assert status == 1
    assert lines[0].endswith("-> FAIL")
    assert misses(lines) == [f"ring: FAIL c ring 1 {RING_AT}: {layer} over the ring is not a closed "
                             f"loop (1 piece, 0 holes)", "ring: FAIL (1 of 1 cell)"]


def test_two_tap_holes(tmp_path):
    drawing = Drawing()
    draw_ring(drawing)
    drawing.box("tap", 2000, 0, 2300, 3200)
    drawing.box("diff", *DIFF)
    status, lines = check(drawing.write(tmp_path / "c.gds"))
    assert status == 1
    assert lines[0] == f"ring: FAIL c: tap {RING_AT} has 2 holes, not one"


def test_frame_that_is_not_rectangular(tmp_path):
    drawing = Drawing()
    draw_ring(drawing)
    drawing.box("tap", -590, 1000, -290, 2000)
    drawing.box("diff", *DIFF)
    status, lines = check(drawing.write(tmp_path / "c.gds"))
    assert status == 1
    assert lines[0] == ("ring: FAIL c: tap (-0.590, -0.290) to (4.790, 3.490) um is not a "
                        "rectangular frame, which the check cannot judge")


OUTER_HOLE = (-1000, -1000, 5500, 4200)


@pytest.mark.parametrize("opened", [None, "inner", "outer"])
def test_two_rings_in_both_orders(tmp_path, opened):
    results = []
    for first in ("inner", "outer"):
        drawing = Drawing()
        for which in (first, "outer" if first == "inner" else "inner"):
            draw_ring(drawing, hole=HOLE if which == "inner" else OUTER_HOLE,
                      cut=("tap", "top") if which == opened else None)
        drawing.box("diff", *DIFF)
        results.append(check(drawing.write(tmp_path / f"{first}.gds")))
    assert results[0] == results[1]

    status, lines = results[0]
    if opened is None:
        assert status == 0
        assert [line.split()[:4] for line in lines[:2]] == [["c", "ring", "1", "p-tap"],
                                                            ["c", "ring", "2", "p-tap"]]
        assert "outer 7.080 x 5.780 um" in lines[0] and "outer 5.080 x 3.780 um" in lines[1]
        return
    at = RING_AT if opened == "inner" else "(-1.290, -1.290) to (5.790, 4.490) um"
    assert status == 1
    assert misses(lines) == [f"ring: FAIL c: tap {at} is open (no hole)", "ring: FAIL (1 of 1 cell)"]


# a second ring right of the standard one, as the two halves of a transmission gate
SIDE_HOLE = (6000, 0, 10500, 3200)
SIDE_DIFF = (7000, 1000, 9500, 2200)
SIDE_AT   = "(5.710, -0.290) to (10.790, 3.490) um"


def side_by_side(path, first, diff):
    drawing = Drawing()
    for hole in ((HOLE, SIDE_HOLE) if first == "left" else (SIDE_HOLE, HOLE)):
        draw_ring(drawing, hole=hole)
    for box in diff:
        drawing.box("diff", *box)
    return drawing.write(path)


@pytest.mark.parametrize("first", ["left", "right"])
def test_rings_side_by_side_each_holding_a_device(tmp_path, first):
    status, lines = check(side_by_side(tmp_path / "c.gds", first, (DIFF, SIDE_DIFF)))
    assert status == 0, lines
    assert lines[-1] == "ring: PASS (1 cell)"


@pytest.mark.parametrize("first", ["left", "right"])
def test_device_between_rings_side_by_side(tmp_path, first):
    """Diffusion that neither ring's outer edge reaches is named by both rings."""
    between = (5000, 1000, 5400, 2200)
    status, lines = check(side_by_side(tmp_path / "c.gds", first, (DIFF, SIDE_DIFF, between)))
    assert status == 1
    assert sorted(misses(lines)[:2]) == sorted(
        f"ring: FAIL c ring {n} {at}: diff (5.000, 1.000) to (5.400, 2.200) um lies outside the "
        f"ring's hole" for n, at in ((1, RING_AT), (2, SIDE_AT)))
    assert len(misses(lines)) == 3


@pytest.mark.parametrize("first", ["left", "right"])
def test_device_across_one_of_rings_side_by_side(tmp_path, first):
    """Diffusion reaching out over the left ring is named by that ring alone."""
    across = (1000, 1000, 5200, 2200)
    status, lines = check(side_by_side(tmp_path / "c.gds", first, (across, SIDE_DIFF)))
    assert status == 1
    assert misses(lines) == [f"ring: FAIL c ring 1 {RING_AT}: diff (4.500, 1.000) to "
                             f"(5.200, 2.200) um lies outside the ring's hole",
                             "ring: FAIL (1 of 1 cell)"]


@pytest.mark.parametrize("missing", ["li1", "met1"])
def test_ring_with_no_metal(tmp_path, missing):
    drawing = Drawing()
    draw_ring(drawing, layers=[layer for layer in ("tap", "li1", "met1") if layer != missing])
    drawing.box("diff", *DIFF)
    status, lines = check(drawing.write(tmp_path / "c.gds"))
    assert status == 1
    assert misses(lines) == [f"ring: FAIL c ring 1 {RING_AT}: no {missing} over the ring",
                             "ring: FAIL (1 of 1 cell)"]


def test_met1_beside_the_mcons(tmp_path):
    # met1 along the outer 60 nm of each side and li1 on the rest, both closed, with no overlap
    # for an mcon to land on
    drawing = Drawing()
    outer = draw_ring(drawing, layers=("tap",))
    drawing.frame("met1", outer, grow(outer, -60))
    drawing.frame("li1", grow(outer, -60), HOLE)
    drawing.box("diff", *DIFF)
    status, lines = check(drawing.write(tmp_path / "c.gds"))
    assert status == 1
    assert "mcon 0/0/0/0 -> FAIL" in lines[0]
    assert misses(lines)[:-1] == [f"ring: FAIL c ring 1 {RING_AT}: {side} side: no mcon inside "
                                  f"li1 and met1" for side in ring.SIDES]


@pytest.mark.parametrize("narrow", ring.SIDES)
def test_width_is_the_narrowest_side(tmp_path, narrow):
    path = cell(tmp_path / "c.gds", widths={narrow: 250})
    checked = ring.read_cell(path)
    assert checked.rings[0].width == 250
    assert "  width 0.250 um  " in ring.table(checked)[0]


# ------------------------------------------------------------------------------
# Contacts along the sides
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ring.CUTS)
def test_side_with_no_cut(tmp_path, name):
    status, lines = check(cell(tmp_path / "c.gds", no_cuts=[(name, "top")]))
    assert status == 1
    landing = "tap and li1" if name == "licon" else "li1 and met1"
    assert misses(lines) == [f"ring: FAIL c ring 1 {RING_AT}: top side: no {name} inside {landing}",
                             "ring: FAIL (1 of 1 cell)"]
    assert f"{name} 14/0/9/9" in lines[0]


@pytest.mark.parametrize("name, place, mirrored", [
    ("licon", "between", False), ("licon", "between", True), ("licon", "end", False),
    ("licon", "end", True), ("mcon", "between", False), ("mcon", "end", True),
])
@pytest.mark.parametrize("gap_nm", [1000, 1005])
def test_longest_stretch_without_a_cut(tmp_path, name, place, mirrored, gap_nm):
    status, lines = check(cell(tmp_path / "c.gds", gap=(name, place, gap_nm, mirrored)))
    if gap_nm == 1000:
        assert status == 0
        return
    assert status == 1

    # the bottom side runs from x = -0.29 to 4.79 um, its first cut 0.12 um in
    lo, hi = -290, 4790
    start = lo + (0 if place == "end" else END_NM + CUT_NM)
    end = start + gap_nm
    if mirrored:
        start, end = lo + hi - end, lo + hi - start
    assert misses(lines) == [
        f"ring: FAIL c ring 1 {RING_AT}: bottom side: 1.005 um without {name} "
        f"(x = {Decimal(start) / 1000:.3f} to {Decimal(end) / 1000:.3f} um) > 1.0 um",
        "ring: FAIL (1 of 1 cell)"]


def test_gap_limit_is_one_micron():
    assert ring.SIDE_GAP_MAX_UM == Decimal("1.0")


# ------------------------------------------------------------------------------
# Diffusion, kinds and wells
# ------------------------------------------------------------------------------

def test_diffusion_outside_the_ring(tmp_path):
    status, lines = check(cell(tmp_path / "c.gds", diff=(DIFF, (6000, 0, 6500, 500))))
    assert status == 1
    assert misses(lines)[0] == (f"ring: FAIL c ring 1 {RING_AT}: diff (6.000, 0.000) to "
                                f"(6.500, 0.500) um lies outside the ring's hole")


def test_no_diffusion(tmp_path):
    status, lines = check(cell(tmp_path / "c.gds", diff=()))
    assert status == 1
    assert misses(lines) == ["ring: FAIL c: no device (no diff, no resistor body of poly under "
                             "polyres, and no capm)", "ring: FAIL (1 of 1 cell)"]


# a resistor's poly with its body under polyres, inside the standard ring's hole
RES_POLY = (1000, 600, 1500, 2600)
RES_BODY = (1000, 1000, 1500, 2200)


def resistor_cell(path, poly=(RES_POLY,), polyres=(RES_BODY,)):
    drawing = Drawing()
    draw_ring(drawing)
    for box in poly:
        drawing.box("poly", *box)
    for box in polyres:
        drawing.box("polyres", *box)
    return drawing.write(path)


def test_resistor_body_inside_the_ring(tmp_path):
    status, lines = check(resistor_cell(tmp_path / "c.gds"))
    assert status == 0, lines
    assert lines[-1] == "ring: PASS (1 cell)"


@pytest.mark.parametrize("moved, outside", [
    ((6000, 0, 6500, 1200), "(6.000, 0.000) to (6.500, 1.200) um"),
    ((4300, 1000, 4800, 2200), "(4.500, 1.000) to (4.800, 2.200) um"),
], ids=["outside", "across-the-edge"])
def test_resistor_body_outside_the_ring(tmp_path, moved, outside):
    x0, y0, x1, y1 = moved
    path = resistor_cell(tmp_path / "c.gds", poly=(RES_POLY, (x0, y0 - 400, x1, y1 + 400)),
                         polyres=(RES_BODY, moved))
    status, lines = check(path)
    assert status == 1
    assert misses(lines) == [f"ring: FAIL c ring 1 {RING_AT}: resistor body {outside} lies outside "
                             f"the ring's hole", "ring: FAIL (1 of 1 cell)"]


@pytest.mark.parametrize("poly, polyres", [((), (RES_BODY,)), ((RES_POLY,), ())],
                         ids=["polyres-alone", "poly-alone"])
def test_no_resistor_body(tmp_path, poly, polyres):
    status, lines = check(resistor_cell(tmp_path / "c.gds", poly=poly, polyres=polyres))
    assert status == 1
    assert misses(lines) == ["ring: FAIL c: no device (no diff, no resistor body of poly under "
                             "polyres, and no capm)", "ring: FAIL (1 of 1 cell)"]


# a MIM unit's capm over its met3 plate, inside the standard ring's hole
CAPM = (1000, 1000, 3000, 2200)


def capm_cell(path, capm=(CAPM,)):
    drawing = Drawing()
    draw_ring(drawing)
    for box in capm:
        drawing.box("capm", *box)
        drawing.box("met3", *grow(box, 140))
    return drawing.write(path)


def test_capm_inside_the_ring(tmp_path):
    status, lines = check(capm_cell(tmp_path / "c.gds"))
    assert status == 0, lines
    assert lines[-1] == "ring: PASS (1 cell)"


@pytest.mark.parametrize("moved, outside", [
    ((6000, 0, 7000, 1000), "(6.000, 0.000) to (7.000, 1.000) um"),
    ((4000, 1000, 5000, 2000), "(4.500, 1.000) to (5.000, 2.000) um"),
], ids=["outside", "across-the-edge"])
def test_capm_outside_the_ring(tmp_path, moved, outside):
    status, lines = check(capm_cell(tmp_path / "c.gds", capm=(CAPM, moved)))
    assert status == 1
    assert misses(lines) == [f"ring: FAIL c ring 1 {RING_AT}: capm {outside} lies outside the "
                             f"ring's hole", "ring: FAIL (1 of 1 cell)"]


def test_met3_alone_is_no_device(tmp_path):
    drawing = Drawing()
    draw_ring(drawing)
    drawing.box("met3", *grow(CAPM, 140))
    status, lines = check(drawing.write(tmp_path / "c.gds"))
    assert status == 1
    assert misses(lines) == ["ring: FAIL c: no device (no diff, no resistor body of poly under "
                             "polyres, and no capm)", "ring: FAIL (1 of 1 cell)"]


def test_no_tap(tmp_path):
    drawing = Drawing("bare")
    drawing.box("diff", *DIFF)
    drawing.box("li1", *DIFF)
    assert check(drawing.write(tmp_path / "bare.gds")) == \
        (1, ["ring: FAIL bare: no ring (no tap)", "ring: FAIL (1 of 1 cell)"])


def test_ntap_ring_passes(tmp_path):
    status, lines = check(cell(tmp_path / "c.gds", implant="nsdm"))
    assert status == 0
    assert lines[0].startswith("c ring 1 n-well ")


def test_ntap_ring_outside_nwell(tmp_path):
    drawing = Drawing()
    draw_ring(drawing, implant="nsdm", nwell=False)
    drawing.box("nwell", -470, -470, 2000, 3670)
    drawing.box("diff", *DIFF)
    status, lines = check(drawing.write(tmp_path / "c.gds"))
    assert status == 1
    assert lines[0].startswith("c ring 1 unknown ")
    assert misses(lines) == [f"ring: FAIL c ring 1 {RING_AT}: n-tap ring not wholly inside nwell "
                             f"(the n-well must enclose the tap)", "ring: FAIL (1 of 1 cell)"]


@pytest.mark.parametrize("layers, cause", [
    (("psdm", "nsdm"), "tap under both psdm and nsdm"),
    ((), "tap under neither psdm nor nsdm"),
])
def test_ring_implant(tmp_path, layers, cause):
    drawing = Drawing()
    outer = draw_ring(drawing, implant="psdm")
    drawing.layout.clear_layer(drawing.layout.layer(*T.LAYERS["psdm"]))
    for layer in layers:
        drawing.box(layer, *grow(outer, SDM_NM))
    drawing.box("diff", *DIFF)
    status, lines = check(drawing.write(tmp_path / "c.gds"))
    assert status == 1
    assert misses(lines)[0] == f"ring: FAIL c ring 1 {RING_AT}: {cause}"


# deep n-well around the p-tap ring, and the n-tap ring's hole and n-well frame over its edge
DNWELL      = (-2000, -2000, 6500, 5200)
NTAP_HOLE   = (-1300, -1300, 5800, 4500)
NWELL_OUTER = grow(DNWELL, 500)
NWELL_INNER = grow(NTAP_HOLE, -NWELL_NM)


def deep_cell(path, dnwell=DNWELL, ntap=True):
    drawing = Drawing("deep")
    draw_ring(drawing)
    if ntap:
        draw_ring(drawing, hole=NTAP_HOLE, implant="nsdm", nwell=False)
        drawing.frame("nwell", NWELL_OUTER, NWELL_INNER)
    drawing.box("dnwell", *dnwell)
    drawing.box("diff", *DIFF)
    return drawing.write(path)


def test_deep_nwell_covered_all_round(tmp_path):
    path = deep_cell(tmp_path / "deep.gds")
    assert check(path)[0] == 0
    kinds = [found.kind for found in ring.read_cell(path).rings]
    assert kinds == ["deep n-well", "p-tap (in deep n-well)"]


def test_deep_nwell_edge_uncovered(tmp_path):
    # the right edge at x = 5.0 um falls in the n-well frame's hole, which ends at 5.62 um
    status, lines = check(deep_cell(tmp_path / "deep.gds", dnwell=(-2000, -2000, 5000, 5200)))
    assert status == 1
    assert misses(lines) == [
        "ring: FAIL deep ring 1 (-1.590, -1.590) to (6.090, 4.790) um: its n-well leaves the edge "
        "of deep n-well (-2.000, -2.000) to (5.000, 5.200) um uncovered at "
        "(4.999, -1.120) to (5.001, 4.320) um",
        "ring: FAIL (1 of 1 cell)"]


def test_deep_nwell_with_no_ring(tmp_path):
    status, lines = check(deep_cell(tmp_path / "deep.gds", ntap=False))
    assert status == 1
    assert lines[0].startswith("deep ring 1 p-tap (in deep n-well) ")
    assert misses(lines) == ["ring: FAIL deep: deep n-well (-2.000, -2.000) to (6.500, 5.200) um "
                             "has no n-well ring over its edge", "ring: FAIL (1 of 1 cell)"]


def test_ptap_ring_partly_over_deep_nwell(tmp_path):
    path = deep_cell(tmp_path / "deep.gds", dnwell=(1000, -2000, 6500, 5200), ntap=False)
    assert f"ring: FAIL deep ring 1 {RING_AT}: p-tap ring partly over deep n-well" in check(path)[1]


# ------------------------------------------------------------------------------
# Enclosed area by hand
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("hole, area", [
    ((0, 0, 4500, 3200), "14.40"),         # 4.5 x 3.2 = 14.40 um2
    ((0, 0, 4505, 3195), "14.393475"),     # 4.505 x 3.195 = 14.393475 um2
])
def test_enclosed_area_by_hand(tmp_path, hole, area):
    checked = ring.read_cell(cell(tmp_path / "c.gds", hole=hole))
    assert checked.um(checked.rings[0].hole_area) * checked.dbu == Decimal(area)
    assert f"  enclosed area {area} um2  " in ring.table(checked)[0]


# ------------------------------------------------------------------------------
# Built cases
# ------------------------------------------------------------------------------

RING_KINDS = {"ptap": ["p-tap"], "nwell": ["n-well"], "dnw": ["deep n-well", "p-tap (in deep n-well)"]}


TGATE_KINDS = ["n-well", "p-tap"]


def expected_kinds(case):
    gen, kwargs = cli.load_case(case)
    if gen is guardring.guardring:
        return RING_KINDS[kwargs["kind"]]
    if gen is tgate.tgate:
        return TGATE_KINDS
    return ["n-well" if kwargs["device"] == "pfet_01v8_lvt" else "p-tap"]


def test_built_cases(tmp_path):
    cases = sorted((ROOT / "tests" / "cases").glob("*.toml"))
    paths = [tmp_path / "gds" / f"{cli.build_case(case, tmp_path)}.gds" for case in cases]
    status, lines = check(*paths)
    assert status == 0, "\n".join(lines)
    assert lines[-1] == f"ring: PASS ({len(cases)} cells)"
    assert len([path for path in paths if path.stem.startswith("resarray_")]) >= 6
    assert len([path for path in paths if path.stem.startswith("mimarray_")]) >= 6
    assert len([path for path in paths if path.stem.startswith("tgate_")]) >= 4

    # the rings of each cell, outermost first: the pairs' own ring, or the ring case's kind;
    # a transmission gate's two rings side by side come larger first, in either kind
    want = [(path.stem, n, kind) for case, path in zip(cases, paths)
            for n, kind in enumerate(expected_kinds(case), 1)]
    assert len(lines) == len(want) + 1
    for (cell, n, kind), line in zip(want, lines):
        kinds = TGATE_KINDS if kind in TGATE_KINDS and cell.startswith("tgate_") else [kind]
        assert any(line.startswith(f"{cell} ring {n} {k} ") for k in kinds), line
        assert line.endswith("-> pass"), line
    for cell in {path.stem for path in paths if path.stem.startswith("tgate_")}:
        kinds = [line.split()[3] for line in lines if line.startswith(f"{cell} ring ")]
        assert sorted(kinds) == TGATE_KINDS, cell


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_cli(tmp_path):
    good = cell(tmp_path / "good.gds", name="good")
    bad = cell(tmp_path / "bad.gds", name="bad", cut=("tap", "right"))

    def run(*paths):
        return subprocess.run([sys.executable, "-m", "brequa.cli", "ring", *paths], cwd=ROOT,
                              capture_output=True, text=True)

    both = run(good, bad)
    assert both.returncode == 1
    assert both.stdout.splitlines()[-2:] == [f"ring: FAIL bad: tap {RING_AT} is open (no hole)",
                                             "ring: FAIL (1 of 2 cells)"]
    alone = run(good)
    assert alone.returncode == 0 and alone.stdout.splitlines()[-1] == "ring: PASS (1 cell)"
