# ==============================================================================
# guardring.py
# Closed p-tap, n-well and deep n-well rings around a core
# ==============================================================================
from .. import tech, mos, route
from ..cell import Cell
from ..draw import Box, cut_positions

T = tech

KINDS = {
    "ptap":  "p-tap ring on the substrate",
    "nwell": "n-tap ring with one n-well over the ring and all it encloses",
    "dnw":   "p-tap ring in a p-well isolated by deep n-well, closed by an n-tap ring in an n-well ring",
}
# the device that each kind is drawn around in its own case
KIND_DEVICES = {"ptap": ("nfet_01v8_lvt", "nfet_03v3_nvt"), "nwell": ("pfet_01v8_lvt",),
                "dnw": ("nfet_01v8_lvt",)}

# core shapes, implants included, to the ring: clears poly.5, li.3 and met1.2
RING_MARGIN      = T.um(0.3)

# the generator's parameter ranges, not rules
CONTACT_ROWS_MAX = 4
RING_W_MAX       = T.um(5.0)


# ------------------------------------------------------------------------------
# Ring width and sides
# ------------------------------------------------------------------------------

def least_width(contact_rows):
    """Tap, li1 and met1 share the width: the rows of mcons with met1.5 on both sides. The
    licon rows, at their own smaller pitch, fit in the same width."""
    mcons = contact_rows * T.MCON + (contact_rows - 1) * T.MCON_SPACE
    licons = contact_rows * T.LICON + (contact_rows - 1) * T.LICON_SPACE
    return max(mcons, licons) + 2 * T.M1_MCON_ENC_1D


RING_W = least_width(1)


def frame(outer, inner):
    """The four sides between two nested boxes: bottom, top, left, right."""
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]


def across(width, size, space, rows):
    """Offsets of `rows` cut rows centred across a side of `width`."""
    span = rows * size + (rows - 1) * space
    start = (width - span) // 2
    return [start + k * (size + space) for k in range(rows)]


def tap_ring(cell, inner, net, implant, width=RING_W, contact_rows=1, hvi=False):
    """A closed tap ring whose inner edge is `inner`, with its implant, licons, li1, mcons and
    met1. Returns the four met1 sides."""
    outer = inner.grow(width)
    sides = frame(outer, inner)
    for side in sides:
        cell.rect("tap", side, net)
        cell.rect("li1", side, net)
        cell.rect("met1", side, net)
    for side in frame(outer.grow(T.SDM_TAP_ENC), inner.grow(-T.SDM_TAP_ENC)):    # nsd.5b / psd.5b
        cell.rect(implant, side)

    # corner rows run the full outer width, and the side columns stop one cut space short of them
    for layer, size, space, enc_1d in (("licon", T.LICON, T.LICON_SPACE, T.LICON_TAP_ENC_1D),
                                       ("mcon", T.MCON, T.MCON_SPACE, T.M1_MCON_ENC_1D)):
        for c0 in across(width, size, space, contact_rows):
            c1 = c0 + size
            for x in cut_positions(outer.x0, outer.x1, size, space, enc_1d):
                cell.rect(layer, Box(x, outer.y0 + c0, x + size, outer.y0 + c1), net)
                cell.rect(layer, Box(x, inner.y1 + c0, x + size, inner.y1 + c1), net)
            for y in cut_positions(inner.y0, inner.y1, size, space, space):
                cell.rect(layer, Box(outer.x0 + c0, y, outer.x0 + c1, y + size), net)
                cell.rect(layer, Box(inner.x1 + c0, y, inner.x1 + c1, y + size), net)

    # thick oxide over the ring and all it encloses
    if hvi:
        cell.rect("hvi", outer.grow(T.HVI_DIFFTAP_ENC))                       # difftap.22
    return sides


# ------------------------------------------------------------------------------
# Rings around a core
# ------------------------------------------------------------------------------

def core_inner(cell, hvi=False):
    """Inner edge of a ring around everything drawn so far: the margin past every shape, and
    the tap spacing past every diffusion."""
    tap_space = T.MV_NDIFF_PTAP_SPACE if hvi else T.DIFFTAP_SPACE        # difftap.15b, difftap.3
    inner = cell.bbox().grow(RING_MARGIN)
    for layer, box, _ in cell.shapes:
        if layer == "diff":
            inner = inner.union(box.grow(tap_space))
    return inner


def depth2(lo, hi, edge0, edge1):
    """Twice the largest distance from a point of [lo, hi] to the nearer of two edges."""
    p2 = min(max(edge0 + edge1, 2 * lo), 2 * hi)
    return min(p2 - 2 * edge0, 2 * edge1 - p2)


def licon_gap(width, contact_rows):
    """How far the innermost licon row of a ring side lies outside the ring's inner edge."""
    return width - across(width, T.LICON, T.LICON_SPACE, contact_rows)[-1] - T.LICON


def check_reach(cell, inner, width, contact_rows):
    """Every diffusion must lie within TAP_REACH of the ring's inner licon row (LU.2, LU.3)."""
    depths = [min(depth2(b.x0, b.x1, inner.x0, inner.x1), depth2(b.y0, b.y1, inner.y0, inner.y1))
              for layer, b, _ in cell.shapes if layer == "diff"]
    if not depths:
        return
    far2 = max(depths) + 2 * licon_gap(width, contact_rows)
    if far2 > 2 * T.TAP_REACH:
        raise ValueError(f"{cell.name}: diffusion lies {T.to_um(far2) / 2:g} um from the ring's "
                         f"licons, and LU.2 and LU.3 allow {T.to_um(T.TAP_REACH):g} um; narrower "
                         f"fingers hold it")


def enclose(cell, kind, net="b", well_net=None, width=RING_W, contact_rows=1, hvi=False):
    """Draw a ring of `kind` around the cell's core and pin its met1 sides. `net` is the body
    that the ring ties; `well_net` is the n-well ring of the deep n-well kind. Returns the inner
    edge of the innermost ring, up to which the core's li1 may be carried."""
    if kind not in KINDS:
        raise ValueError(f"kind = {kind!r}: the rings are {', '.join(KINDS)}")
    if width < least_width(contact_rows):
        raise ValueError(f"a ring of {contact_rows} contact rows is at least "
                         f"{T.to_um(least_width(contact_rows))} um wide")
    inner = core_inner(cell, hvi)
    check_reach(cell, inner, width, contact_rows)

    if kind == "ptap":
        sides = {net: tap_ring(cell, inner, net, "psdm", width, contact_rows, hvi)}
    elif kind == "nwell":
        sides = {net: tap_ring(cell, inner, net, "nsdm", width, contact_rows, hvi)}
        cell.rect("nwell", inner.grow(width + T.NWELL_TAP_ENC))                # difftap.10
    else:
        if hvi or well_net is None:
            raise ValueError("the deep n-well ring is drawn around thin-oxide nfets, with a net "
                             "for its n-well ring")
        sides = {net: tap_ring(cell, inner, net, "psdm", width, contact_rows)}
        sides[well_net] = _deep_nwell(cell, inner.grow(width), well_net, width, contact_rows)

    for pin_net, boxes in sides.items():
        for side in boxes:
            cell.pin(pin_net, "met1", side)
    return inner


def _deep_nwell(cell, body_outer, net, width, contact_rows):
    """Deep n-well under the p-tap ring and all it holds, and an n-well ring over the deep
    n-well's edge with an n-tap ring in it. Inside the n-well ring is the isolated p-well."""
    hole = body_outer.grow(T.PTAP_NWELL_SPACE)                               # difftap.11
    band = max(T.DNWELL_NWELL_ENC + T.NWELL_DNWELL_ENC,                       # nwell.6, nwell.5
               width + 2 * T.NWELL_TAP_ENC, T.NWELL_W_MIN)                    # difftap.10, nwell.1
    dnwell = hole.grow(T.DNWELL_NWELL_ENC)
    if min(dnwell.w, dnwell.h) < T.DNWELL_W_MIN:
        raise ValueError(f"deep n-well {T.to_um(dnwell.w)} x {T.to_um(dnwell.h)} um is under "
                         f"dnwell.2")
    cell.rect("dnwell", dnwell)
    for side in frame(hole.grow(band), hole):
        cell.rect("nwell", side)
    return tap_ring(cell, hole.grow((band - width) // 2), net, "nsdm", width, contact_rows)


# ------------------------------------------------------------------------------
# The ring cases: one device in each kind of ring
# ------------------------------------------------------------------------------

def validate(kind, device, w_um, l_um, fingers, contact_rows, ring_w_um):
    """Check every parameter before anything is drawn; returns W, L and the ring width on the
    grid."""
    if kind not in KINDS:
        raise ValueError(f"kind = {kind!r}: the rings are {', '.join(KINDS)}")
    w, l = mos.size(device, w_um, l_um)
    if device not in KIND_DEVICES[kind]:
        raise ValueError(f"device = {device!r}: the {kind} ring is drawn around "
                         f"{' or '.join(KIND_DEVICES[kind])}")
    mos.integer("fingers", fingers)
    mos.integer("contact_rows", contact_rows)
    if not 1 <= fingers <= 64:
        raise ValueError(f"fingers = {fingers}: 1 to 64")
    if not 1 <= contact_rows <= CONTACT_ROWS_MAX:
        raise ValueError(f"contact_rows = {contact_rows}: 1 to {CONTACT_ROWS_MAX}")
    least = least_width(contact_rows)
    if ring_w_um is None:
        return w, l, least
    if isinstance(ring_w_um, bool) or not isinstance(ring_w_um, (int, float)):
        raise ValueError(f"ring_w_um = {ring_w_um!r}: must be a number of microns")
    ring_w = T.to_grid(ring_w_um, "ring_w_um")
    if not least <= ring_w <= RING_W_MAX:
        raise ValueError(f"ring_w_um = {ring_w_um}: {T.to_um(least)} to {T.to_um(RING_W_MAX)} um "
                         f"for {contact_rows} contact rows")
    return w, l, ring_w


def cell_name(kind, device, w_um, l_um, fingers, contact_rows=1, ring_w_um=None):
    tag = T.DEVICES[device]["tag"]
    name = f"guardring_{kind}_{tag}_w{mos.tag_um(w_um)}_l{mos.tag_um(l_um)}_nf{fingers}"
    if contact_rows != 1:
        name += f"_c{contact_rows}"
    if ring_w_um is not None:
        name += f"_rw{mos.tag_um(ring_w_um)}"
    return name


def guardring(kind="ptap", device="nfet_01v8_lvt", w_um=1.0, l_um=0.5, fingers=2,
              contact_rows=1, ring_w_um=None):
    w, l, ring_w = validate(kind, device, w_um, l_um, fingers, contact_rows, ring_w_um)
    dev = T.DEVICES[device]
    ports = ("d", "g", "s", "b", "nw") if kind == "dnw" else ("d", "g", "s", "b")
    cell = Cell(cell_name(kind, device, w_um, l_um, fingers, contact_rows, ring_w_um), ports)
    rows_text = "one contact row" if contact_rows == 1 else f"{contact_rows} contact rows"
    cell.comment = [f"{KINDS[kind]}, {T.to_um(ring_w)} um wide, {rows_text}",
                    f"around {device}: W {w_um} um per finger, L {l_um} um, {fingers} fingers",
                    "ports: d drain, g gate, s source, b body (the ring)"
                    + (", nw n-well ring and deep n-well" if kind == "dnw" else "")]

    # the device, its gate bar above and its met3 tracks below
    nets = ["s" if j % 2 == 0 else "d" for j in range(fingers + 1)]
    row = mos.draw_row(cell, device, ["M"] * fingers, nets, {"M": "g"}, w, l, body="b", source="s")
    y_bar = row.diff.y1 + route.BAR_GAP
    for finger in row.fingers:
        cell.rect("poly", route.reach(finger, y_bar, True), "g")
    x0, x1 = row.fingers[0].x0, row.fingers[-1].x1
    if x1 - x0 < route.BAR_W_MIN:
        x0 = (x0 + x1 - route.BAR_W_MIN) // 2
        x1 = x0 + route.BAR_W_MIN
    _, li, _ = route.poly_bar(cell, x0, x1, y_bar, "g")
    gate = route.gate_bar_m1(cell, li, "g")
    # as wide as the row, over the bar's own npc (licon.15 in y)
    cell.rect("npc", Box(row.diff.x0, y_bar + T.LICON_POLY_ENC - T.NPC_POLYCON_ENC,
                         row.diff.x1, y_bar + route.BAR_H - T.LICON_POLY_ENC + T.NPC_POLYCON_ENC))

    # no rule ties met3 to poly: the met3 space (met3.2) is kept below the fingers' poly ends
    # only so that the tracks clear the row
    t_x0, t_x1 = route.track_span(row)
    t_d = row.diff.y0 - T.POLY_ENDCAP - T.M3_SPACE - route.M3_TRACK_H
    d = route.track(cell, t_x0, t_x1, t_d, "d")
    s = route.track(cell, t_x0, t_x1, t_d - route.TRACK_STEP, "s")
    route.straps_to(cell, row, {"d": [d], "s": [s]}, up=False)
    cell.pin("g", "met1", gate)
    cell.pin("d", "met3", d)
    cell.pin("s", "met3", s)

    enclose(cell, kind, "b", "nw" if kind == "dnw" else None, ring_w, contact_rows, dev["hvi"])
    cell.normalise()
    return cell
