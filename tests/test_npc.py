# ==============================================================================
# test_npc.py
# npc encloses every poly contact by licon.15's 0.1 um, in every case's built layout
# ==============================================================================
"""licon.15: npc encloses a licon on poly by 0.1 um. The decks that `signoff run` uses here do
not hold it: sky130A_mr.drc checks npc around poly contacts only inside areaid.core, and Magic
ignores npc when it reads a GDS. The kit's sky130A.lydrc, with its FEOL rules on, holds it.
This module's check stands in for the rule: it reads each built GDS with klayout.db and lists
each poly contact edge that npc encloses by less than 0.1 um, and each poly contact that npc
does not cover."""
import pathlib
import random

import klayout.db as kdb
import pytest

from brequa import cli, route, tech as T
from brequa.cell import Cell
from patched import patched_build
from readback import nm, region

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests" / "cases").glob("*.toml"))


def npc_shortfalls(path):
    """Each place in the GDS at `path` where npc encloses a poly contact (licon over poly) by
    less than T.NPC_POLYCON_ENC, as a line of text: the contact's edge with the npc's distance
    past it, or the part of the contact that npc does not cover. Empty when every poly contact
    is enclosed. A missing or unreadable file, or one without exactly one top cell, raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise ValueError(f"{path}: not a readable GDS: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells; one")

    def layer(name):
        return region(layout, *T.LAYERS[name])

    def um(value):
        return f"{value * layout.dbu:.3f}"

    npc, contacts = layer("npc"), layer("licon") & layer("poly")
    need = nm(layout, T.to_um(T.NPC_POLYCON_ENC))
    found = []
    for pair in npc.enclosing_check(contacts, need, False, kdb.Metrics.Euclidian).each():
        edge = pair.second.bbox()
        found.append(f"poly contact edge ({um(edge.left)}, {um(edge.bottom)})-({um(edge.right)}, "
                     f"{um(edge.top)}): npc {um(pair.distance())} um past it")
    for part in (contacts - npc).each():
        box = part.bbox()
        found.append(f"poly contact ({um(box.left)}, {um(box.bottom)})-({um(box.right)}, "
                     f"{um(box.top)}): not under npc")
    return sorted(found)


# ------------------------------------------------------------------------------
# The check on drawn files
# ------------------------------------------------------------------------------

def contact_gds(path, npc_past, contact=True, tops=("top",)):
    """A poly bar with one 0.17 um licon at (1.0, 1.0), and npc `npc_past` (um, or None for
    no npc) past the contact on its left and 0.1 um on the other sides."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    if cells:
        top = cells[0]
        top.shapes(layout.layer(*T.LAYERS["poly"])).insert(kdb.Box(900, 920, 1270, 1250))
        if contact:
            top.shapes(layout.layer(*T.LAYERS["licon"])).insert(kdb.Box(1000, 1000, 1170, 1170))
        if npc_past is not None:
            left = 1000 - round(npc_past * 1000)
            top.shapes(layout.layer(*T.LAYERS["npc"])).insert(kdb.Box(left, 900, 1270, 1270))
    layout.write(str(path))
    return path


def test_npc_at_the_limit_passes(tmp_path):
    assert npc_shortfalls(contact_gds(tmp_path / "c.gds", 0.1)) == []


def test_npc_a_grid_step_short_fails(tmp_path):
    assert npc_shortfalls(contact_gds(tmp_path / "c.gds", 0.095)) == [
        "poly contact edge (1.000, 1.000)-(1.000, 1.170): npc 0.095 um past it"]


def test_contact_without_npc_fails(tmp_path):
    assert npc_shortfalls(contact_gds(tmp_path / "c.gds", None)) == [
        "poly contact (1.000, 1.000)-(1.170, 1.170): not under npc"]


def test_contact_half_out_of_npc_fails(tmp_path):
    lines = npc_shortfalls(contact_gds(tmp_path / "c.gds", -0.085))
    assert "poly contact (1.000, 1.000)-(1.085, 1.170): not under npc" in lines


def test_no_contact_no_shortfall(tmp_path):
    assert npc_shortfalls(contact_gds(tmp_path / "c.gds", None, contact=False)) == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no such file"):
        npc_shortfalls(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(ValueError, match="not a readable GDS"):
        npc_shortfalls(path)


@pytest.mark.parametrize("tops, count", [((), 0), (("one", "two"), 2)])
def test_top_cells_not_one_fail(tmp_path, tops, count):
    path = contact_gds(tmp_path / "c.gds", 0.1, tops=tops)
    with pytest.raises(ValueError, match=f"{count} top cells; one"):
        npc_shortfalls(path)


# ------------------------------------------------------------------------------
# The poly bar
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("extra_um", [0, 0.005, 0.01, 0.015, 0.34, 0.345, 3.0])
def test_poly_bar_npc_encloses_its_contacts(extra_um):
    """Bars from the shortest up, so that the contacts, centred, leave 0.08 um to 0.22 um at
    the bar's ends: the bar's own npc lies T.NPC_POLYCON_ENC past the outer contacts, with no
    other npc drawn."""
    cell = Cell("bar", ("g",))
    _, _, cuts = route.poly_bar(cell, 0, route.BAR_W_MIN + T.um(extra_um), 0, "g")
    npc = [box for layer, box, _ in cell.shapes if layer == "npc"]
    assert len(npc) == 1
    e = T.NPC_POLYCON_ENC
    assert (npc[0].x0, npc[0].x1) == (min(c.x0 for c in cuts) - e, max(c.x1 for c in cuts) + e)
    assert (npc[0].y0, npc[0].y1) == (cuts[0].y0 - e, cuts[0].y1 + e)


# ------------------------------------------------------------------------------
# Every case, and the test bug
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_case_npc_encloses_poly_contacts(case):
    gen, kwargs = cli.load_case(str(case))
    path = ROOT / "build" / "gds" / f"{gen(**kwargs).name}.gds"
    if not path.is_file():
        pytest.fail(f"{path}: not built; run make first")
    assert npc_shortfalls(path) == []


def test_bar_npc_fault_is_caught(tmp_path):
    """tests/faults/bar_npc_cut.patch, applied to a copy of the package, leaves the bars' own
    npc out; this mirror then has one contact 0.095 um inside the npc's edge, at the left end
    of the dummies' bar above the row."""
    path = patched_build(tmp_path, "bar_npc_cut", "mirror_plvt_w21_l3p5_k1x2x2x1_nf8")
    assert path.name == "mirror_plvt_w21p0_l3p5_k1x2x2x1_nf8_d1.gds"
    assert npc_shortfalls(path) == [
        "poly contact edge (1.045, 25.570)-(1.045, 25.740): npc 0.095 um past it"]
