"""Straps, tracks and via stacks between a row's contacts and its pins."""
from . import tech
from .draw import Box, centred, cut_array

T = tech

# met2 strap: via2.4 on both sides of a via2 (it also holds via1 with met2.4)
M2_STRAP_W = T.VIA2 + 2 * T.M2_VIA2_ENC
# met3 track: met3.4 around a via2, drawn wider for the current of a source net
M3_TRACK_H = max(T.VIA2 + 2 * T.M3_VIA2_ENC, T.M3_W_MIN, T.um(0.4))


def m2_strap(cell, strap_m1, y_lo, y_hi, net):
    """A vertical met2 strap over a met1 strap's via1 column, from y_lo to y_hi (both
    stretched to cover the via1s with met2.5 in y)."""
    x0, x1 = centred(strap_m1.cx2, M2_STRAP_W)
    y0 = min(y_lo, strap_m1.y0)
    y1 = max(y_hi, strap_m1.y1)
    return cell.rect("met2", Box(x0, y0, x1, y1), net)


def track(cell, x0, x1, y0, net):
    """A horizontal met3 track of height M3_TRACK_H whose lower edge is y0."""
    return cell.rect("met3", Box(x0, y0, x1, y0 + M3_TRACK_H), net)


def via2_on(cell, strap_m2, trk, net):
    """One via2 where a met2 strap crosses a met3 track, centred on both."""
    cx0, cx1 = centred(strap_m2.cx2, T.VIA2)
    cy0, cy1 = centred(trk.y0 + trk.y1, T.VIA2)
    if cy0 - T.M2_VIA2_ENC_1D < strap_m2.y0 or cy1 + T.M2_VIA2_ENC_1D > strap_m2.y1:
        raise ValueError(f"met2 strap {strap_m2} does not reach past track {trk} (via2.5)")
    if cx0 - T.M3_VIA2_ENC < trk.x0 or cx1 + T.M3_VIA2_ENC > trk.x1:
        raise ValueError(f"via2 at x {cx0} overhangs track {trk} (met3.4)")
    return cell.rect("via2", Box(cx0, cy0, cx1, cy1), net)


def strap_reach(trk):
    """The y extent a met2 strap needs to hold a via2 on `trk` (via2.5 in y)."""
    cy0, cy1 = centred(trk.y0 + trk.y1, T.VIA2)
    return cy0 - T.M2_VIA2_ENC_1D, cy1 + T.M2_VIA2_ENC_1D


def poly_bar(cell, x0, x1, y0, gate_net, li_to=None):
    """A horizontal poly bar joining gates, with licons (licon.8/8a), li1 over them and npc
    NPC_POLYCON_ENC past them on every side (licon.15). A caller whose bars share a level
    joins them with an npc piece of its own (npc.2). Returns (poly box, li1 box, licon boxes).
    The li1 may be carried on to x = li_to (a ring)."""
    h = T.LICON + 2 * T.LICON_POLY_ENC                                     # licon.8 in y
    bar = cell.rect("poly", Box(x0, y0, x1, y0 + h), gate_net)
    cuts = cut_array(cell, "licon", bar, T.LICON, T.LICON_SPACE,
                     T.LICON_POLY_ENC_1D, T.LICON_POLY_ENC, gate_net)      # licon.8a in x
    npc_over(cell, cuts)
    cy0, cy1 = cuts[0].y0, cuts[0].y1
    lx0 = min(min(c.x0 for c in cuts) - T.LI_LICON_ENC_1D, x0)             # li.5 in x
    lx1 = max(max(c.x1 for c in cuts) + T.LI_LICON_ENC_1D, x1)
    if li_to is not None:
        lx0, lx1 = min(lx0, li_to), max(lx1, li_to)
    li = cell.rect("li1", Box(lx0, cy0, lx1, cy1), gate_net)
    return bar, li, cuts


def npc_over(cell, cuts):
    """One npc box over a row of poly contacts, NPC_POLYCON_ENC past the outer ones
    (licon.15)."""
    e = T.NPC_POLYCON_ENC
    return cell.rect("npc", Box(min(c.x0 for c in cuts) - e, min(c.y0 for c in cuts) - e,
                                max(c.x1 for c in cuts) + e, max(c.y1 for c in cuts) + e))


def gate_bar_m1(cell, li, net):
    """mcons along a gate li1 bar and the met1 bar over them (the trap of met1.6 pads)."""
    cuts = cut_array(cell, "mcon", li, T.MCON, T.MCON_SPACE, T.M1_MCON_ENC_1D, 0, net)
    y0 = cuts[0].y0 - T.M1_MCON_ENC                                         # met1.4 in y
    y1 = cuts[0].y1 + T.M1_MCON_ENC
    x0 = min(c.x0 for c in cuts) - T.M1_MCON_ENC_1D                         # met1.5 in x
    x1 = max(c.x1 for c in cuts) + T.M1_MCON_ENC_1D
    x0, x1 = min(x0, li.x0), max(x1, li.x1)
    need = T.min_len(T.M1_AREA_MIN_NM2, y1 - y0)                           # met1.6
    if x1 - x0 < need:
        grow = need - (x1 - x0)
        x0, x1 = x0 - grow // 2, x1 + grow - grow // 2
    return cell.rect("met1", Box(x0, y0, x1, y1), net)


# ------------------------------------------------------------------------------
# Gate bars
# ------------------------------------------------------------------------------

BAR_H     = T.LICON + 2 * T.LICON_POLY_ENC                                   # licon.8 in y
BAR_W_MIN = T.LICON + 2 * T.LICON_POLY_ENC_1D                                # licon.8a in x
BAR_GAP   = max(T.POLY_ENDCAP + T.POLY_SPACE,                                # poly.8, poly.2
                T.POLYCON_DIFF_SPACE - T.LICON_POLY_ENC,                     # licon.14
                T.SDM_DIFF_ENC + T.POLYCON_PSDM_SPACE - T.LICON_POLY_ENC)    # licon.9


def bar_levels(row):
    """Lower edges of the gate-bar rows above and below a row."""
    return row.diff.y1 + BAR_GAP, row.diff.y0 - BAR_GAP - BAR_H


def bar_npc(cell, row):
    """One npc piece a side across the row's diffusion at each bar level, over the npc of
    every bar drawn there, so that the bars' npc is one piece (npc.2)."""
    for y in bar_levels(row):
        cell.rect("npc", Box(row.diff.x0, y + T.LICON_POLY_ENC - T.NPC_POLYCON_ENC,
                             row.diff.x1, y + BAR_H - T.LICON_POLY_ENC + T.NPC_POLYCON_ENC))


def reach(finger, y_bar, up):
    """Poly from a finger to its bar, overlapping both by one grid step so the poly is one piece."""
    if up:
        return Box(finger.x0, finger.y1 - 1, finger.x1, y_bar + 1)
    return Box(finger.x0, y_bar + BAR_H - 1, finger.x1, finger.y0 + 1)


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

TRACK_STEP = M3_TRACK_H + T.M3_SPACE


def first_track(row):
    """Lower edge of the first met3 track past the gate-bar level above a row."""
    return row.diff.y1 + BAR_GAP + BAR_H + T.M3_SPACE


def row_over(track_top):
    """Lower edge of a row's diffusion whose gate-bar level below it clears a met3 track
    ending at track_top."""
    return track_top + T.M3_SPACE + BAR_H + BAR_GAP


def track_overhang(strap_w):
    """How far a met3 track must reach past a strap of width strap_w that carries a centred
    via2 (met3.4)."""
    return T.M3_VIA2_ENC - (strap_w - T.VIA2) // 2


def track_span(row):
    """x extent of a met3 track over the row's straps, met3.4 past the outer via2s."""
    overhang = track_overhang(row.straps[0].w)
    return row.straps[0].x0 - overhang, row.straps[-1].x1 + overhang


def straps_to(cell, row, tracks, up):
    """A met2 strap from every region of the row to its net's track, with its via2."""
    for strap, net in zip(row.straps, row.region_nets):
        for trk in tracks.get(net, ()):
            lo, hi = strap_reach(trk)
            m2 = m2_strap(cell, strap, strap.y0 if up else lo, hi if up else strap.y1, net)
            via2_on(cell, m2, trk, net)


# ------------------------------------------------------------------------------
# Dummies and side columns
# ------------------------------------------------------------------------------

def dummy_bars(cell, row, y, inner):
    """Each end's dummies joined on a poly bar whose li1 runs out onto the ring."""
    f = row.fingers
    core = [i for i, lab in enumerate(row.labels) if lab != "d"]
    poly_bar(cell, row.diff.x0, f[core[0] - 1].x1, y, "b", li_to=inner.x0 - T.LICON)
    poly_bar(cell, f[core[-1] + 1].x0, row.diff.x1, y, "b", li_to=inner.x1 + T.LICON)


def column(cell, x0, y_lo, y_hi, net):
    """A vertical met2 column of strap width beside the rows."""
    return cell.rect("met2", Box(x0, y_lo, x0 + M2_STRAP_W, y_hi), net)


def via1_pad(cell, col_x0, bar, net):
    """via1 from a met1 gate bar onto the met2 column at col_x0, with a met1 pad (via.4a,
    via.5a) and the bar carried out to it. Returns the column's reach in y (met2.5)."""
    cx0, cx1 = centred(2 * col_x0 + M2_STRAP_W, T.VIA1)
    cy0, cy1 = centred(bar.y0 + bar.y1, T.VIA1)
    cell.rect("via1", Box(cx0, cy0, cx1, cy1), net)
    cell.rect("met1", Box(cx0 - T.M1_VIA1_ENC_1D, cy0 - T.M1_VIA1_ENC,
                          cx1 + T.M1_VIA1_ENC_1D, cy1 + T.M1_VIA1_ENC), net)
    cell.rect("met1", Box(min(cx0, bar.x0), bar.y0, max(cx1, bar.x1), bar.y1), net)
    return cy0 - T.M2_VIA1_ENC_1D, cy1 + T.M2_VIA1_ENC_1D
