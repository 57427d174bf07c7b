# ==============================================================================
# tgate.py
# Transmission gate with half-size dummy switches
# ==============================================================================
from .. import tech, mos, route
from ..cell import Cell
from ..draw import Box
from . import guardring

T = tech
PORTS = ("a", "b", "clk", "clkb", "vdd", "vss")

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
DUMMY_KINDS = {"count": "half the finger count", "width": "half the finger width"}

# the generator's range, not a rule
FINGERS_MAX = 64

# the two halves: device type, switch gate, dummy gate, body and its ring
HALVES = {
    "n": {"gate": "clk",  "dummy_gate": "clkb", "body": "vss", "ring": "ptap"},
    "p": {"gate": "clkb", "dummy_gate": "clk",  "body": "vdd", "ring": "nwell"},
}

# switch and dummy rows of the width kind: diffusion apart (difftap.3), their bars' npc apart
# (npc.2)
ROW_GAP = max(T.DIFFTAP_SPACE, T.NPC_SPACE)


# ------------------------------------------------------------------------------
# Parameters and name
# ------------------------------------------------------------------------------

def device_of(kind, device):
    """The switch device of one half; the native nfet and the other type are refused."""
    if not isinstance(device, str) or device not in T.DEVICES:
        known = ", ".join(T.DEVICES)
        raise ValueError(f"{kind}fet = {device!r}: unknown; the devices are {known}")
    dev = T.DEVICES[device]
    if dev["type"] != kind:
        raise ValueError(f"{kind}fet = {device!r}: not an {kind}-channel device")
    if dev["hvi"]:
        raise ValueError(f"{kind}fet = {device!r}: the native thick-oxide device is not drawn as a "
                         f"switch, because at 1.0 V its gate cannot turn it off")
    return dev


def validate(nfet, n_w_um, n_l_um, n_fingers, pfet, p_w_um, p_l_um, p_fingers, dummy):
    """Check every parameter before anything is drawn; returns each half's W and L of the
    switch and of the dummy on the grid, and their finger counts."""
    if dummy not in DUMMY_KINDS:
        raise ValueError(f"dummy = {dummy!r}: the dummies are drawn at "
                         f"{' or '.join(f'{k!r} ({v})' for k, v in DUMMY_KINDS.items())}")
    sizes = {}
    for kind, device, w_um, l_um, fingers in (("n", nfet, n_w_um, n_l_um, n_fingers),
                                              ("p", pfet, p_w_um, p_l_um, p_fingers)):
        device_of(kind, device)
        try:
            w, l = mos.size(device, w_um, l_um)
        except ValueError as e:
            raise ValueError(f"{kind}_{e}") from None
        mos.integer(f"{kind}_fingers", fingers)
        if not 1 <= fingers <= FINGERS_MAX:
            raise ValueError(f"{kind}_fingers = {fingers}: 1 to {FINGERS_MAX}")
        if dummy == "count":
            if fingers % 2:
                raise ValueError(f"{kind}_fingers = {fingers}: a dummy of half the finger count "
                                 f"needs an even count")
            sizes[kind] = (w, l, fingers, w, fingers // 2)
        else:
            if w % 2:
                raise ValueError(f"{kind}_w_um = {w_um}: half of it is off the 5 nm grid, so "
                                 f"the dummy cannot be exactly half")
            wmin = T.to_grid(T.DEVICES[device]["w_um"][0])
            if w // 2 < wmin:
                raise ValueError(f"{kind}_w_um = {w_um}: a dummy of half the width is under "
                                 f"{device}'s least W of {T.to_um(wmin)} um")
            sizes[kind] = (w, l, fingers, w // 2, fingers)
    return sizes


def cell_name(nfet, n_w_um, n_l_um, n_fingers, pfet, p_w_um, p_l_um, p_fingers, dummy="count"):
    halves = [f"{T.DEVICES[device]['tag']}_w{mos.tag_um(w_um)}_l{mos.tag_um(l_um)}_nf{fingers}"
              for device, w_um, l_um, fingers in ((nfet, n_w_um, n_l_um, n_fingers),
                                                  (pfet, p_w_um, p_l_um, p_fingers))]
    name = f"tgate_{halves[0]}_{halves[1]}"
    return name if dummy == "count" else f"{name}_dw"


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def switch_regions(fingers):
    """Diffusion regions of the switch from the sampled side: b a b a ..."""
    return ["b" if j % 2 == 0 else "a" for j in range(fingers + 1)]


def moved_row(row, dx, dy):
    row.diff = row.diff.moved(dx, dy)
    row.fingers = [f.moved(dx, dy) for f in row.fingers]
    row.straps = [b.moved(dx, dy) for b in row.straps]
    return row


def gate_bar(cell, row, indices, net, widen_right):
    """Poly bar above the fingers `indices` with its li1 and met1; a bar over one short finger
    is widened away from the other group. Returns the met1 bar and the poly bar's y."""
    f = row.fingers
    y = row.diff.y1 + route.BAR_GAP
    for i in indices:
        cell.rect("poly", route.reach(f[i], y, True), net)
    x0, x1 = f[indices[0]].x0, f[indices[-1]].x1
    if x1 - x0 < route.BAR_W_MIN:
        if widen_right:
            x1 = x0 + route.BAR_W_MIN
        else:
            x0 = x1 - route.BAR_W_MIN
    _, li, _ = route.poly_bar(cell, x0, x1, y, net)
    return route.gate_bar_m1(cell, li, net), y


def bar_npc(cell, row, y):
    # as wide as the row, over the bar's own npc (licon.15 in y)
    cell.rect("npc", Box(row.diff.x0, y + T.LICON_POLY_ENC - T.NPC_POLYCON_ENC,
                         row.diff.x1, y + route.BAR_H - T.LICON_POLY_ENC + T.NPC_POLYCON_ENC))


def half(kind, device, w, l, fingers, dummy_w, dummy_fingers, shared):
    """One half in its ring, drawn from the origin: the switch's fingers, then the dummy's,
    in one row when they share the finger, else in two rows side by side. The switch's gate
    column stands left of the rows and the dummy's right of them."""
    spec = HALVES[kind]
    cell = Cell(f"tgate_{kind}", PORTS)
    switch, dummy = f"S{kind.upper()}", f"D{kind.upper()}"
    gates = {switch: spec["gate"], dummy: spec["dummy_gate"]}

    # rows
    if shared:
        labels = [switch] * fingers + [dummy] * dummy_fingers
        nets = switch_regions(fingers) + ["b"] * dummy_fingers
        row = mos.draw_row(cell, device, labels, nets, gates, w, l, body=spec["body"], source="a")
        rows = [row]
        bars = [gate_bar(cell, row, list(range(fingers)), spec["gate"], widen_right=False),
                gate_bar(cell, row, list(range(fingers, len(labels))), spec["dummy_gate"],
                         widen_right=True)]
        bar_npc(cell, row, bars[0][1])
    else:
        row = mos.draw_row(cell, device, [switch] * fingers, switch_regions(fingers), gates, w, l,
                           body=spec["body"], source="a")
        x0 = row.diff.x1 + ROW_GAP
        extra = mos.draw_row(cell, device, [dummy] * dummy_fingers, ["b"] * (dummy_fingers + 1),
                             gates, dummy_w, l, body=spec["body"], source="a", x0=x0)
        rows = [row, extra]
        bars = [gate_bar(cell, row, list(range(fingers)), spec["gate"], widen_right=False),
                gate_bar(cell, extra, list(range(dummy_fingers)), spec["dummy_gate"],
                         widen_right=True)]
        bar_npc(cell, row, bars[0][1])
        bar_npc(cell, extra, bars[1][1])

        # implants over the gap between the rows (nsdm.1, psdm.1, lvtn.2)
        for layer in T.DEVICES[device]["implants"]:
            grown = [b for ly, b, _ in cell.shapes if ly == layer]
            cell.rect(layer, grown[-2].union(grown[-1]))

    # gate columns' via1 pads: the switch's left of the rows, the dummy's right of them
    left = min(r.diff.x0 for r in rows) - T.M2_SPACE - route.M2_STRAP_W
    right = max(r.diff.x1 for r in rows) + T.M2_SPACE
    columns = []
    for (bar, _), x, net in ((bars[0], left, spec["gate"]), (bars[1], right, spec["dummy_gate"])):
        lo, _ = route.via1_pad(cell, x, bar, net)
        columns.append((x, lo, net))

    ring = guardring.enclose(cell, spec["ring"], spec["body"])
    return cell, rows, columns, ring


def place(dst, src, dx, dy):
    """Copy a half's shapes, pins and devices into the cell, moved by (dx, dy)."""
    dst.shapes += [(ly, b.moved(dx, dy), net) for ly, b, net in src.shapes]
    dst.pins += [(p, m, b.moved(dx, dy)) for p, m, b in src.pins]
    dst.devices += src.devices


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def tgate(n_w_um=5.0, n_l_um=0.15, n_fingers=4, p_w_um=2.0, p_l_um=0.35, p_fingers=16,
          dummy="count", nfet=NFET, pfet=PFET):
    sizes = validate(nfet, n_w_um, n_l_um, n_fingers, pfet, p_w_um, p_l_um, p_fingers, dummy)
    name = cell_name(nfet, n_w_um, n_l_um, n_fingers, pfet, p_w_um, p_l_um, p_fingers, dummy)
    cell = Cell(name, PORTS)
    cell.ground_ports, cell.power_ports = ("vss",), ("vdd",)
    cell.comment = [f"transmission gate: {nfet} {n_fingers} x {n_w_um}/{n_l_um} um (gate clk) "
                    f"and {pfet} {p_fingers} x {p_w_um}/{p_l_um} um (gate clkb) from a to b",
                    f"dummies on b at {DUMMY_KINDS[dummy]}: the nfet's on clkb, the pfet's on clk",
                    "ports: a input, b sampled side, clk clkb clocks, vdd n-well ring, "
                    "vss p-tap ring"]

    # the nfet half on the left, the pfet half right of it, ring bottoms level
    shared = dummy == "count"
    devices = {"n": nfet, "p": pfet}
    halves = {kind: half(kind, devices[kind], *sizes[kind], shared) for kind in "np"}
    n_cell, _, _, n_ring = halves["n"]
    p_cell, _, _, p_ring = halves["p"]
    n_outer = n_ring.grow(guardring.RING_W)
    p_well = p_cell.bbox(["nwell"])
    dx = n_outer.x1 + T.PTAP_NWELL_SPACE - p_well.x0                       # difftap.11
    dy = n_outer.y0 - p_ring.grow(guardring.RING_W).y0
    offsets = {"n": (0, 0), "p": (dx, dy)}
    rows, columns = [], []
    for kind in "np":
        part, part_rows, part_columns, _ = halves[kind]
        ox, oy = offsets[kind]
        place(cell, part, ox, oy)
        rows += [moved_row(r, ox, oy) for r in part_rows]
        columns += [(x + ox, lo + oy, net) for x, lo, net in part_columns]

    # tracks: b alone below the halves, a then the clocks above them
    box = cell.bbox()
    overhang = route.track_overhang(route.M2_STRAP_W)
    spans = [route.track_span(r) for r in rows] + [(x - overhang, x + route.M2_STRAP_W + overhang)
                                                  for x, _, _ in columns]
    x0, x1 = min(s[0] for s in spans), max(s[1] for s in spans)
    b_track = route.track(cell, x0, x1, box.y0 - T.M3_SPACE - route.M3_TRACK_H, "b")
    tracks = {net: route.track(cell, x0, x1, box.y1 + T.M3_SPACE + k * route.TRACK_STEP, net)
              for k, net in enumerate(("a", "clk", "clkb"))}
    for r in rows:
        route.straps_to(cell, r, {"a": [tracks["a"]]}, up=True)
        route.straps_to(cell, r, {"b": [b_track]}, up=False)
    for x, lo, net in columns:
        column = route.column(cell, x, lo, route.strap_reach(tracks[net])[1], net)
        route.via2_on(cell, column, tracks[net], net)

    cell.pin("b", "met3", b_track)
    for net, trk in tracks.items():
        cell.pin(net, "met3", trk)
    cell.normalise()
    return cell
