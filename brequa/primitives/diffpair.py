"""ABBA common-centroid differential pair in one row, dummies at both ends, in a closed p-tap
ring.

Row: d..d ABBA..ABBA d..d with shared diffusion. Between an A and a B finger the diffusion is
the common source `s`; between two A (two B) fingers it is their drain. So the core's end
regions are A drains: `da` has one diffusion region more than `db` (fingers/2 + 1 against
fingers/2), a drain-capacitance difference inherent to a one-row ABBA with shared diffusion.
Dummy gates sit on the body `b` (off), and every dummy region but the one shared with A is on
`s`; so the first dummy at each end is an off device from `da` to `s`, and LVS compares it.

Routing (symmetric for A and B under a flip about the row's axis that swaps A and B):
  top:    A gate bar (poly, li1, met1 = pin ga), then met3 tracks da and s
  bottom: B gate bar (pin gb), then met3 tracks db and s
S/D regions: licon, li1, mcon, met1 strap, via1, a met2 strap to its track(s) and via2.
"""
from .. import tech, mos, route
from ..cell import Cell
from ..draw import Box
from .guardring import ptap_ring

T = tech
PORTS = ("da", "db", "ga", "gb", "s", "b")
RING_MARGIN = T.um(0.3)   # core shapes to the ring's inner edge: covers difftap.3 from nsdm's edge, li.3, met1.2, poly.5


def _fmt(v_um):
    s = f"{v_um:.3f}".rstrip("0")
    if s.endswith("."):
        s += "0"
    return s.replace(".", "p")


def validate(device, w_um, l_um, fingers, dummies):
    """Check every parameter before anything is drawn; returns grid values."""
    if device not in T.DEVICES:
        raise ValueError(f"device = {device!r}: unknown; the devices are {', '.join(T.DEVICES)}")
    dev = T.DEVICES[device]
    if not dev["drawn"]:
        raise ValueError(f"device = {device!r}: the diffpair draws only nfet_01v8_lvt so far")
    for name, v in (("fingers", fingers), ("dummies", dummies)):
        if isinstance(v, bool) or not isinstance(v, int):
            raise ValueError(f"{name} = {v!r}: must be an integer")
    for name, v in (("w_um", w_um), ("l_um", l_um)):
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise ValueError(f"{name} = {v!r}: must be a number of microns")
    wmin, wmax = dev["w_um"]
    lmin, lmax = dev["l_um"]
    w = T.to_grid(w_um, "w_um")
    l = T.to_grid(l_um, "l_um")
    if w < T.to_grid(wmin) or w > T.to_grid(wmax):
        raise ValueError(f"w_um = {w_um}: {device} has a model for W per finger {wmin} to {wmax} um")
    if l < T.to_grid(lmin) or l > T.to_grid(lmax):
        raise ValueError(f"l_um = {l_um}: {device} has a model for L {lmin} to {lmax} um")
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
    """Net of each diffusion region; raises if a finger would lack a source or a drain."""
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


def diffpair(device="nfet_01v8_lvt", w_um=1.0, l_um=0.5, fingers=2, dummies=1):
    w, l = validate(device, w_um, l_um, fingers, dummies)
    name = cell_name(device, w_um, l_um, fingers, dummies)
    labels = pattern(fingers, dummies)
    nets = region_nets(labels)
    cell = Cell(name, PORTS)
    cell.comment = [f"ABBA pair {device}: W {w_um} um per finger, L {l_um} um, "
                    f"{fingers} fingers per device, {dummies} dummies per end",
                    f"row (left to right): {''.join(labels)}",
                    "ports: da db drains, ga gb gates, s common source, b body (p-tap ring)"]
    row = mos.draw_row(cell, device, labels, nets, {"A": "ga", "B": "gb", "d": "b"}, w, l,
                       body="b", source="s")
    f = row.fingers
    a_idx = [i for i, lab in enumerate(labels) if lab == "A"]
    b_idx = [i for i, lab in enumerate(labels) if lab == "B"]
    d_left = [i for i in range(dummies)]
    d_right = [len(labels) - 1 - i for i in range(dummies)]

    # gate bars: clear of the other device's endcap by poly.2, of the diffusion by licon.14
    bar_gap = max(T.POLY_ENDCAP + T.POLY_SPACE, T.POLYCON_DIFF_SPACE - T.LICON_POLY_ENC)
    bar_h = T.LICON + 2 * T.LICON_POLY_ENC
    top_y = w + bar_gap
    bot_y = -bar_gap - bar_h
    # finger extensions overlap the finger and the bar by one grid step so the poly is one piece
    for i in a_idx + d_left + d_right:            # up to the top bars
        cell.rect("poly", Box(f[i].x0, f[i].y1 - 1, f[i].x1, top_y + 1), "b" if labels[i] == "d" else "ga")
    for i in b_idx:                               # down to the bottom bar
        cell.rect("poly", Box(f[i].x0, bot_y + bar_h - 1, f[i].x1, f[i].y0 + 1), "gb")
    _, li_a, _ = route.poly_bar(cell, f[a_idx[0]].x0, f[a_idx[-1]].x1, top_y, "ga")
    _, li_b, _ = route.poly_bar(cell, f[b_idx[0]].x0, f[b_idx[-1]].x1, bot_y, "gb")
    m1_a = route.gate_bar_m1(cell, li_a, "ga")
    m1_b = route.gate_bar_m1(cell, li_b, "gb")
    # npc over each side's poly contacts (licon.15), one piece per side (npc.2)
    x_lo, x_hi = row.diff.x0, row.diff.x1
    for y0 in (top_y, bot_y):
        cell.rect("npc", Box(x_lo, y0 + T.LICON_POLY_ENC - T.NPC_POLYCON_ENC,
                             x_hi, y0 + bar_h - T.LICON_POLY_ENC + T.NPC_POLYCON_ENC))

    # tracks: drains nearest their own gate bar, the source outside; met3 over everything
    track_step = route.M3_TRACK_H + T.M3_SPACE
    t0_top = max(m1_a.y1, top_y + bar_h) + T.M3_SPACE
    t0_bot = min(m1_b.y0, bot_y) - T.M3_SPACE - route.M3_TRACK_H
    # met3.4 past the outer via2s, which sit (strap - via2) / 2 inside the met1 strap's edge
    overhang = T.M3_VIA2_ENC - (row.straps[0].w - T.VIA2) // 2
    tx0 = row.straps[0].x0 - overhang
    tx1 = row.straps[-1].x1 + overhang
    trk = {
        "da": route.track(cell, tx0, tx1, t0_top, "da"),
        "s_top": route.track(cell, tx0, tx1, t0_top + track_step, "s"),
        "db": route.track(cell, tx0, tx1, t0_bot, "db"),
        "s_bot": route.track(cell, tx0, tx1, t0_bot - track_step, "s"),
    }
    for strap, net in zip(row.straps, nets):
        ups = {"da": ["da"], "db": [], "s": ["s_top"]}[net]
        downs = {"da": [], "db": ["db"], "s": ["s_bot"]}[net]
        y_hi = max([route.strap_reach(trk[t])[1] for t in ups], default=strap.y1)
        y_lo = min([route.strap_reach(trk[t])[0] for t in downs], default=strap.y0)
        m2 = route.m2_strap(cell, strap, y_lo, y_hi, net)
        for t in ups + downs:
            route.via2_on(cell, m2, trk[t], net)

    # ring around all of it; dummy gate bars carry their li1 out to the ring (body)
    core = cell.bbox()
    inner = core.grow(RING_MARGIN)
    sides = ptap_ring(cell, inner, "b")
    ring_li_left = inner.x0 - T.LICON                       # well inside the ring's li1
    ring_li_right = inner.x1 + T.LICON
    route.poly_bar(cell, row.diff.x0, f[d_left[-1]].x1, top_y, "b", li_to=ring_li_left)
    route.poly_bar(cell, f[d_right[-1]].x0, row.diff.x1, top_y, "b", li_to=ring_li_right)

    for side in sides:
        cell.pin("b", "met1", side)
    cell.pin("ga", "met1", m1_a)
    cell.pin("gb", "met1", m1_b)
    for key, port in (("da", "da"), ("db", "db"), ("s_top", "s"), ("s_bot", "s")):
        cell.pin(port, "met3", trk[key])
    cell.normalise()
    return cell
