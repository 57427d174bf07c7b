# ==============================================================================
# mirror.py
# Ratioed current mirror about one centroid, end dummies
# ==============================================================================
from fractions import Fraction

from .. import tech, mos, route
from ..cell import Cell
from ..draw import Box, centred
from . import guardring

T = tech

DEVICES      = ("nfet_01v8_lvt", "pfet_01v8_lvt")
RING         = {"n": "ptap", "p": "nwell"}
RING_NAME    = {"n": "p-tap ring", "p": "n-tap ring and n-well"}
OUTPUTS      = "ABCDEFGH"
RATIO_MAX    = 16
FINGERS_MAX  = 16
ROW_MAX      = 128          # fingers of one row, dummies left out


# ------------------------------------------------------------------------------
# Parameters and name
# ------------------------------------------------------------------------------

def ratio_text(ratios):
    return ":".join(str(r) for r in ratios)


def validate(device, w_um, l_um, ratios, fingers, dummies, rows=1):
    """Check every parameter before anything is drawn; returns W, L and each row's labels."""
    if device == "nfet_03v3_nvt":
        raise ValueError(f"device = {device!r}: the native device is the input pair's, and has no "
                         f"mirror; the mirrors are {', '.join(DEVICES)}")
    w, l = mos.size(device, w_um, l_um)
    if device not in DEVICES:
        raise ValueError(f"device = {device!r}: the mirrors are {', '.join(DEVICES)}")

    if not isinstance(ratios, (list, tuple)):
        raise ValueError(f"ratios = {ratios!r}: a list of unit counts, the reference's first")
    if not 2 <= len(ratios) <= 1 + len(OUTPUTS):
        raise ValueError(f"ratios = {ratios!r}: a reference and 1 to {len(OUTPUTS)} outputs")
    for r in ratios:
        mos.integer("ratios", r)
        if not 1 <= r <= RATIO_MAX:
            raise ValueError(f"ratios = {ratios!r}: every entry is a unit count from 1 to {RATIO_MAX}")
    for name, v in (("fingers", fingers), ("dummies", dummies), ("rows", rows)):
        mos.integer(name, v)
    if not 1 <= fingers <= FINGERS_MAX:
        raise ValueError(f"fingers = {fingers}: 1 to {FINGERS_MAX} fingers a unit")
    if not 1 <= dummies <= 8:
        raise ValueError(f"dummies = {dummies}: 1 to 8 per end")
    if rows not in (1, 2):
        raise ValueError(f"rows = {rows}: one row or two")
    per_row = sum(ratios) * fingers // rows
    if per_row > ROW_MAX:
        raise ValueError(f"ratios {ratio_text(ratios)} with {fingers} fingers a unit give {per_row} "
                         f"fingers a row; at most {ROW_MAX}")

    labels = arrange(ratios, fingers, rows)
    if labels is None:
        raise ValueError(f"ratios {ratio_text(ratios)} with {layout(fingers, rows)}: no arrangement "
                         f"of this generator puts every device about one centroid, because each "
                         f"drain region takes two fingers of one device; "
                         f"{suggest(ratios, fingers, rows)}")
    return w, l, labels


def layout(fingers, rows):
    return f"{fingers} finger{'s' * (fingers > 1)} a unit in {('one row', 'two rows')[rows - 1]}"


def suggest(ratios, fingers, rows):
    """The nearest layout that holds the ratio: fewer fingers first, the asked rows first."""
    for k in range(2, FINGERS_MAX // fingers + 1):
        for r in (rows, 3 - rows):
            if sum(ratios) * fingers * k // r <= ROW_MAX and arrange(ratios, fingers * k, r):
                return f"{layout(fingers * k, r)} holds it"
    return f"no layout of up to {FINGERS_MAX} fingers a unit holds it"


def cell_name(device, w_um, l_um, ratios, fingers, dummies, rows=1):
    tag = T.DEVICES[device]["tag"]
    name = (f"mirror_{tag}_w{mos.tag_um(w_um)}_l{mos.tag_um(l_um)}"
            f"_k{'x'.join(str(r) for r in ratios)}_nf{fingers}_d{dummies}")
    return name if rows == 1 else f"{name}_r{rows}"


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------
# A row is built from pairs, two fingers of one device around their own drain, and at most one
# single finger at each end whose drain faces the dummies. Any order of pairs is a valid row.

def letters(ratios):
    return ["R"] + list(OUTPUTS[:len(ratios) - 1])


def spread(counts):
    """The letters of `counts` in an order that spreads each evenly: the k-th of c copies of a
    letter goes near (k + 1/2) / c of the way along. Ties keep the order of `counts`."""
    slots = sorted((Fraction(2 * k + 1, 2 * c), i, letter)
                   for i, (letter, c) in enumerate(counts.items()) for k in range(c))
    return [letter for _, _, letter in slots]


def one_row(count):
    """A palindrome of fingers, so every device's centroid is the row's middle. Each device
    needs whole pairs, and at most one device an odd count of pairs, which takes the middle.
    Failing that, one device may give one pair to the two ends."""
    if any(c % 2 for c in count.values()):
        return None
    for ends in [None, *count]:
        pairs = {x: c // 2 - (x == ends) for x, c in count.items()}
        odd = [x for x, p in pairs.items() if p % 2]
        if len(odd) > 1:
            continue
        half = spread({x: p // 2 for x, p in pairs.items() if p // 2})
        labels = [x for x in half + odd + half[::-1] for _ in range(2)]
        return [ends] + labels + [ends] if ends else labels
    return None


def two_rows(count):
    """Row 2 is row 1 reversed, so every device's centroid is the middle of the array if each
    row holds half its fingers. Row 1 holds pairs and up to two singles at its ends."""
    if any(c % 2 for c in count.values()):
        return None
    half = {x: c // 2 for x, c in count.items()}
    odd = [x for x, c in half.items() if c % 2]
    if len(odd) > 2:
        return None
    labels = [x for x in spread({x: c // 2 for x, c in half.items() if c // 2}) for _ in range(2)]
    if odd:
        labels = labels + [odd[-1]]
    if len(odd) == 2:
        labels = [odd[0]] + labels
    return [labels, labels[::-1]]


def arrange(ratios, fingers, rows):
    """Core labels of each row, or None when no arrangement shares one centroid."""
    count = {x: r * fingers for x, r in zip(letters(ratios), ratios)}
    if rows == 1:
        labels = one_row(count)
        return None if labels is None else [labels]
    return two_rows(count)


def pattern(ratios, fingers, dummies, rows=1):
    """Finger labels of each row, left to right, dummies ('d') included."""
    return [["d"] * dummies + labels + ["d"] * dummies
            for labels in arrange(ratios, fingers, rows)]


def drains(ratios):
    """Drain net of each letter: ref for the reference, o1, o2 ... for the outputs."""
    return {x: "ref" if x == "R" else f"o{k}" for k, x in enumerate(letters(ratios))}


# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

def gate_bar(cell, row, down, diode=True):
    """Every core finger joins one gate bar, below the row when `down`, else above; the
    dummies reach to the level of a bar on the other side, and their own bars are drawn once
    the ring is placed. With `diode`, each reference drain's met1 strap runs on to the bar.
    Returns the met1 bar and the y of the dummies' bars."""
    f = row.fingers
    y_up, y_down = route.bar_levels(row)
    y_bar, y_dummy = (y_down, y_up) if down else (y_up, y_down)
    core = [i for i, lab in enumerate(row.labels) if lab != "d"]
    for i, lab in enumerate(row.labels):
        to_up = (lab == "d") == down
        cell.rect("poly", route.reach(f[i], y_dummy if lab == "d" else y_bar, to_up),
                  "b" if lab == "d" else "ref")
    _, li, _ = route.poly_bar(cell, f[core[0]].x0, f[core[-1]].x1, y_bar, "ref")
    bar = route.gate_bar_m1(cell, li, "ref")
    if diode:
        bar = diode_straps(cell, row, bar, "ref")
    route.bar_npc(cell, row)
    return bar, y_dummy


def diode_straps(cell, row, bar, net):
    """The met1 bar carried out over every strap of `net` in the row, and each strap run on
    to it. Returns the widened bar."""
    own = [strap for strap, region in zip(row.straps, row.region_nets) if region == net]
    bar = cell.rect("met1", Box(min(bar.x0, own[0].x0), bar.y0, max(bar.x1, own[-1].x1), bar.y1), net)
    for strap in own:
        cell.rect("met1", strap.union(Box(strap.x0, bar.y0, strap.x1, bar.y1)), net)
        route.m2_strap(cell, strap, strap.y0, strap.y1, net)
    return bar


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def mirror(device="nfet_01v8_lvt", w_um=2.0, l_um=2.0, ratios=(1, 1), fingers=2, dummies=1, rows=1):
    w, l, _ = validate(device, w_um, l_um, ratios, fingers, dummies, rows)
    dev = T.DEVICES[device]
    name = cell_name(device, w_um, l_um, ratios, fingers, dummies, rows)
    rows_labels = pattern(ratios, fingers, dummies, rows)
    nets = drains(ratios)
    outputs = [nets[x] for x in letters(ratios)[1:]]
    cell = Cell(name, ("ref", *outputs, "s", "b"))
    cell.comment = [f"ratioed mirror {device}: W {w_um} um per finger, L {l_um} um, ratios "
                    f"{ratio_text(ratios)}, {fingers} finger(s) a unit, {dummies} dummies per end",
                    *(f"row {k + 1} (left to right): {''.join(labels)}"
                      for k, labels in enumerate(rows_labels)),
                    "R is the diode-connected reference, " +
                    ", ".join(f"{x} drives {nets[x]}" for x in letters(ratios)[1:]),
                    f"ports: ref reference drain and gates, {', '.join(outputs)} output drains, "
                    f"s common source, b body ({RING_NAME[dev['type']]})"]
    gate_nets = {**{x: "ref" for x in letters(ratios)}, "d": "b"}

    def draw(labels, y0):
        return mos.draw_row(cell, device, labels, mos.region_nets(labels, nets), gate_nets, w, l,
                            body="b", source="s", y0=y0)

    if rows == 1:
        placed, dummy_y = _one_row(cell, draw(rows_labels[0], 0), outputs)
    else:
        placed, dummy_y = _two_rows(cell, draw, rows_labels, outputs)

    inner = guardring.enclose(cell, RING[dev["type"]], "b", hvi=dev["hvi"])
    for row, y in zip(placed, dummy_y):
        route.dummy_bars(cell, row, y, inner)
    cell.normalise()
    return cell


def _one_row(cell, row, outputs):
    """Gate bar below the row. Every output has a track above and one below, in opposite
    orders, so each output's straps reach past the same count of tracks. The source tracks
    are the outer ones on both sides."""
    bar, dummy_y = gate_bar(cell, row, down=True)
    t0_top = route.first_track(row)
    t0_bot = min(bar.y0, row.diff.y0 - route.BAR_GAP - route.BAR_H) - T.M3_SPACE - route.M3_TRACK_H
    x0, x1 = route.track_span(row)
    order = outputs + ["s"]
    up = {net: route.track(cell, x0, x1, t0_top + k * route.TRACK_STEP, net)
          for k, net in enumerate(order)}
    down_order = outputs[::-1] + ["s"]
    down = {net: route.track(cell, x0, x1, t0_bot - k * route.TRACK_STEP, net)
            for k, net in enumerate(down_order)}
    route.straps_to(cell, row, {net: [trk] for net, trk in up.items()}, up=True)
    route.straps_to(cell, row, {net: [trk] for net, trk in down.items()}, up=False)

    cell.pin("ref", "met1", bar)
    for net, trk in (*up.items(), *down.items()):
        cell.pin(net, "met3", trk)
    return [row], [dummy_y]


def _two_rows(cell, draw, rows_labels, outputs):
    """Row 1 with its gate bar below, and above it row 2, reversed, with its bar above. The
    tracks run between the rows: row 1's outputs from row 1 up, the source, then row 2's
    outputs in the same order, so each output's two tracks are one pitch count apart and
    its straps reach past the same count of tracks in total. A met2 column beside the rows
    joins each output's two tracks, the odd outputs' on the left and the even on the right,
    and the outermost column on the left joins the two gate bars."""
    row1 = draw(rows_labels[0], 0)
    bar1, dummy_y1 = gate_bar(cell, row1, down=True)
    t0 = route.first_track(row1)
    x0, x1 = route.track_span(row1)
    k = len(outputs)
    trk1 = {net: route.track(cell, x0, x1, t0 + j * route.TRACK_STEP, net)
            for j, net in enumerate(outputs)}
    s = route.track(cell, x0, x1, t0 + k * route.TRACK_STEP, "s")
    trk2 = {net: route.track(cell, x0, x1, t0 + (k + 1 + j) * route.TRACK_STEP, net)
            for j, net in enumerate(outputs)}
    y2 = route.row_over(t0 + 2 * k * route.TRACK_STEP + route.M3_TRACK_H)
    row2 = draw(rows_labels[1], y2)
    bar2, dummy_y2 = gate_bar(cell, row2, down=False)
    route.straps_to(cell, row1, {**{net: [trk1[net]] for net in outputs}, "s": [s]}, up=True)
    route.straps_to(cell, row2, {**{net: [trk2[net]] for net in outputs}, "s": [s]}, up=False)

    # output columns, one strap space apart outside the outer met2 straps
    step = route.M2_STRAP_W + T.M2_SPACE
    left = min(centred(r.straps[0].cx2, route.M2_STRAP_W)[0] for r in (row1, row2)) - step
    right = max(centred(r.straps[-1].cx2, route.M2_STRAP_W)[1] for r in (row1, row2)) + T.M2_SPACE
    overhang = route.track_overhang(route.M2_STRAP_W)
    for j, net in enumerate(outputs):
        col_x = left - (j // 2) * step if j % 2 == 0 else right + (j // 2) * step
        lo = route.strap_reach(trk1[net])[0]
        hi = route.strap_reach(trk2[net])[1]
        col = route.column(cell, col_x, lo, hi, net)
        for trk in (trk1[net], trk2[net]):
            ext = Box(min(trk.x0, col.x0 - overhang), trk.y0, max(trk.x1, col.x1 + overhang), trk.y1)
            cell.rect("met3", ext, net)
            route.via2_on(cell, col, ext, net)

    # gate column outside the left output columns
    gate_x = left - ((k + 1) // 2) * step
    lo, _ = route.via1_pad(cell, gate_x, bar1, "ref")
    _, hi = route.via1_pad(cell, gate_x, bar2, "ref")
    route.column(cell, gate_x, lo, hi, "ref")

    cell.pin("ref", "met1", bar1)
    cell.pin("ref", "met1", bar2)
    for net in outputs:
        cell.pin(net, "met3", trk1[net])
        cell.pin(net, "met3", trk2[net])
    cell.pin("s", "met3", s)
    return [row1, row2], [dummy_y1, dummy_y2]
