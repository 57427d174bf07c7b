# ==============================================================================
# resarray.py
# res_xhigh_po unit arrays about one centroid
# ==============================================================================
import re

from .. import tech, mos
from ..cell import Cell, Resistor
from ..draw import Box, centred, cut_positions, cut_array
from . import guardring

T = tech

DEVICE    = "res_xhigh_po"
MODEL     = "sky130_fd_pr__res_xhigh_po"
WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
# Magic reads a body 0.08 um short at each end, and that piece is at least 0.35 um (poly.1a)
L_MIN_UM  = 0.51

# the generator's ranges, not rules
L_MAX_UM     = 200.0
OUTPUTS_MAX  = 8
UNITS_MAX    = 64
PARALLEL_MAX = 8
DUMMIES_MAX  = 4
LETTERS      = "abcdefgh"
# name stem of an end dummy unit, which differs from every letter in more than case
DUMMY_STEM   = mos.DUMMY_STEM

# poly past the body at each end: the contact slot and its enclosure
HEAD        = T.RES_CONTACT_L + T.RES_CONTACT_ENC
# between units: a generator choice, well above poly.2 (0.21 um)
UNIT_GAP    = T.um(0.5)
# met1 stubs and met2 tracks hold a via1 with 0.085 um on both sides (via.5a, met2.5)
STUB_W      = T.VIA1 + 2 * T.M1_VIA1_ENC_1D
TRACK_H     = T.VIA1 + 2 * T.M2_VIA1_ENC_1D
TRACK_STEP  = TRACK_H + T.M2_SPACE                 # met2.2
# row to channel, and between two channels' tracks and stubs (met2.2, met1.2)
CHANNEL_GAP = max(T.M2_SPACE, T.M1_SPACE)
COLUMN_STEP = STUB_W + T.M1_SPACE                  # met1.2


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def outputs(units):
    """Each output as (letter, kind, count): kind 'series' joins `count` units end to end,
    'parallel' joins `count` units side by side."""
    if not isinstance(units, list) or len(units) < 2:
        raise ValueError(f"units = {units!r}: a list of two or more outputs")
    if len(units) > OUTPUTS_MAX:
        raise ValueError(f"units: {len(units)} outputs; at most {OUTPUTS_MAX}")
    out = []
    for k, value in enumerate(units):
        letter = LETTERS[k]
        if isinstance(value, str):
            match = re.fullmatch(r"1/(\d+)", value.strip())
            if not match or not 2 <= int(match.group(1)) <= PARALLEL_MAX:
                raise ValueError(f"units[{k}] = {value!r}: a whole number of units in series, or "
                                 f"'1/P' for P units in parallel, P from 2 to {PARALLEL_MAX}")
            out.append((letter, "parallel", int(match.group(1))))
            continue
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"units[{k}] = {value!r}: a count of whole units must be an integer")
        if value < 1:
            raise ValueError(f"units[{k}] = {value}: a count of units is 1 or more")
        out.append((letter, "series", value))
    total = sum(count for _, _, count in out)
    if total > UNITS_MAX:
        raise ValueError(f"units: {total} units in all; at most {UNITS_MAX}")
    return out


def validate(device, w_um, l_um, units, rows, dummies, dummy_net):
    if device != DEVICE:
        raise ValueError(f"device = {device!r}: the resistor array is drawn in {DEVICE}")
    for name, v in (("w_um", w_um), ("l_um", l_um)):
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise ValueError(f"{name} = {v!r}: must be a number of microns")
    w = T.to_grid(w_um, "w_um")
    if w not in [T.to_grid(x) for x in WIDTHS_UM]:
        raise ValueError(f"w_um = {w_um}: {DEVICE} has a model only at the widths "
                         f"{', '.join(str(x) for x in WIDTHS_UM)} um")
    l = T.to_grid(l_um, "l_um")
    if not T.to_grid(L_MIN_UM) <= l <= T.to_grid(L_MAX_UM):
        raise ValueError(f"l_um = {l_um}: a unit is {L_MIN_UM} to {L_MAX_UM} um long")
    outs = outputs(units)
    mos.integer("rows", rows)
    mos.integer("dummies", dummies)
    if rows not in (1, 2):
        raise ValueError(f"rows = {rows}: 1 or 2")
    if not 1 <= dummies <= DUMMIES_MAX:
        raise ValueError(f"dummies = {dummies}: 1 to {DUMMIES_MAX} at each end of a row")
    if rows == 2 and any(kind == "parallel" for _, kind, _ in outs):
        raise ValueError("a parallel output is drawn in one row; use rows = 1")
    if not isinstance(dummy_net, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", dummy_net):
        raise ValueError(f"dummy_net = {dummy_net!r}: a net name of lower-case letters, digits "
                         f"and '_'")
    if dummy_net in ports(outs):
        raise ValueError(f"dummy_net = {dummy_net!r} is an output's port")
    return w, l, outs


def ports(outs):
    return [f"{letter}{end}" for letter, _, _ in outs for end in (1, 2)]


def model(w):
    return f"{MODEL}_{T.to_um(w):.2f}".replace(".", "p")


def cell_name(w_um, l_um, units, rows, dummies, dummy_net):
    tokens = [f"p{v.split('/')[1].strip()}" if isinstance(v, str) else str(v) for v in units]
    name = f"resarray_w{mos.tag_um(w_um)}_l{mos.tag_um(l_um)}_u{'x'.join(tokens)}_d{dummies}"
    if rows == 2:
        name += "_r2"
    if dummy_net != "b":
        name += f"_dn{dummy_net}"
    return name


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def pattern(outs, rows):
    """Output index of every active unit, row by row. One row is mirror-symmetric about its
    centre; two rows are point-symmetric, the second row the first reversed."""
    counts = [count for _, _, count in outs]
    odd = [LETTERS[k] for k, c in enumerate(counts) if c % 2]
    doubled = "[" + ", ".join(str(2 * c) for c in counts) + "]"
    if rows == 1:
        if len(odd) > 1:
            raise ValueError(f"outputs {' and '.join(odd)} have odd unit counts; one row centres "
                             f"at most one odd output, so they cannot share a centroid "
                             f"(units = {doubled} would)")
        half = mos.interleave([c // 2 for c in counts])
        centre = [k for k, c in enumerate(counts) if c % 2]
        return [half + centre + half[::-1]]
    if odd:
        raise ValueError(f"output{'s' if len(odd) > 1 else ''} {' and '.join(odd)} "
                         f"{'have' if len(odd) > 1 else 'has'} an odd unit count; two rows "
                         f"hold half of every output in each row (units = {doubled} would)")
    first = mos.interleave([c // 2 for c in counts])
    return [first, first[::-1]]


# ------------------------------------------------------------------------------
# Nets of the heads
# ------------------------------------------------------------------------------

def head_nets(outs, rows_pattern, dummies):
    """Net of each unit's bottom and top head, keyed by (row, column), and each net's rank: its
    place along its output's chain, then the output. A series output enters its first unit at
    the bottom and alternates; in two rows its first-row part ends at a top head, and the joint
    crosses to a bottom head of the second."""
    heads = {}
    rank = {}
    for k, (letter, kind, count) in enumerate(outs):
        places = [(r, dummies + c) for r, row in enumerate(rows_pattern)
                  for c, out in enumerate(row) if out == k]
        # the second row is walked right to left, back towards the first row's end
        places = ([p for p in places if p[0] == 0]
                  + sorted((p for p in places if p[0] == 1), key=lambda p: -p[1]))
        first, last = f"{letter}1", f"{letter}2"
        if kind == "parallel":
            for place in places:
                heads[place] = (first, last)
            rank.update({first: (0, k), last: (1, k)})
            continue

        in_first_row = sum(1 for p in places if p[0] == 0)
        enter = "bot" if in_first_row % 2 or len(rows_pattern) == 1 else "top"
        net = first
        rank[first] = (0, k)
        for i, place in enumerate(places):
            exit_side = "top" if enter == "bot" else "bot"
            nxt = last if i == len(places) - 1 else f"{letter}_j{i + 1}"
            rank[nxt] = (i + 1, k)
            heads[place] = (net, nxt) if enter == "bot" else (nxt, net)
            net = nxt
            if i + 1 < len(places):
                enter = exit_side if places[i + 1][0] == place[0] else "bot"
    return heads, rank


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def unit(cell, x0, y0, w, l, bot_net, top_net):
    """One unit: poly with its body marked, a contact slot row in each head, and li1, mcons and
    a met1 pad over each head."""
    cell.rect("poly", Box(x0, y0, x0 + w, y0 + l + 2 * HEAD))
    cell.rect("polyres", Box(x0, y0 + HEAD, x0 + w, y0 + HEAD + l))
    for net, h0, c0 in ((bot_net, y0, y0 + T.RES_CONTACT_ENC),
                        (top_net, y0 + HEAD + l, y0 + HEAD + l)):
        head = Box(x0, h0, x0 + w, h0 + HEAD)
        for x in cut_positions(x0, x0 + w, T.RES_CONTACT_W, T.RES_CONTACT_SPACE, T.RES_CONTACT_ENC):
            cell.rect("licon", Box(x, c0, x + T.RES_CONTACT_W, c0 + T.RES_CONTACT_L), net)
        cell.rect("li1", head, net)
        cut_array(cell, "mcon", head, T.MCON, T.MCON_SPACE, T.M1_MCON_ENC_1D, T.M1_MCON_ENC_1D, net)
        cell.rect("met1", head, net)


def via1_at(cell, x_c2, track, net):
    cx0, cx1 = centred(x_c2, T.VIA1)
    cy0, cy1 = centred(track.y0 + track.y1, T.VIA1)
    cell.rect("via1", Box(cx0, cy0, cx1, cy1), net)


def resarray(device=DEVICE, w_um=1.41, l_um=10.0, units=None, rows=1, dummies=1, dummy_net="b"):
    units = [2, 2] if units is None else units
    w, l, outs = validate(device, w_um, l_um, units, rows, dummies, dummy_net)
    rows_pattern = pattern(outs, rows)
    heads, rank = head_nets(outs, rows_pattern, dummies)

    port_list = ports(outs) + ["b"] + ([] if dummy_net == "b" else [dummy_net])
    cell = Cell(cell_name(w_um, l_um, units, rows, dummies, dummy_net), port_list)
    text = ", ".join(f"{letter} {count} in {kind}" for letter, kind, count in outs)
    cell.comment = [f"{DEVICE} units W {w_um} um, L {l_um} um; outputs {text}",
                    f"{rows} row{'s' if rows == 2 else ''}, {dummies} dummy unit(s) at each row end "
                    f"on net {dummy_net}",
                    "ports: X1 and X2 the ends of output X, b body (the ring)"]

    columns = len(rows_pattern[0]) + 2 * dummies
    pitch = w + UNIT_GAP
    height = l + 2 * HEAD

    # channels: row r's heads meet their tracks below (2r) and above (2r + 1)
    tracks_of = {ch: [] for ch in range(2 * rows)}
    for (r, _), (bot, top) in sorted(heads.items()):
        for ch, net in ((2 * r, bot), (2 * r + 1, top)):
            if net not in tracks_of[ch]:
                tracks_of[ch].append(net)
    # the outputs' tracks alternate, so that no output's heads lie nearer their tracks
    if dummy_net != "b":
        tracks_of[0].append(dummy_net)
        rank[dummy_net] = (UNITS_MAX + 1, 0)
    for nets in tracks_of.values():
        nets.sort(key=rank.get)

    def channel_h(ch):
        m = len(tracks_of[ch])
        return m * TRACK_H + (m - 1) * T.M2_SPACE if m else 0

    # row and channel heights, bottom up
    row_y, channel_y = [], {}
    y = 0
    for r in range(rows):
        channel_y[2 * r] = (y, y + channel_h(2 * r))
        y += channel_h(2 * r) + CHANNEL_GAP
        row_y.append(y)
        y += height + CHANNEL_GAP
        channel_y[2 * r + 1] = (y, y + channel_h(2 * r + 1))
        y += channel_h(2 * r + 1) + CHANNEL_GAP

    # nets that cross between the rows, each on a met1 column at both sides
    crossing = [n for n in tracks_of.get(1, []) if n in tracks_of.get(2, [])]
    array_x0 = 0
    array_x1 = (columns - 1) * pitch + w
    left = [array_x0 - UNIT_GAP - STUB_W - i * COLUMN_STEP for i in range(len(crossing))]
    right = [array_x1 + UNIT_GAP + i * COLUMN_STEP for i in range(len(crossing))]
    t_x0 = min(left, default=array_x0)
    t_x1 = max((x + STUB_W for x in right), default=array_x1)

    track_box = {}
    for ch, nets in tracks_of.items():
        y0, y1 = channel_y[ch]
        # the track nearest the row first
        nearest_low = ch % 2 == 1
        for i, net in enumerate(nets):
            if nearest_low:
                ty0 = y0 + i * TRACK_STEP
            else:
                ty0 = y1 - TRACK_H - i * TRACK_STEP
            track_box[(ch, net)] = cell.rect("met2", Box(t_x0, ty0, t_x1, ty0 + TRACK_H), net)

    # units and their stubs
    model_name = model(w)
    dummy_cols = list(range(dummies)) + list(range(columns - dummies, columns))
    count_of = {}
    for r in range(rows):
        for c in range(columns):
            x0 = c * pitch
            if c in dummy_cols:
                bot = top = dummy_net
                stem = DUMMY_STEM
            else:
                bot, top = heads[(r, c)]
                stem = outs[rows_pattern[r][c - dummies]][0]
            unit(cell, x0, row_y[r], w, l, bot, top)
            count_of[stem] = count_of.get(stem, 0) + 1
            cell.device(Resistor(f"R{stem}{count_of[stem]}", model_name, bot, top, "b", l))
            sx0, sx1 = centred(2 * x0 + w, STUB_W)
            if c in dummy_cols:
                continue
            bottom, above = channel_y[2 * r], channel_y[2 * r + 1]
            for ch, net, stub in ((2 * r, bot, Box(sx0, bottom[0], sx1, row_y[r] + HEAD)),
                                  (2 * r + 1, top, Box(sx0, row_y[r] + height - HEAD, sx1, above[1]))):
                cell.rect("met1", stub, net)
                via1_at(cell, 2 * x0 + w, track_box[(ch, net)], net)

    # dummy columns: one met1 strap from the lowest head to the highest
    low, high = row_y[0], row_y[-1] + height
    for c in dummy_cols:
        x0 = c * pitch
        sx0, sx1 = centred(2 * x0 + w, STUB_W)
        y_lo = channel_y[0][0] if dummy_net != "b" else low
        cell.rect("met1", Box(sx0, y_lo, sx1, high), dummy_net)
        if dummy_net != "b":
            via1_at(cell, 2 * x0 + w, track_box[(0, dummy_net)], dummy_net)

    # crossing columns, each joining its net's tracks in channels 1 and 2 and, like a stub,
    # running the whole height of both channels
    for i, net in enumerate(crossing):
        lo, hi = track_box[(1, net)], track_box[(2, net)]
        for x in (left[i], right[i]):
            cell.rect("met1", Box(x, channel_y[1][0], x + STUB_W, channel_y[2][1]), net)
            via1_at(cell, 2 * x + STUB_W, lo, net)
            via1_at(cell, 2 * x + STUB_W, hi, net)

    # implants over the whole array of poly
    poly = Box(0, row_y[0], array_x1, row_y[-1] + height)
    cell.rect("npc", poly.grow(T.NPC_RES_ENC))
    cell.rect("urpm", poly.grow(T.URPM_RES_ENC))
    cell.rect("psdm", poly.grow(T.PSDM_RES_ENC))

    for port in ports(outs) + ([] if dummy_net == "b" else [dummy_net]):
        for (ch, net), box in track_box.items():
            if net == port:
                cell.pin(port, "met2", box)

    inner = guardring.enclose(cell, "ptap", "b")
    # p+ implant from the array to the ring, as one piece (psdm.1)
    cell.rect("psdm", inner)
    # dummies to the ring: met1 over the bodies, between the head pads so that no notch forms
    if dummy_net == "b":
        for r in range(rows):
            by0, by1 = row_y[r] + HEAD, row_y[r] + HEAD + l
            cell.rect("met1", Box(inner.x0, by0, (dummies - 1) * pitch + w, by1), "b")
            cell.rect("met1", Box((columns - dummies) * pitch, by0, inner.x1, by1), "b")
    cell.normalise()
    return cell
