"""Guard rings. So far the closed p-tap ring that the diffpair draws around its row; the ring
primitive (p-tap, n-well, deep n-well, each around a device) is step 4 of the plan."""
from .. import tech
from ..draw import Box, cut_positions

T = tech

# a licon and an mcon across the ring with met1.5 (0.06) on both sides; licon.7 (0.12) and li.5
# hold along the ring. The same width carries tap, li1 and met1.
RING_W = T.MCON + 2 * T.M1_MCON_ENC_1D


def ptap_ring(cell, inner, net):
    """A closed p-tap ring whose inner edge is `inner`: tap + psdm, licons, li1, mcons.
    Returns the four sides (bottom, top, left, right); the caller draws met1 on them as the
    body pin."""
    o = inner.grow(RING_W)
    sides = [Box(o.x0, o.y0, o.x1, inner.y0), Box(o.x0, inner.y1, o.x1, o.y1),
             Box(o.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, o.x1, inner.y1)]
    for b in sides:
        cell.rect("tap", b, net)
        cell.rect("li1", b, net)
    # psdm over the tap (psd.5a), as a frame
    po, pi = o.grow(T.SDM_DIFF_ENC), inner.grow(-T.SDM_DIFF_ENC)
    for b in (Box(po.x0, po.y0, po.x1, pi.y0), Box(po.x0, pi.y1, po.x1, po.y1),
              Box(po.x0, pi.y0, pi.x0, pi.y1), Box(pi.x1, pi.y0, po.x1, pi.y1)):
        cell.rect("psdm", b)
    # cuts on the centre line of each side (licon.7 and met1.5 hold along the ring); the side
    # columns keep one cut space from the corner rows
    for layer, size, space, enc_1d in (("licon", T.LICON, T.LICON_SPACE, T.LICON_TAP_ENC_1D),
                                       ("mcon", T.MCON, T.MCON_SPACE, T.M1_MCON_ENC_1D)):
        c0, c1 = (RING_W - size) // 2, (RING_W - size) // 2 + size
        for x in cut_positions(o.x0, o.x1, size, space, enc_1d):
            cell.rect(layer, Box(x, o.y0 + c0, x + size, o.y0 + c1), net)
            cell.rect(layer, Box(x, inner.y1 + c0, x + size, inner.y1 + c1), net)
        for y in cut_positions(inner.y0, inner.y1, size, space, space):
            cell.rect(layer, Box(o.x0 + c0, y, o.x0 + c1, y + size), net)
            cell.rect(layer, Box(inner.x1 + c0, y, inner.x1 + c1, y + size), net)
    return sides
