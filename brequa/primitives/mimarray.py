# ==============================================================================
# mimarray.py
# cap_mim_m3_1 unit arrays about one centroid
# ==============================================================================
import re

from .. import tech, mos
from ..cell import Cell, Capacitor
from ..draw import Box, centred, cut_positions
from . import guardring

T = tech

DEVICE = "cap_mim_m3_1"
MODEL  = "sky130_fd_pr__cap_mim_m3_1"
# the kit's own device generator draws this capacitor from 2 to 30 um a side
UNIT_MIN_UM = 2.0
UNIT_MAX_UM = 30.0

# the generator's ranges, not rules
CAPS_MAX    = 8
UNITS_MAX   = 64
SIDE_MAX    = 16
LETTERS     = "abcdefgh"
# name stem of an end dummy unit, which differs from every letter in more than case
DUMMY_STEM  = mos.DUMMY_STEM

# bottom plate: met3 past the capm (capm.3), and a tab below it that holds a via2 row
# (capm.8, met3.4) or a via3 row (capm.5, via3.5)
PLATE_ENC   = T.M3_CAPM_ENC
TAB_H       = max(T.CAPM_VIA2_SPACE + T.VIA2 + T.M3_VIA2_ENC,
                  T.CAPM_VIA3_SPACE + T.VIA3 + T.M3_VIA3_ENC_1D)
# capm to capm across a column gap: another plate's met3 stays clear of the capm
# (Magic's capm.11), and the plates stay apart (capm.2b)
GAP_X       = max(T.CAPM_M3_SPACE + PLATE_ENC, T.CAPM_PLATE_SPACE + 2 * PLATE_ENC)

# bottom-plate routing: a met2 stub from each tab down across met1 tracks (via.5a, met2.5)
STUB_W      = T.VIA1 + 2 * T.M2_VIA1_ENC_1D
TRACK_H     = T.VIA1 + 2 * T.M1_VIA1_ENC_1D
TRACK_STEP  = TRACK_H + T.M1_SPACE                       # met1.2
BAR_ENC     = T.M2_VIA2_ENC_1D                           # via2.5
# lowest bottom track to the plate of the row below: a generator choice, so that the tracks
# lie well away from that row's top plates
TRACK_CLEAR = T.um(1.0)

# top-plate routing: met5 tracks over the rows, via4 down onto each unit's met4 (m5.1, via4.4)
TOP_H       = T.M5_W_MIN
TOP_STEP    = TOP_H + T.M5_SPACE                         # m5.2
SPINE4_W    = T.VIA4 + 2 * T.M4_VIA4_ENC
SPINE4_STEP = SPINE4_W + T.M4_SPACE                      # m4.2
SPINE2_STEP = STUB_W + T.M2_SPACE                        # met2.2
# Magic reads a via4 as a contact reaching 0.19 um past its cut (via4.4) and the capm's via3 as
# one reaching 0.06 um past its cut (via3.4). Where the two touch, it splits them into slivers
# that fail the capm contact's width, so the via3 rows keep 0.01 um more than both from a via4.
VIA4_CLEAR  = T.M4_VIA4_ENC + T.M3_VIA3_ENC + T.um(0.01)
# spines to the dummy columns: a generator choice, 0.1 um past the huge-met4 spacing (m4.5ab)
SPINE_GAP   = T.M4_HUGE_SPACE + T.um(0.1)
# spine layer, via and width of the bottom and the top nets
SPINE_BOTTOM = ("met2", "via1", T.VIA1, STUB_W)
SPINE_TOP    = ("met4", "via4", T.VIA4, SPINE4_W)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def counts_of(units):
    if not isinstance(units, list) or len(units) < 2:
        raise ValueError(f"units = {units!r}: a list of two or more capacitors, each a count "
                         f"of units")
    if len(units) > CAPS_MAX:
        raise ValueError(f"units: {len(units)} capacitors; at most {CAPS_MAX}")
    for k, value in enumerate(units):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"units[{k}] = {value!r}: a count of whole units must be an integer")
        if value < 1:
            raise ValueError(f"units[{k}] = {value}: a count of units is 1 or more")
    if sum(units) > UNITS_MAX:
        raise ValueError(f"units: {sum(units)} units in all; at most {UNITS_MAX}")
    return list(units)


def validate(device, unit_um, units, columns, shared_top, dummy_net):
    if device != DEVICE:
        raise ValueError(f"device = {device!r}: the capacitor array is drawn in {DEVICE}")
    if isinstance(unit_um, bool) or not isinstance(unit_um, (int, float)):
        raise ValueError(f"unit_um = {unit_um!r}: must be a number of microns")
    unit = T.to_grid(unit_um, "unit_um")
    if not T.to_grid(UNIT_MIN_UM) <= unit <= T.to_grid(UNIT_MAX_UM):
        raise ValueError(f"unit_um = {unit_um}: a unit is {UNIT_MIN_UM} to {UNIT_MAX_UM} um a side, "
                         f"as the kit draws {MODEL}")
    counts = counts_of(units)
    mos.integer("columns", columns)
    total = sum(counts)
    if columns < 1 or total % columns:
        fits = [str(c) for c in range(1, total + 1) if total % c == 0 and c <= SIDE_MAX
                and total // c <= SIDE_MAX]
        raise ValueError(f"columns = {columns}: {total} units do not fill whole rows of {columns} "
                         f"(columns = {' or '.join(fits)} would)")
    rows = total // columns
    if columns > SIDE_MAX or rows > SIDE_MAX:
        raise ValueError(f"columns = {columns}: {rows} rows of {columns}; at most {SIDE_MAX} "
                         f"of either")
    if not isinstance(shared_top, bool):
        raise ValueError(f"shared_top = {shared_top!r}: true or false")
    if not isinstance(dummy_net, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", dummy_net):
        raise ValueError(f"dummy_net = {dummy_net!r}: a net name of lower-case letters, digits "
                         f"and '_'")
    if dummy_net in ports(counts, shared_top):
        raise ValueError(f"dummy_net = {dummy_net!r} is a capacitor's port")
    return unit, counts, rows


def ports(counts, shared_top):
    bottoms = [f"{LETTERS[k]}_bot" for k in range(len(counts))]
    tops = ["top"] if shared_top else [f"{LETTERS[k]}_top" for k in range(len(counts))]
    return bottoms + tops


def cell_name(unit_um, units, columns, shared_top, dummy_net):
    name = f"mimarray_w{mos.tag_um(unit_um)}_u{'x'.join(str(c) for c in units)}_c{columns}"
    if shared_top:
        name += "_top"
    if dummy_net != "b":
        name += f"_dn{dummy_net}"
    return name


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def pattern(counts, rows, columns):
    """Capacitor index of every unit, row by row from the bottom. The array is point-symmetric
    about its centre: the unit at (r, c) and the one at (rows-1-r, columns-1-c) belong to one
    capacitor, so that every capacitor's centroid is the centre. A capacitor with an odd count
    takes the centre unit, which only an odd number of units has."""
    odd = [LETTERS[k] for k, c in enumerate(counts) if c % 2]
    if len(odd) > 1:
        doubled = "[" + ", ".join(str(2 * c) for c in counts) + "]"
        raise ValueError(f"capacitors {' and '.join(odd)} have odd unit counts; a point-symmetric "
                         f"array centres at most one odd capacitor, so they cannot share a "
                         f"centroid (units = {doubled} would)")
    half = mos.interleave([c // 2 for c in counts])
    centre = [k for k, c in enumerate(counts) if c % 2]
    order = half + centre + half[::-1]
    return [order[r * columns:(r + 1) * columns] for r in range(rows)]


def row_tops(rows_pattern, shared_top):
    """Top nets of each row's units, in track order."""
    if shared_top:
        return [["top"] for _ in rows_pattern]
    return [[f"{LETTERS[k]}_top" for k in sorted(set(row))] for row in rows_pattern]


def least_unit(top_tracks):
    """Least unit side over which `top_tracks` met5 tracks fit, each with its via4 inside the
    unit's met4 and every track inside the plate."""
    span = (top_tracks - 1) * TOP_STEP
    return max(span + T.VIA4 + 2 * T.M4_VIA4_ENC, span + TOP_H - 2 * PLATE_ENC)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def plate_of(capm):
    return Box(capm.x0 - PLATE_ENC, capm.y0 - TAB_H, capm.x1 + PLATE_ENC, capm.y1 + PLATE_ENC)


def tab_cuts(cell, plate, layer, size, space, enc_x, net):
    """A row of cuts along the tab, size plus its met3 enclosure (TAB_H) below the capm."""
    y0 = plate.y0 + TAB_H - (T.CAPM_VIA3_SPACE if layer == "via3" else T.CAPM_VIA2_SPACE) - size
    xs = cut_positions(plate.x0, plate.x1, size, space, enc_x)
    return [cell.rect(layer, Box(x, y0, x + size, y0 + size), net) for x in xs]


def unit(cell, capm, top_net, bottom_net, keep_out=None):
    """One unit: the met3 plate with its tab, the capm, a field of via3 and met4 over it. With
    `keep_out` (y0, y1), the field is two fields, VIA4_CLEAR below and above it."""
    plate = cell.rect("met3", plate_of(capm), bottom_net)
    cell.rect("capm", capm, top_net)
    xs = cut_positions(capm.x0, capm.x1, T.VIA3, T.VIA3_SPACE, T.CAPM_VIA3_ENC)
    if keep_out is None:
        ys = cut_positions(capm.y0, capm.y1, T.VIA3, T.VIA3_SPACE, T.CAPM_VIA3_ENC)
    else:
        ys = []
        for lo, hi in ((capm.y0 + T.CAPM_VIA3_ENC, keep_out[0] - VIA4_CLEAR),
                       (keep_out[1] + VIA4_CLEAR, capm.y1 - T.CAPM_VIA3_ENC)):
            ys += cut_positions(lo, hi, T.VIA3, T.VIA3_SPACE, 0)
    if not xs or not ys:
        raise ValueError(f"no via3 fits on the capm {capm} (capm.4)")
    for x in xs:
        for y in ys:
            cell.rect("via3", Box(x, y, x + T.VIA3, y + T.VIA3), top_net)
    cell.rect("met4", capm, top_net)
    return plate


def via4_span(track):
    return centred(track.y0 + track.y1, T.VIA4)


def via4_row(cell, pad, track, net):
    y0, y1 = via4_span(track)
    for x in cut_positions(pad.x0, pad.x1, T.VIA4, T.VIA4_SPACE, T.M4_VIA4_ENC):
        cell.rect("via4", Box(x, y0, x + T.VIA4, y1), net)


def via_at(cell, layer, size, cx2, track, net):
    x0, x1 = centred(cx2, size)
    y0, y1 = centred(track.y0 + track.y1, size)
    cell.rect(layer, Box(x0, y0, x1, y1), net)


def spine(cell, kind, x0, tracks, net):
    """A vertical spine from the net's lowest track to its highest, a via onto each, and the
    net's pin on it."""
    metal, via, size, width = kind
    box = cell.rect(metal, Box(x0, min(t.y0 for t in tracks), x0 + width,
                               max(t.y1 for t in tracks)), net)
    for track in tracks:
        via_at(cell, via, size, box.cx2, track, net)
    cell.pin(net, metal, box)


def mimarray(device=DEVICE, unit_um=7.755, units=None, columns=4, shared_top=False,
             dummy_net="b"):
    units = [4, 4] if units is None else units
    unit_w, counts, rows = validate(device, unit_um, units, columns, shared_top, dummy_net)
    rows_pattern = pattern(counts, rows, columns)
    tops = row_tops(rows_pattern, shared_top)
    need = least_unit(max(len(t) for t in tops))
    if unit_w < need:
        raise ValueError(f"unit_um = {unit_um}: {max(len(t) for t in tops)} separate top plates in "
                         f"one row need units of at least {T.to_um(need)} um (m5.1, m5.2, via4.4)")

    port_list = ports(counts, shared_top) + ["b"] + ([] if dummy_net == "b" else [dummy_net])
    cell = Cell(cell_name(unit_um, units, columns, shared_top, dummy_net), port_list)
    text = ", ".join(f"{LETTERS[k]} {c}" for k, c in enumerate(counts))
    cell.comment = [f"{DEVICE} units {unit_um} um square; capacitors of {text} units",
                    f"{rows} row{'s' if rows > 1 else ''} of {columns} units in a ring of dummy "
                    f"units on net {dummy_net}; "
                    f"{'one shared top plate' if shared_top else 'a top plate per capacitor'}",
                    "ports: X_bot the bottom plate of capacitor X, "
                    + ("top the shared top plate" if shared_top else "X_top its top plate")
                    + ", b the ring"]

    # channel below each row: the bottom tracks of that row's units, nets in capacitor order
    bottoms = [[f"{LETTERS[k]}_bot" for k in sorted(set(row))] for row in rows_pattern]
    n_bottom = max(len(b) for b in bottoms)
    stack = n_bottom * TRACK_STEP - T.M1_SPACE
    channel = max(T.CAPM_PLATE_SPACE, stack + TRACK_CLEAR, T.M5_SPACE)
    pitch_x = unit_w + GAP_X
    pitch_y = unit_w + PLATE_ENC + TAB_H + channel
    grid_rows, grid_cols = rows + 2, columns + 2

    def capm_at(r, c):
        x0, y0 = c * pitch_x, TAB_H + r * pitch_y
        return Box(x0, y0, x0 + unit_w, y0 + unit_w)

    # met5 tracks of each active row's top nets, centred on the row
    plate0 = plate_of(capm_at(0, 0))
    plate_last = plate_of(capm_at(0, grid_cols - 1))
    top_nets = ports(counts, shared_top)[len(counts):]
    spine4_x = [plate_last.x1 + SPINE_GAP + i * SPINE4_STEP for i in range(len(top_nets))]
    top_x1 = spine4_x[-1] + SPINE4_W + T.M5_VIA4_ENC - T.M4_VIA4_ENC
    top_track = {}
    for r, nets in enumerate(tops, 1):
        cy2 = capm_at(r, 1).y0 + capm_at(r, 1).y1
        for i, net in enumerate(nets):
            offset = 2 * i * TOP_STEP - (len(nets) - 1) * TOP_STEP
            y0, y1 = centred(cy2 + offset, TOP_H)
            top_track[(r, net)] = cell.rect("met5", Box(plate0.x0, y0, top_x1, y1), net)

    # met1 tracks of each active row's bottom nets, in the channel below the row
    spine2_x = [plate0.x0 - SPINE_GAP - STUB_W - i * SPINE2_STEP for i in range(len(counts))]
    bottom_x0 = min(spine2_x)
    bottom_track = {}
    for r, nets in enumerate(bottoms, 1):
        y1 = plate_of(capm_at(r, 1)).y0
        for i, net in enumerate(nets):
            ty1 = y1 - i * TRACK_STEP
            bottom_track[(r, net)] = cell.rect("met1", Box(bottom_x0, ty1 - TRACK_H, plate_last.x1,
                                                            ty1), net)

    # units
    count_of = {}
    dummy_plates = {}
    for r in range(grid_rows):
        for c in range(grid_cols):
            capm = capm_at(r, c)
            active = 1 <= r <= rows and 1 <= c <= columns
            if not active:
                plate = unit(cell, capm, dummy_net, dummy_net)
                dummy_plates[(r, c)] = plate
                cuts = tab_cuts(cell, plate, "via3", T.VIA3, T.VIA3_SPACE, T.M3_VIA3_ENC_1D,
                                dummy_net)
                cell.rect("met4", Box(cuts[0].x0 - T.M4_VIA3_ENC, cuts[0].y0 - T.M4_VIA3_ENC,
                                      cuts[-1].x1 + T.M4_VIA3_ENC, capm.y0 + 1), dummy_net)
                count_of[DUMMY_STEM] = count_of.get(DUMMY_STEM, 0) + 1
                cell.device(Capacitor(f"C{DUMMY_STEM}{count_of[DUMMY_STEM]}", MODEL, dummy_net,
                                      dummy_net, unit_w, unit_w))
                continue

            k = rows_pattern[r - 1][c - 1]
            letter = LETTERS[k]
            top = "top" if shared_top else f"{letter}_top"
            bottom = f"{letter}_bot"
            plate = unit(cell, capm, top, bottom, keep_out=via4_span(top_track[(r, top)]))
            count_of[letter] = count_of.get(letter, 0) + 1
            cell.device(Capacitor(f"C{letter}{count_of[letter]}", MODEL, top, bottom,
                                  unit_w, unit_w))

            # top: via4 onto this net's track over the row
            via4_row(cell, capm, top_track[(r, top)], top)

            # bottom: via2 row in the tab, a met2 bar under it, and a stub down across the
            # channel's whole stack of track places, whichever tracks the channel holds
            cuts = tab_cuts(cell, plate, "via2", T.VIA2, T.VIA2_SPACE, T.M3_VIA2_ENC, bottom)
            bar = cell.rect("met2", Box(cuts[0].x0 - BAR_ENC, cuts[0].y0 - BAR_ENC,
                                        cuts[-1].x1 + BAR_ENC, cuts[0].y1 + BAR_ENC), bottom)
            sx0, sx1 = centred(capm.cx2, STUB_W)
            cell.rect("met2", Box(sx0, plate.y0 - stack, sx1, bar.y1), bottom)
            via_at(cell, "via1", T.VIA1, capm.cx2, bottom_track[(r, bottom)], bottom)

    # dummy ring: met3 across every gap between neighbouring dummies
    for (r, c), plate in dummy_plates.items():
        for dr, dc in ((0, 1), (1, 0)):
            other = dummy_plates.get((r + dr, c + dc))
            if other is None:
                continue
            if dc:
                cell.rect("met3", Box(plate.x1, plate.y0, other.x0, plate.y1), dummy_net)
            else:
                cell.rect("met3", Box(plate.x0, plate.y1, plate.x1, other.y0), dummy_net)

    # bottom dummy row: via2 in each tab onto one met2 strip, the dummy net's own way out
    strip = None
    for c in range(grid_cols):
        cuts = tab_cuts(cell, dummy_plates[(0, c)], "via2", T.VIA2, T.VIA2_SPACE, T.M3_VIA2_ENC,
                        dummy_net)
        box = Box(cuts[0].x0 - BAR_ENC, cuts[0].y0 - BAR_ENC, cuts[-1].x1 + BAR_ENC,
                  cuts[0].y1 + BAR_ENC)
        strip = box if strip is None else strip.union(box)
    cell.rect("met2", strip, dummy_net)

    # spines: bottom nets in met2 at the left, top nets in met4 at the right
    bottom_nets = [f"{LETTERS[k]}_bot" for k in range(len(counts))]
    for nets, x_list, tracks, kind in ((bottom_nets, spine2_x, bottom_track, SPINE_BOTTOM),
                                       (top_nets, spine4_x, top_track, SPINE_TOP)):
        for x0, net in zip(x_list, nets):
            spine(cell, kind, x0, [box for (_, n), box in tracks.items() if n == net], net)

    if dummy_net != "b":
        cell.pin(dummy_net, "met2", strip)
    inner = guardring.enclose(cell, "ptap", "b")
    if dummy_net == "b":
        # the dummies' strip down to the ring's met1
        xs = cut_positions(strip.x0, strip.x1, T.VIA1, T.VIA1_SPACE, T.M2_VIA1_ENC_1D)
        y0, y1 = centred(strip.y0 + strip.y1, T.VIA1)
        for x in xs:
            cell.rect("via1", Box(x, y0, x + T.VIA1, y1), "b")
        cell.rect("met1", Box(strip.x0, inner.y0, strip.x1, y1 + T.M1_VIA1_ENC_1D), "b")
    cell.normalise()
    return cell
