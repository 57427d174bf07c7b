# ==============================================================================
# cascode.py
# Low-voltage cascoded mirror: a cascode row over each mirror row
# ==============================================================================
from .. import tech, mos, route
from ..cell import Cell
from ..draw import Box, centred
from . import guardring, mirror

T = tech

BIAS_KINDS       = ("device", "port")
BIAS_FINGERS_MAX = 16
# bias half to the cascode row: lvtn.2 and nsdm.1 / psdm.1 between their implants
ISLAND_GAP       = max(2 * T.LVTN_GATE_ENC + T.LVTN_SPACE, 2 * T.SDM_DIFF_ENC + T.SDM_SPACE)
DUMMY            = ("d", "t")


# ------------------------------------------------------------------------------
# Parameters and name
# ------------------------------------------------------------------------------

def sized(prefix, device, w_um, l_um):
    """mos.size with the parameter names of the cascode or the bias device."""
    try:
        return mos.size(device, w_um, l_um)
    except ValueError as e:
        raise ValueError(f"{prefix}{e}") from None


def validate(device, w_um, l_um, ratios, fingers, dummies, rows,
             cascode_w_um, cascode_l_um, bias, bias_w_um, bias_l_um, bias_fingers):
    w, l, labels = mirror.validate(device, w_um, l_um, ratios, fingers, dummies, rows)
    wc, lc = sized("cascode_", device, cascode_w_um, cascode_l_um)

    if bias not in BIAS_KINDS:
        raise ValueError(f"bias = {bias!r}: the cascode gates take their bias from the cell's own "
                         f"diode ('device') or from the port cb ('port')")
    sizes = {"bias_w_um": bias_w_um, "bias_l_um": bias_l_um, "bias_fingers": bias_fingers}
    if bias == "port":
        given = [k for k, v in sizes.items() if v is not None]
        if given:
            raise ValueError(f"bias = 'port' draws no bias device, so {', '.join(given)} must be "
                             f"left out")
        return w, l, wc, lc, None, None, labels

    missing = [k for k, v in sizes.items() if v is None]
    if missing:
        raise ValueError(f"bias = 'device' needs {', '.join(missing)}")
    wb, lb = sized("bias_", device, bias_w_um, bias_l_um)
    mos.integer("bias_fingers", bias_fingers)
    if not 2 <= bias_fingers <= BIAS_FINGERS_MAX or bias_fingers % 2:
        raise ValueError(f"bias_fingers = {bias_fingers}: an even count from 2 to "
                         f"{BIAS_FINGERS_MAX}, because the bias device is drawn in two halves "
                         f"placed about the cascodes' centroid")
    if wb > wc:
        raise ValueError(f"bias_w_um = {bias_w_um}: the bias device is placed beside the cascode "
                         f"row, within its height, so it can be no wider than the cascode fingers "
                         f"(cascode_w_um = {cascode_w_um})")
    return w, l, wc, lc, wb, lb, labels


def cell_name(device, w_um, l_um, ratios, fingers, dummies, rows,
              cascode_w_um, cascode_l_um, bias, bias_w_um, bias_l_um, bias_fingers):
    name = mirror.cell_name(device, w_um, l_um, ratios, fingers, dummies, rows)
    name += f"_c{mos.tag_um(cascode_w_um)}x{mos.tag_um(cascode_l_um)}"
    if bias == "port":
        return name + "_bp"
    return name + f"_b{mos.tag_um(bias_w_um)}x{mos.tag_um(bias_l_um)}x{bias_fingers}"


# ------------------------------------------------------------------------------
# Cascode rows
# ------------------------------------------------------------------------------
# A cascode finger sits between its unit's intermediate node and its drain, so two devices
# cannot share a region as the mirror's do across their common source. The cascode row repeats
# the mirror row's order with a tie-off finger 't' (gate on the body) wherever the device
# changes, which keeps the pattern and its centroid.

def cascode_labels(labels):
    out = []
    for i, lab in enumerate(labels):
        if i and lab not in DUMMY and labels[i - 1] not in DUMMY and lab != labels[i - 1]:
            out.append("t")
        out.append(lab)
    return ["d" if lab == "d" else lab if lab == "t" else "C" + lab for lab in out]


def cascode_nets(labels, mids, drains):
    """Net of each region of a cascode row. A run of one device has its intermediate node at
    both ends, or at its inner end only when the run is odd and sits at an end of the row, so
    every tie-off lies between two intermediate nodes, whose difference is all it sees. Where
    those nodes differ by tens of millivolts and the pfet is fast and hot, a tie-off leaks (the
    OTA's folding-source cell at fs 125 C, doc/ota/sizing.md section 4). The end dummies take
    their neighbours' nets."""
    n = len(labels)
    core = [i for i, lab in enumerate(labels) if lab != "d"]
    first, last = core[0], core[-1]
    nets = [None] * (n + 1)
    i = first
    while i <= last:
        j = i
        while j < last and labels[j + 1] == labels[i]:
            j += 1
        lab = labels[i]
        if lab != "t":
            run = j - i + 1
            if run % 2 and first < i and j < last:
                raise ValueError(f"cascode row {' '.join(labels)}: an odd run inside the row")
            start_mid = run % 2 == 0 or i != first
            for k in range(i, j + 2):
                on_mid = ((k - i) % 2 == 0) == start_mid
                nets[k] = mids[lab[1:]] if on_mid else drains[lab[1:]]
        i = j + 1
    for k in range(first):
        nets[k] = nets[first]
    for k in range(last + 2, n + 1):
        nets[k] = nets[last + 1]
    if None in nets:
        raise ValueError(f"cascode row {' '.join(labels)}: a region without a net")
    return nets


# ------------------------------------------------------------------------------
# Gate bars
# ------------------------------------------------------------------------------

def npc(cell, x0, x1, y):
    cell.rect("npc", Box(x0, y + T.LICON_POLY_ENC - T.NPC_POLYCON_ENC,
                         x1, y + route.BAR_H - T.LICON_POLY_ENC + T.NPC_POLYCON_ENC))


def cascode_bar(cell, row, islands, down):
    """The cascode gates and the bias fingers on one cb bar, below the row when `down`, else
    above, with each bias drain strap run on to it (the bias diode). The dummies and tie-offs
    reach to the level of a b bar on the other side, drawn once the ring is placed. Returns
    the met1 cb bar and the y of the b bar."""
    y_up, y_down = route.bar_levels(row)
    y_bar, y_dummy = (y_down, y_up) if down else (y_up, y_down)
    for finger, lab in zip(row.fingers, row.labels):
        dummy = lab in DUMMY
        cell.rect("poly", route.reach(finger, y_dummy if dummy else y_bar, dummy == down),
                  "b" if dummy else "cb")
    for island in islands:
        for finger in island.fingers:
            cell.rect("poly", route.reach(finger, y_bar, not down), "cb")

    core = [f for f, lab in zip(row.fingers, row.labels) if lab not in DUMMY]
    x0 = min([core[0].x0] + [island.fingers[0].x0 for island in islands])
    x1 = max([core[-1].x1] + [island.fingers[-1].x1 for island in islands])
    _, li, _ = route.poly_bar(cell, x0, x1, y_bar, "cb")
    bar = route.gate_bar_m1(cell, li, "cb")
    for island in islands:
        bar = mirror.diode_straps(cell, island, bar, "cb")
    npc(cell, min(x0, row.diff.x0), max(x1, row.diff.x1), y_bar)
    npc(cell, row.diff.x0, row.diff.x1, y_dummy)
    return bar, y_dummy


def b_bar(cell, row, y, inner):
    """One b bar under every dummy and tie-off of a cascode row, its li1 out to the ring."""
    _, li, _ = route.poly_bar(cell, row.diff.x0, row.diff.x1, y, "b", li_to=inner.x0 - T.LICON)
    cell.rect("li1", Box(li.x1 - T.LI_W_MIN, li.y0, inner.x1 + T.LICON, li.y1), "b")


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

class Plan:
    """What the drawing needs: the device, sizes, nets and labels of each row."""

    def __init__(self, device, ratios, fingers, dummies, rows, bias, bias_fingers, sizes):
        self.device = device
        self.w, self.l, self.wc, self.lc, self.wb, self.lb = sizes
        self.bias = bias
        self.bias_fingers = bias_fingers
        letters = mirror.letters(ratios)
        drains = mirror.drains(ratios)
        self.outputs = [drains[x] for x in letters[1:]]
        self.mids = {x: "mref" if x == "R" else "m" + drains[x][1:] for x in letters}
        self.drains = drains
        self.mirror_rows = mirror.pattern(ratios, fingers, dummies, rows)
        self.cascode_rows = [cascode_labels(labels) for labels in self.mirror_rows]
        self.inner_nets = ["s"] * (bias == "device") + list(self.mids.values())


def mirror_cascoded(device, w_um, l_um, ratios, fingers, dummies, rows,
                    cascode_w_um, cascode_l_um, bias, bias_w_um=None, bias_l_um=None,
                    bias_fingers=None):
    args = (device, w_um, l_um, ratios, fingers, dummies, rows,
            cascode_w_um, cascode_l_um, bias, bias_w_um, bias_l_um, bias_fingers)
    *sizes, _ = validate(*args)
    plan = Plan(device, ratios, fingers, dummies, rows, bias, bias_fingers, sizes)
    dev = T.DEVICES[device]
    name = cell_name(*args)
    mids_out = [plan.mids[x] for x in mirror.letters(ratios)[1:]]
    cell = Cell(name, ("ref", *plan.outputs, *mids_out, "cb", "s", "b"))
    cell.comment = [
        f"low-voltage cascoded mirror {device}: mirror W {w_um} um L {l_um} um, cascode W "
        f"{cascode_w_um} um L {cascode_l_um} um, ratios {mirror.ratio_text(ratios)}, {fingers} "
        f"finger(s) a unit, {dummies} dummies per end",
        *(f"mirror row {k + 1} (left to right): {''.join(labels)}"
          for k, labels in enumerate(plan.mirror_rows)),
        *(f"cascode row {k + 1} (left to right): "
          f"{''.join(lab[-1] if lab.startswith('C') else lab for lab in labels)}"
          for k, labels in enumerate(plan.cascode_rows)),
        "R is the reference: ref drives the cascode of R and the mirror gates; "
        + ", ".join(f"{x} drives {plan.drains[x]} through {plan.mids[x]}"
                    for x in mirror.letters(ratios)[1:]),
        "t is a tie-off finger between two cascode devices, gate on the body",
        (f"bias device: {bias_fingers} finger(s) of W {bias_w_um} um L {bias_l_um} um, "
         f"diode-connected on cb, in two halves beside the cascode rows") if bias == "device"
        else "bias: the cascode gates are the port cb",
        f"ports: ref input, {', '.join(plan.outputs)} outputs, {', '.join(mids_out)} their "
        f"intermediate nodes, cb cascode gates, s common source, b body "
        f"({mirror.RING_NAME[dev['type']]})"]

    if rows == 1:
        placed = _one_row(cell, plan)
    else:
        placed = _two_rows(cell, plan)

    inner = guardring.enclose(cell, mirror.RING[dev["type"]], "b", hvi=dev["hvi"])
    for row, y in placed["mirror"]:
        route.dummy_bars(cell, row, y, inner)
    for row, y in placed["cascode"]:
        b_bar(cell, row, y, inner)
    cell.normalise()
    return cell


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def mirror_row(cell, plan, labels, y0):
    gate_nets = {**{x: "ref" for x in set(labels) - {"d"}}, "d": "b"}
    nets = mos.region_nets(labels, plan.mids)
    return mos.draw_row(cell, plan.device, labels, nets, gate_nets, plan.w, plan.l,
                        body="b", source="s", y0=y0)


def cascode_row(cell, plan, labels, over, y0):
    """The cascode row centred over the mirror row `over`, so the two share one centroid in x
    (to half a grid step when their widths differ by an odd count of steps)."""
    gate_nets = {**{lab: "cb" for lab in set(labels) - set(DUMMY)}, "d": "b", "t": "b"}
    nets = cascode_nets(labels, plan.mids, plan.drains)
    x0 = over.diff.x0 + (over.diff.w - mos.row_width(len(labels), plan.lc)) // 2
    return mos.draw_row(cell, plan.device, labels, nets, gate_nets, plan.wc, plan.lc,
                        body="b", source=set(plan.mids.values()), y0=y0, x0=x0)


def island(cell, plan, row, fingers, left):
    """Half the bias device beside a cascode row, centred on the row's height."""
    labels = ["B"] * fingers
    width = mos.row_width(fingers, plan.lb)
    x0 = row.diff.x0 - ISLAND_GAP - width if left else row.diff.x1 + ISLAND_GAP
    y0 = row.diff.y0 + (plan.wc - plan.wb) // 2
    nets = mos.region_nets(labels, {"B": "cb"})
    if left:
        nets = nets[::-1]
    return mos.draw_row(cell, plan.device, labels, nets, {"B": "cb"}, plan.wb, plan.lb,
                        body="b", source="s", y0=y0, x0=x0)


def tracks(cell, x0, x1, y0, nets):
    return {net: route.track(cell, x0, x1, y0 + k * route.TRACK_STEP, net)
            for k, net in enumerate(nets)}


def group_top(y0, count):
    return y0 + count * route.TRACK_STEP - T.M3_SPACE


def span(*rows):
    spans = [route.track_span(row) for row in rows]
    return min(s[0] for s in spans), max(s[1] for s in spans)


def columns_x(rows):
    """x of the first column left and right of every strap, and the step between columns."""
    step = route.M2_STRAP_W + T.M2_SPACE
    left = min(centred(r.straps[0].cx2, route.M2_STRAP_W)[0] for r in rows) - step
    right = max(centred(r.straps[-1].cx2, route.M2_STRAP_W)[1] for r in rows) + T.M2_SPACE
    return left, right, step


def join(cell, x, net, trks, bars=()):
    """A met2 column at x joining a net's tracks (via2, each track carried out to it) and
    met1 bars (via1 and pad)."""
    overhang = route.track_overhang(route.M2_STRAP_W)
    ys = []
    for bar in bars:
        ys += route.via1_pad(cell, x, bar, net)
    for trk in trks:
        ys += route.strap_reach(trk)
    col = route.column(cell, x, min(ys), max(ys), net)
    for trk in trks:
        ext = Box(min(trk.x0, col.x0 - overhang), trk.y0, max(trk.x1, col.x1 + overhang), trk.y1)
        cell.rect("met3", ext, net)
        route.via2_on(cell, col, ext, net)


def place_columns(cell, rows, joins):
    """Columns alternately left and right of the rows, in the order given."""
    left, right, step = columns_x(rows)
    for k, (net, trks, bars) in enumerate(joins):
        x = left - (k // 2) * step if k % 2 == 0 else right + (k // 2) * step
        join(cell, x, net, trks, bars)


def _one_row(cell, plan):
    """Bottom to top: the ref bar, the mirror row, its tracks (s, then the intermediate
    nodes), the cascode side's tracks of the same nets, the b bar, the cascode row with a
    bias half at each end, the cb bar, and the outputs' and ref's tracks. Each net of the two
    middle groups has one track for the mirror's straps and one for the cascodes', joined by a
    column beside the rows, so no strap of one row reaches past a strap of the other."""
    lower_nets = ["s", *plan.mids.values()]
    upper_nets = plan.inner_nets
    top_nets = [*plan.outputs, "ref"]

    m_row = mirror_row(cell, plan, plan.mirror_rows[0], 0)
    ref_bar, m_dummy_y = mirror.gate_bar(cell, m_row, down=True, diode=False)
    t_lower = route.first_track(m_row)
    t_upper = t_lower + len(lower_nets) * route.TRACK_STEP
    y_c = route.row_over(group_top(t_upper, len(upper_nets)))
    c_row = cascode_row(cell, plan, plan.cascode_rows[0], m_row, y_c)
    islands = []
    if plan.bias == "device":
        half = plan.bias_fingers // 2
        islands = [island(cell, plan, c_row, half, True), island(cell, plan, c_row, half, False)]
    cb_bar, c_dummy_y = cascode_bar(cell, c_row, islands, down=False)
    t_top = route.first_track(c_row)

    lower = tracks(cell, *span(m_row), t_lower, lower_nets)
    upper = tracks(cell, *span(c_row, *islands), t_upper, upper_nets)
    top = tracks(cell, *span(c_row), t_top, top_nets)
    route.straps_to(cell, m_row, {net: [trk] for net, trk in lower.items()}, up=True)
    route.straps_to(cell, c_row, {net: [trk] for net, trk in upper.items()}, up=False)
    route.straps_to(cell, c_row, {net: [trk] for net, trk in top.items()}, up=True)
    for part in islands:
        route.straps_to(cell, part, {"s": [upper["s"]]}, up=False)

    joins = [(net, [lower[net], upper[net]], ()) for net in upper_nets]
    joins.append(("ref", [top["ref"]], [ref_bar]))
    place_columns(cell, [m_row, c_row, *islands], joins)

    cell.pin("ref", "met1", ref_bar)
    cell.pin("cb", "met1", cb_bar)
    cell.pin("s", "met3", lower["s"])
    for net in top_nets:
        cell.pin(net, "met3", top[net])
    for net in plan.mids.values():
        if net != "mref":
            cell.pin(net, "met3", lower[net])
    return {"mirror": [(m_row, m_dummy_y)], "cascode": [(c_row, c_dummy_y)]}


def _two_rows(cell, plan):
    """The one-row stack up to the cb bar, the outputs' and ref's tracks of each cascode row,
    then the same stack mirrored about them, with row 2 the reverse of row 1. The bias halves
    sit at the left end of cascode row 1 and the right end of cascode row 2. Columns join each
    intermediate net's four tracks, each output's two, the two ref bars with the ref tracks,
    and the two cb bars."""
    lower_nets = ["s", *plan.mids.values()]
    upper_nets = plan.inner_nets
    mid_nets = [*plan.outputs, "ref"]
    half = plan.bias_fingers // 2 if plan.bias == "device" else 0

    m1 = mirror_row(cell, plan, plan.mirror_rows[0], 0)
    ref_bar1, m1_dummy_y = mirror.gate_bar(cell, m1, down=True, diode=False)
    t_lower1 = route.first_track(m1)
    t_upper1 = t_lower1 + len(lower_nets) * route.TRACK_STEP
    y_c1 = route.row_over(group_top(t_upper1, len(upper_nets)))
    c1 = cascode_row(cell, plan, plan.cascode_rows[0], m1, y_c1)
    islands1 = [island(cell, plan, c1, half, True)] if half else []
    cb_bar1, c1_dummy_y = cascode_bar(cell, c1, islands1, down=False)

    t_mid1 = route.first_track(c1)
    t_mid2 = t_mid1 + len(mid_nets) * route.TRACK_STEP
    y_c2 = route.row_over(group_top(t_mid2, len(mid_nets)))
    c2 = cascode_row(cell, plan, plan.cascode_rows[1], m1, y_c2)
    islands2 = [island(cell, plan, c2, half, False)] if half else []
    cb_bar2, c2_dummy_y = cascode_bar(cell, c2, islands2, down=True)
    t_upper2 = route.first_track(c2)
    t_lower2 = t_upper2 + len(upper_nets) * route.TRACK_STEP
    y_m2 = route.row_over(group_top(t_lower2, len(lower_nets)))
    m2 = mirror_row(cell, plan, plan.mirror_rows[1], y_m2)
    ref_bar2, m2_dummy_y = mirror.gate_bar(cell, m2, down=False, diode=False)

    lower1 = tracks(cell, *span(m1), t_lower1, lower_nets)
    upper1 = tracks(cell, *span(c1, *islands1), t_upper1, upper_nets)
    mid1 = tracks(cell, *span(c1), t_mid1, mid_nets)
    mid2 = tracks(cell, *span(c2), t_mid2, mid_nets[::-1])
    upper2 = tracks(cell, *span(c2, *islands2), t_upper2, upper_nets[::-1])
    lower2 = tracks(cell, *span(m2), t_lower2, lower_nets[::-1])
    route.straps_to(cell, m1, {net: [trk] for net, trk in lower1.items()}, up=True)
    route.straps_to(cell, c1, {net: [trk] for net, trk in upper1.items()}, up=False)
    route.straps_to(cell, c1, {net: [trk] for net, trk in mid1.items()}, up=True)
    route.straps_to(cell, c2, {net: [trk] for net, trk in mid2.items()}, up=False)
    route.straps_to(cell, c2, {net: [trk] for net, trk in upper2.items()}, up=True)
    route.straps_to(cell, m2, {net: [trk] for net, trk in lower2.items()}, up=False)
    for part in islands1:
        route.straps_to(cell, part, {"s": [upper1["s"]]}, up=False)
    for part in islands2:
        route.straps_to(cell, part, {"s": [upper2["s"]]}, up=True)

    joins = [(net, [lower1[net], upper1[net], upper2[net], lower2[net]], ())
             for net in upper_nets]
    if "s" not in upper_nets:
        joins.append(("s", [lower1["s"], lower2["s"]], ()))
    joins += [(net, [mid1[net], mid2[net]], ()) for net in plan.outputs]
    joins.append(("ref", [mid1["ref"], mid2["ref"]], [ref_bar1, ref_bar2]))
    joins.append(("cb", [], [cb_bar1, cb_bar2]))
    place_columns(cell, [m1, c1, c2, m2, *islands1, *islands2], joins)

    cell.pin("ref", "met1", ref_bar1)
    cell.pin("ref", "met1", ref_bar2)
    cell.pin("cb", "met1", cb_bar1)
    cell.pin("cb", "met1", cb_bar2)
    cell.pin("s", "met3", lower1["s"])
    cell.pin("s", "met3", lower2["s"])
    for net in mid_nets:
        cell.pin(net, "met3", mid1[net])
    for net in plan.mids.values():
        if net != "mref":
            cell.pin(net, "met3", lower1[net])
    return {"mirror": [(m1, m1_dummy_y), (m2, m2_dummy_y)],
            "cascode": [(c1, c1_dummy_y), (c2, c2_dummy_y)]}
