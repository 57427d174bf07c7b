# ==============================================================================
# guardring.py
# Closed p-tap and n-tap rings around a device
# ==============================================================================
from .. import tech
from ..draw import Box, cut_positions

T = tech

# One licon and one mcon fit across the ring with met1.5 on both sides, and licon.7 and li.5
# hold along it. Tap, li1 and met1 share the width.
RING_W = T.MCON + 2 * T.M1_MCON_ENC_1D


def frame(outer, inner):
    """The four sides between two nested boxes: bottom, top, left, right."""
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]


def tap_ring(cell, inner, net, implant, hvi=False):
    """A closed tap ring whose inner edge is `inner`, with its implant, licons, li1 and mcons.
    Returns the four sides; the caller draws met1 on them as the body pin."""
    outer = inner.grow(RING_W)
    sides = frame(outer, inner)
    for side in sides:
        cell.rect("tap", side, net)
        cell.rect("li1", side, net)
    for side in frame(outer.grow(T.SDM_TAP_ENC), inner.grow(-T.SDM_TAP_ENC)):    # nsd.5b / psd.5b
        cell.rect(implant, side)

    # cuts on the centre line of each side, the side columns one cut space from the corner rows
    for layer, size, space, enc_1d in (("licon", T.LICON, T.LICON_SPACE, T.LICON_TAP_ENC_1D),
                                       ("mcon", T.MCON, T.MCON_SPACE, T.M1_MCON_ENC_1D)):
        c0, c1 = (RING_W - size) // 2, (RING_W - size) // 2 + size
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


def ptap_ring(cell, inner, net, hvi=False):
    return tap_ring(cell, inner, net, "psdm", hvi)


def ntap_ring(cell, inner, net):
    """The n-tap ring with one n-well over the ring and everything inside it."""
    sides = tap_ring(cell, inner, net, "nsdm")
    cell.rect("nwell", inner.grow(RING_W + T.NWELL_TAP_ENC))                   # difftap.10
    return sides
