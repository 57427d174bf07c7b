# ==============================================================================
# diffpair.py
# ABBA common-centroid pair with end dummies
# ==============================================================================
from .. import tech, mos, route
from ..cell import Cell
from ..draw import Box
from .guardring import ptap_ring, ntap_ring

T = tech
PORTS = ("da", "db", "ga", "gb", "s", "b")

# core shapes, implants included, to the ring: clears poly.5, li.3 and met1.2
RING_MARGIN = T.um(0.3)
RING_NAME   = {"n": "p-tap ring", "p": "n-tap ring and n-well"}


# ------------------------------------------------------------------------------
# Parameters and name
# ------------------------------------------------------------------------------

def _fmt(v_um):
    s = f"{v_um:.3f}".rstrip("0")
    if s.endswith("."):
        s += "0"
    return s.replace(".", "p")


def _bins_text(bins):
    return ", ".join(f"({w:g}, {l:g})" for w, l in bins)


def validate(device, w_um, l_um, fingers, dummies):
    """Check every parameter before anything is drawn; returns W and L on the grid."""
    if device not in T.DEVICES:
        raise ValueError(f"device = {device!r}: unknown; the devices are {', '.join(T.DEVICES)}")
    dev = T.DEVICES[device]
    for name, v in (("fingers", fingers), ("dummies", dummies)):
        if isinstance(v, bool) or not isinstance(v, int):
            raise ValueError(f"{name} = {v!r}: must be an integer")
    for name, v in (("w_um", w_um), ("l_um", l_um)):
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise ValueError(f"{name} = {v!r}: must be a number of microns")
    w = T.to_grid(w_um, "w_um")
    l = T.to_grid(l_um, "l_um")

    # model sizes
    if "bins_um" in dev:
        if (w, l) not in {(T.to_grid(bw), T.to_grid(bl)) for bw, bl in dev["bins_um"]}:
            raise ValueError(f"w_um = {w_um}, l_um = {l_um}: {device} has a model only at the "
                             f"finger sizes (W, L) in um {_bins_text(dev['bins_um'])}")
    else:
        wmin, wmax = dev["w_um"]
        lmin, lmax = dev["l_um"]
        if w < T.to_grid(wmin) or w > T.to_grid(wmax):
            raise ValueError(f"w_um = {w_um}: {device} has a model for W per finger {wmin} to {wmax} um")
        if l < T.to_grid(lmin) or l > T.to_grid(lmax):
            raise ValueError(f"l_um = {l_um}: {device} is used at L >= {lmin} um and L <= {lmax} um")

    # pattern
    if fingers < 2 or fingers % 2:
        raise ValueError(f"fingers = {fingers}: ABBA needs an even count per device, at least 2")
    if fingers > 64:
        raise ValueError(f"fingers = {fingers}: at most 64 per device in one row")
    if dummies < 1:
        raise ValueError(f"dummies = {dummies}: at least 1 per end")
    if dummies > 8:
        raise ValueError(f"dummies = {dummies}: at most 8 per end")
    return w, l


def cell_name(device, w_um, l_um, fingers, dummies):
    return f"diffpair_{T.DEVICES[device]['tag']}_w{_fmt(w_um)}_l{_fmt(l_um)}_nf{fingers}_d{dummies}"


def pattern(fingers, dummies):
    return ["d"] * dummies + list("ABBA" * (fingers // 2)) + ["d"] * dummies


def region_nets(labels):
    """Net of each diffusion region. Between A and B the diffusion is the source, between two
    A (two B) fingers their drain, and the dummy region next to the core is the core's drain."""
    drain = {"A": "da", "B": "db"}
    core = [i for i, lab in enumerate(labels) if lab != "d"]
    first, last = core[0], core[-1]
    nets = ["s"] * (len(labels) + 1)
    for k in range(first + 1, last + 1):
        a, b = labels[k - 1], labels[k]
        nets[k] = "s" if a != b else drain[a]
    nets[first] = drain[labels[first]] if nets[first + 1] == "s" else "s"
    nets[last + 1] = drain[labels[last]] if nets[last] == "s" else "s"
    for i in core:
        pair = {nets[i], nets[i + 1]}
        if pair != {"s", drain[labels[i]]}:
            raise ValueError(f"finger {i} ({labels[i]}) has regions {sorted(pair)}")
    return nets


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def diffpair(device="nfet_01v8_lvt", w_um=1.0, l_um=0.5, fingers=2, dummies=1):
    w, l = validate(device, w_um, l_um, fingers, dummies)
    dev = T.DEVICES[device]
    name = cell_name(device, w_um, l_um, fingers, dummies)
    labels = pattern(fingers, dummies)
    nets = region_nets(labels)
    cell = Cell(name, PORTS)
    cell.comment = [f"ABBA pair {device}: W {w_um} um per finger, L {l_um} um, "
                    f"{fingers} fingers per device, {dummies} dummies per end",
                    f"row (left to right): {''.join(labels)}",
                    f"ports: da db drains, ga gb gates, s common source, b body ({RING_NAME[dev['type']]})"]
    row = mos.draw_row(cell, device, labels, nets, {"A": "ga", "B": "gb", "d": "b"}, w, l,
                       body="b", source="s")
    f = row.fingers
    a_idx = [i for i, lab in enumerate(labels) if lab == "A"]
    b_idx = [i for i, lab in enumerate(labels) if lab == "B"]
    d_left = [i for i in range(dummies)]
    d_right = [len(labels) - 1 - i for i in range(dummies)]

    # gate bars, A and the dummies on top, B below
    bar_h = T.LICON + 2 * T.LICON_POLY_ENC
    bar_gap = max(T.POLY_ENDCAP + T.POLY_SPACE,                                # poly.8, poly.2
                  T.POLYCON_DIFF_SPACE - T.LICON_POLY_ENC,                     # licon.14
                  T.SDM_DIFF_ENC + T.POLYCON_PSDM_SPACE - T.LICON_POLY_ENC)    # licon.9
    top_y = w + bar_gap
    bot_y = -bar_gap - bar_h
    # finger extensions overlap the finger and the bar by one grid step so the poly is one piece
    for i in a_idx + d_left + d_right:
        cell.rect("poly", Box(f[i].x0, f[i].y1 - 1, f[i].x1, top_y + 1), "b" if labels[i] == "d" else "ga")
    for i in b_idx:
        cell.rect("poly", Box(f[i].x0, bot_y + bar_h - 1, f[i].x1, f[i].y0 + 1), "gb")
    _, li_a, _ = route.poly_bar(cell, f[a_idx[0]].x0, f[a_idx[-1]].x1, top_y, "ga")
    _, li_b, _ = route.poly_bar(cell, f[b_idx[0]].x0, f[b_idx[-1]].x1, bot_y, "gb")
    m1_a = route.gate_bar_m1(cell, li_a, "ga")
    m1_b = route.gate_bar_m1(cell, li_b, "gb")
    # npc over each side's poly contacts, one piece per side
    x_lo, x_hi = row.diff.x0, row.diff.x1
    for y0 in (top_y, bot_y):
        cell.rect("npc", Box(x_lo, y0 + T.LICON_POLY_ENC - T.NPC_POLYCON_ENC,           # licon.15
                             x_hi, y0 + bar_h - T.LICON_POLY_ENC + T.NPC_POLYCON_ENC))

    # met3 tracks, each drain next to its own gate bar and the source outermost
    track_step = route.M3_TRACK_H + T.M3_SPACE
    t0_top = max(m1_a.y1, top_y + bar_h) + T.M3_SPACE
    t0_bot = min(m1_b.y0, bot_y) - T.M3_SPACE - route.M3_TRACK_H
    # met3.4 past the outer via2s, which sit (strap - via2) / 2 inside the met1 strap's edge
    overhang = T.M3_VIA2_ENC - (row.straps[0].w - T.VIA2) // 2
    tx0 = row.straps[0].x0 - overhang
    tx1 = row.straps[-1].x1 + overhang
    trk = {
        "da":    route.track(cell, tx0, tx1, t0_top, "da"),
        "s_top": route.track(cell, tx0, tx1, t0_top + track_step, "s"),
        "db":    route.track(cell, tx0, tx1, t0_bot, "db"),
        "s_bot": route.track(cell, tx0, tx1, t0_bot - track_step, "s"),
    }

    # met2 straps from each region up or down to its tracks
    for strap, net in zip(row.straps, nets):
        ups = {"da": ["da"], "db": [], "s": ["s_top"]}[net]
        downs = {"da": [], "db": ["db"], "s": ["s_bot"]}[net]
        y_hi = max([route.strap_reach(trk[t])[1] for t in ups], default=strap.y1)
        y_lo = min([route.strap_reach(trk[t])[0] for t in downs], default=strap.y0)
        m2 = route.m2_strap(cell, strap, y_lo, y_hi, net)
        for t in ups + downs:
            route.via2_on(cell, m2, trk[t], net)

    # body ring
    tap_space = T.MV_NDIFF_PTAP_SPACE if dev["hvi"] else T.DIFFTAP_SPACE      # difftap.15b, difftap.3
    inner = cell.bbox().grow(RING_MARGIN).union(row.diff.grow(tap_space))
    if dev["type"] == "p":
        sides = ntap_ring(cell, inner, "b")
    else:
        sides = ptap_ring(cell, inner, "b", hvi=dev["hvi"])

    # dummy gate bars, their li1 carried out onto the ring
    ring_li_left = inner.x0 - T.LICON
    ring_li_right = inner.x1 + T.LICON
    route.poly_bar(cell, row.diff.x0, f[d_left[-1]].x1, top_y, "b", li_to=ring_li_left)
    route.poly_bar(cell, f[d_right[-1]].x0, row.diff.x1, top_y, "b", li_to=ring_li_right)

    # pins
    for side in sides:
        cell.pin("b", "met1", side)
    cell.pin("ga", "met1", m1_a)
    cell.pin("gb", "met1", m1_b)
    for key, port in (("da", "da"), ("db", "db"), ("s_top", "s"), ("s_bot", "s")):
        cell.pin(port, "met3", trk[key])
    cell.normalise()
    return cell
