# ==============================================================================
# diffpair.py
# Common-centroid pair in one or two rows, end dummies
# ==============================================================================
from .. import tech, mos, route
from ..cell import Cell
from ..draw import Box, centred
from . import guardring

T = tech
PORTS = ("da", "db", "ga", "gb", "s", "b")

RING_NAME = {"n": "p-tap ring", "p": "n-tap ring and n-well"}


# ------------------------------------------------------------------------------
# Parameters and name
# ------------------------------------------------------------------------------

def validate(device, w_um, l_um, fingers, dummies, rows=1):
    """Check every parameter before anything is drawn; returns W and L on the grid."""
    w, l = mos.size(device, w_um, l_um)
    for name, v in (("fingers", fingers), ("dummies", dummies), ("rows", rows)):
        mos.integer(name, v)

    # pattern
    if rows not in (1, 2):
        raise ValueError(f"rows = {rows}: one row (ABBA) or two (cross-quad)")
    if fingers < 2 or fingers % 2:
        raise ValueError(f"fingers = {fingers}: a common centroid needs an even count per device, "
                         f"at least 2")
    if fingers > 64:
        raise ValueError(f"fingers = {fingers}: at most 64 per device")
    if dummies < 1:
        raise ValueError(f"dummies = {dummies}: at least 1 per end")
    if dummies > 8:
        raise ValueError(f"dummies = {dummies}: at most 8 per end")
    return w, l


def cell_name(device, w_um, l_um, fingers, dummies, rows=1):
    tag = T.DEVICES[device]["tag"]
    name = f"diffpair_{tag}_w{mos.tag_um(w_um)}_l{mos.tag_um(l_um)}_nf{fingers}_d{dummies}"
    return name if rows == 1 else f"{name}_r{rows}"


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def units(fingers, rows=1):
    """Letters of each row, and the gates that one letter stands for. A two-gate unit is two
    fingers around their own drain, which gives both devices the same drain regions. It needs a
    finger count divisible by 4, and otherwise each letter is one finger (one-gate ABBA). The
    second row is the first with A and B exchanged."""
    gates = 2 if fingers % 4 == 0 else 1
    count = 2 * fingers // gates // rows
    first = ("ABBA" * count)[:count]
    letters = [first, first.translate(str.maketrans("AB", "BA"))][:rows]
    return letters, gates


def pattern(fingers, dummies, rows=1):
    """Finger labels of each row, left to right, dummies ('d') included."""
    letters, gates = units(fingers, rows)
    return [["d"] * dummies + [c for c in row for _ in range(gates)] + ["d"] * dummies
            for row in letters]


DRAIN = {"A": "da", "B": "db"}


def region_nets(labels):
    """Net of each diffusion region of one row. The regions outside the core take the net of the
    core's end region next to them, so that each end dummy has both sides on one net and carries
    no current whatever its gate voltage: on `s` in the two-gate patterns, and on the end drain
    in the one-gate patterns."""
    return mos.region_nets(labels, DRAIN, dummies_on_end=True)


def drain_regions(nets):
    """Drain regions of each device in one row."""
    return {net: nets.count(net) for net in ("da", "db")}


# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

GATE = {"A": "ga", "B": "gb"}


def gate_bars(cell, row, up, dummies_up):
    """Poly, li1 and met1 gate bars above and below one row. The fingers of letter `up` join the
    bar above and the other device's fingers the bar below. The dummies reach up or down to the
    level of a bar, and their own bars are drawn once the ring is placed. Returns the two met1
    bars and the y of the dummies' bars."""
    f = row.fingers
    labels = row.labels
    y_up, y_down = route.bar_levels(row)
    bars = {}
    for letter in "AB":
        idx = [i for i, lab in enumerate(labels) if lab == letter]
        to_up = letter == up
        y = y_up if to_up else y_down
        for i in idx:
            cell.rect("poly", route.reach(f[i], y, to_up), GATE[letter])
        x0, x1 = f[idx[0]].x0, f[idx[-1]].x1
        if x1 - x0 < route.BAR_W_MIN:
            # one short finger: widen its bar toward the core's middle, away from the dummies'
            if x0 + x1 < row.diff.x0 + row.diff.x1:
                x1 = x0 + route.BAR_W_MIN
            else:
                x0 = x1 - route.BAR_W_MIN
        _, li, _ = route.poly_bar(cell, x0, x1, y, GATE[letter])
        bars[letter] = route.gate_bar_m1(cell, li, GATE[letter])
    y_dummy = y_up if dummies_up else y_down
    for i, lab in enumerate(labels):
        if lab == "d":
            cell.rect("poly", route.reach(f[i], y_dummy, dummies_up), "b")

    route.bar_npc(cell, row)
    return bars, y_dummy


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def diffpair(device="nfet_01v8_lvt", w_um=1.0, l_um=0.5, fingers=2, dummies=1, rows=1):
    w, l = validate(device, w_um, l_um, fingers, dummies, rows)
    dev = T.DEVICES[device]
    name = cell_name(device, w_um, l_um, fingers, dummies, rows)
    rows_labels = pattern(fingers, dummies, rows)
    cell = Cell(name, PORTS)
    kind = "one-row pair" if rows == 1 else "cross-quad pair"
    cell.comment = [f"{kind} {device}: W {w_um} um per finger, L {l_um} um, "
                    f"{fingers} fingers per device, {dummies} dummies per end",
                    *(f"row {k + 1} (left to right): {''.join(labels)}"
                      for k, labels in enumerate(rows_labels)),
                    f"ports: da db drains, ga gb gates, s common source, b body ({RING_NAME[dev['type']]})"]
    gate_nets = {"A": "ga", "B": "gb", "d": "b"}

    def draw(labels, y0):
        return mos.draw_row(cell, device, labels, region_nets(labels), gate_nets, w, l,
                            body="b", source="s", y0=y0)

    if rows == 1:
        placed, dummy_y = _one_row(cell, draw(rows_labels[0], 0))
    else:
        placed, dummy_y = _two_rows(cell, draw, rows_labels)

    # body ring
    inner = guardring.enclose(cell, "nwell" if dev["type"] == "p" else "ptap", "b", hvi=dev["hvi"])
    for row, y in zip(placed, dummy_y):
        route.dummy_bars(cell, row, y, inner)
    cell.normalise()
    return cell


def _one_row(cell, row):
    """A above the row and B below: gate bar, then drain track, then a source track."""
    bars, dummy_y = gate_bars(cell, row, up="A", dummies_up=True)
    bar_top = row.diff.y1 + route.BAR_GAP + route.BAR_H
    bar_bottom = row.diff.y0 - route.BAR_GAP - route.BAR_H
    t0_top = max(bars["A"].y1, bar_top) + T.M3_SPACE
    t0_bot = min(bars["B"].y0, bar_bottom) - T.M3_SPACE - route.M3_TRACK_H
    x0, x1 = route.track_span(row)
    da = route.track(cell, x0, x1, t0_top, "da")
    s_top = route.track(cell, x0, x1, t0_top + route.TRACK_STEP, "s")
    db = route.track(cell, x0, x1, t0_bot, "db")
    s_bot = route.track(cell, x0, x1, t0_bot - route.TRACK_STEP, "s")
    route.straps_to(cell, row, {"da": [da], "s": [s_top]}, up=True)
    route.straps_to(cell, row, {"db": [db], "s": [s_bot]}, up=False)

    cell.pin("ga", "met1", bars["A"])
    cell.pin("gb", "met1", bars["B"])
    for port, trk in (("da", da), ("db", db), ("s", s_top), ("s", s_bot)):
        cell.pin(port, "met3", trk)
    return [row], [dummy_y]


def _two_rows(cell, draw, rows_labels):
    """Row 1 and, above it, row 2 with A and B exchanged. Five met3 tracks run between the rows,
    from row 1 up da and db of row 1, s, then da and db of row 2, so that A's drain track is the
    nearer one in row 1 and B's in row 2. Each device has one gate bar between the rows and one
    outside them. The ga and da columns run up the left side, gb and db up the right."""
    row1 = draw(rows_labels[0], 0)
    bars1, dummy_y1 = gate_bars(cell, row1, up="A", dummies_up=False)
    t0 = max(bars1["A"].y1, row1.diff.y1 + route.BAR_GAP + route.BAR_H) + T.M3_SPACE
    x0, x1 = route.track_span(row1)
    order = (("da1", "da"), ("db1", "db"), ("s", "s"), ("da2", "da"), ("db2", "db"))
    trk = {key: route.track(cell, x0, x1, t0 + k * route.TRACK_STEP, net)
           for k, (key, net) in enumerate(order)}
    y2 = route.row_over(trk["db2"].y1)
    row2 = draw(rows_labels[1], y2)
    bars2, dummy_y2 = gate_bars(cell, row2, up="A", dummies_up=True)
    route.straps_to(cell, row1, {"da": [trk["da1"]], "db": [trk["db1"]], "s": [trk["s"]]}, up=True)
    route.straps_to(cell, row2, {"da": [trk["da2"]], "db": [trk["db2"]], "s": [trk["s"]]}, up=False)

    # drain columns, one strap space outside the outer met2 straps, the tracks carried out to them
    strap_x0 = min(centred(r.straps[0].cx2, route.M2_STRAP_W)[0] for r in (row1, row2))
    strap_x1 = max(centred(r.straps[-1].cx2, route.M2_STRAP_W)[1] for r in (row1, row2))
    col_x = {"da": strap_x0 - T.M2_SPACE - route.M2_STRAP_W, "db": strap_x1 + T.M2_SPACE}
    overhang = route.track_overhang(route.M2_STRAP_W)
    for net, tracks in (("da", ("da1", "da2")), ("db", ("db1", "db2"))):
        lo = route.strap_reach(trk[tracks[0]])[0]
        hi = route.strap_reach(trk[tracks[1]])[1]
        col = route.column(cell, col_x[net], lo, hi, net)
        for t in tracks:
            ext = Box(min(trk[t].x0, col.x0 - overhang), trk[t].y0,
                      max(trk[t].x1, col.x1 + overhang), trk[t].y1)
            cell.rect("met3", ext, net)
            route.via2_on(cell, col, ext, net)

    # gate columns outside the drain columns: ga from row 1's upper bar to row 2's upper bar,
    # gb from row 1's lower bar to row 2's lower bar
    gcol_x = {"ga": col_x["da"] - T.M2_SPACE - route.M2_STRAP_W,
              "gb": col_x["db"] + route.M2_STRAP_W + T.M2_SPACE}
    for letter, net in (("A", "ga"), ("B", "gb")):
        lo, _ = route.via1_pad(cell, gcol_x[net], bars1[letter], net)
        _, hi = route.via1_pad(cell, gcol_x[net], bars2[letter], net)
        route.column(cell, gcol_x[net], lo, hi, net)

    for letter, net in (("A", "ga"), ("B", "gb")):
        cell.pin(net, "met1", bars1[letter])
        cell.pin(net, "met1", bars2[letter])
    for key, net in order:
        cell.pin(net, "met3", trk[key])
    return [row1, row2], [dummy_y1, dummy_y2]
