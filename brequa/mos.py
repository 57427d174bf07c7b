# ==============================================================================
# mos.py
# A row of MOS fingers on shared diffusion
# ==============================================================================
from fractions import Fraction

from . import tech
from .cell import Device
from .draw import Box, cut_positions, cut_array

T = tech

# Name stem of a dummy finger (label 'd'): dum1, dum2 ...
DUMMY_STEM = "dum"


# ------------------------------------------------------------------------------
# Sizes and names
# ------------------------------------------------------------------------------

def integer(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} = {value!r}: must be an integer")
    return value


def size(device, w_um, l_um):
    """W and L of one finger on the grid, refused where the device has no model."""
    if device not in T.DEVICES:
        raise ValueError(f"device = {device!r}: unknown; the devices are {', '.join(T.DEVICES)}")
    dev = T.DEVICES[device]
    for name, v in (("w_um", w_um), ("l_um", l_um)):
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise ValueError(f"{name} = {v!r}: must be a number of microns")
    w = T.to_grid(w_um, "w_um")
    l = T.to_grid(l_um, "l_um")

    if "bins_um" in dev:
        if (w, l) not in {(T.to_grid(bw), T.to_grid(bl)) for bw, bl in dev["bins_um"]}:
            bins = ", ".join(f"({bw:g}, {bl:g})" for bw, bl in dev["bins_um"])
            raise ValueError(f"w_um = {w_um}, l_um = {l_um}: {device} has a model only at the "
                             f"finger sizes (W, L) in um {bins}")
    else:
        wmin, wmax = dev["w_um"]
        lmin, lmax = dev["l_um"]
        if w < T.to_grid(wmin) or w > T.to_grid(wmax):
            raise ValueError(f"w_um = {w_um}: {device} has a model for W per finger {wmin} to {wmax} um")
        if l < T.to_grid(lmin) or l > T.to_grid(lmax):
            raise ValueError(f"l_um = {l_um}: {device} is used at L >= {lmin} um and L <= {lmax} um")
    return w, l


def interleave(counts):
    """Indices spread evenly along a line: index k's counts[k] places at its own even spacing."""
    slots = [(Fraction(2 * j + 1, 2 * c), k) for k, c in enumerate(counts) for j in range(c)]
    return [k for _, k in sorted(slots)]


def tag_um(v_um):
    """A size in a cell name: 0.42 -> 0p42, 1 -> 1p0."""
    s = f"{v_um:.3f}".rstrip("0")
    if s.endswith("."):
        s += "0"
    return s.replace(".", "p")


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

class Row:
    def __init__(self):
        self.diff        = None
        self.fingers     = []   # poly finger over the diffusion
        self.labels      = []   # one per finger
        self.region_nets = []   # one per diffusion region, fingers + 1
        self.straps      = []   # met1 strap per region
        self.pitch       = 0


def pitch(l):
    # licon.11, licon.1, licon.11
    return l + 2 * T.LICON_GATE_SPACE + T.LICON


def outer_ext():
    # end region: licon.11, licon.1, licon.5a; at least poly.7
    return max(T.DIFF_OVER_GATE, T.LICON_GATE_SPACE + T.LICON + T.LICON_DIFF_ENC)


def row_width(count, l):
    """Diffusion length of a row of `count` fingers of length l."""
    return 2 * outer_ext() + (count - 1) * pitch(l) + l


def region_nets(labels, drains, dummies_on_end=False):
    """Net of each diffusion region of one row, `drains` giving each letter's drain net. Across
    the core the regions alternate between the source and a drain, and a drain region's fingers
    must all belong to one device. The phase that starts on the source is taken when both
    phases hold. Regions outside the core are s, or with `dummies_on_end` the net of the core's
    end region next to them, so that each end dummy has both sides on one net."""
    core = [i for i, lab in enumerate(labels) if lab != "d"]
    first, last = core[0], core[-1]
    if core != list(range(first, last + 1)):
        raise ValueError(f"row {''.join(labels)}: a dummy inside the core")
    for phase in (1, 0):
        nets = ["s"] * (len(labels) + 1)
        for k in range(first, last + 2):
            if (k - first) % 2 == phase:
                devices = {labels[i] for i in (k - 1, k) if first <= i <= last}
                if len(devices) != 1:
                    break
                nets[k] = drains[devices.pop()]
        else:
            if dummies_on_end:
                nets[:first] = [nets[first]] * first
                nets[last + 2:] = [nets[last + 1]] * (len(nets) - last - 2)
            return nets
    raise ValueError(f"row {''.join(labels)}: no drain can be shared by one device's fingers")


def draw_row(cell, device, labels, region_nets, gate_nets, w, l, body, source, y0=0, x0=0):
    """Draw the row with its lower-left diffusion corner at (x0, y0); each finger becomes one
    Device. `source` is the net, or a set of nets, listed as a finger's source wherever the
    finger touches it."""
    dev = T.DEVICES[device]
    n = len(labels)
    first_shape = len(cell.shapes)
    if len(region_nets) != n + 1:
        raise ValueError("region_nets needs one net per diffusion region")
    row = Row()
    p = pitch(l)
    e = outer_ext()
    row.pitch = p
    row.diff = cell.rect("diff", Box(0, 0, row_width(n, l), w))
    for i, lab in enumerate(labels):
        gx0 = e + i * p
        row.fingers.append(cell.rect("poly", Box(gx0, -T.POLY_ENDCAP, gx0 + l, w + T.POLY_ENDCAP)))
    row.labels = list(labels)
    row.region_nets = list(region_nets)

    # source and drain contacts
    lic_ys = cut_positions(0, w, T.LICON, T.LICON_SPACE, T.LICON_DIFF_ENC_1D)  # licon.5c in y
    if not lic_ys:
        raise ValueError(f"w = {tech.to_um(w)} um leaves no room for a diffusion contact")
    for j, net in enumerate(region_nets):
        cx0 = e + (j - 1) * p + l + T.LICON_GATE_SPACE      # licon.11 from the gate on its left
        for y in lic_ys:
            cell.rect("licon", Box(cx0, y, cx0 + T.LICON, y + T.LICON), net)
        li_y0 = lic_ys[0] - T.LI_LICON_ENC_1D                # li.5 in y
        li_y1 = lic_ys[-1] + T.LICON + T.LI_LICON_ENC_1D
        # li.6: a lone contact's strip (0.17 x 0.33) sits exactly on the area limit
        li_len = max(li_y1 - li_y0, tech.min_len(T.LI_AREA_MIN_NM2, T.LICON))
        li_y0 -= (li_len - (li_y1 - li_y0)) // 2
        li = cell.rect("li1", Box(cx0, li_y0, cx0 + T.LICON, li_y0 + li_len), net)
        # met1 strap: wide enough for via1 (via.4a on both sides), met1.5 in y over mcon
        half = (T.VIA1 + 2 * T.M1_VIA1_ENC) // 2
        c2 = 2 * cx0 + T.LICON
        mcon_ys = cut_positions(li.y0, li.y1, T.MCON, T.MCON_SPACE, 0)              # ct.4
        if not mcon_ys:
            raise ValueError(f"no mcon fits on the li1 strip of region {j}")
        for y in mcon_ys:
            cell.rect("mcon", Box(cx0, y, cx0 + T.MCON, y + T.MCON), net)
        m_y0 = mcon_ys[0] - T.M1_MCON_ENC_1D
        m_y1 = mcon_ys[-1] + T.MCON + T.M1_MCON_ENC_1D
        need = max(tech.min_len(T.M1_AREA_MIN_NM2, 2 * half), T.VIA1 + 2 * T.M1_VIA1_ENC_1D)  # met1.6
        if m_y1 - m_y0 < need:
            grow = need - (m_y1 - m_y0)
            m_y0 -= grow // 2
            m_y1 += grow - grow // 2
        strap = cell.rect("met1", Box(c2 // 2 - half, m_y0, c2 // 2 + half, m_y1), net)
        cut_array(cell, "via1", strap, T.VIA1, T.VIA1_SPACE, T.M1_VIA1_ENC, T.M1_VIA1_ENC_1D, net)
        row.straps.append(strap)

    # implants and markers over the whole row
    enclosure = {"nsdm": T.SDM_DIFF_ENC, "psdm": T.SDM_DIFF_ENC,
                 "lvtn": T.LVTN_GATE_ENC, "lvid": T.LVID_DIFF_ENC}
    for layer in dev["implants"]:
        if layer not in enclosure:
            raise ValueError(f"implant {layer} is not drawn by mos.py")
        cell.rect(layer, row.diff.grow(enclosure[layer]))

    # over to (x0, y0)
    if x0 or y0:
        cell.shapes[first_shape:] = [(ly, b.moved(x0, y0), net)
                                     for (ly, b, net) in cell.shapes[first_shape:]]
        row.diff = row.diff.moved(x0, y0)
        row.fingers = [f.moved(x0, y0) for f in row.fingers]
        row.straps = [b.moved(x0, y0) for b in row.straps]

    # one device per finger, numbered on from the cell's devices of the same name stem; a
    # dummy finger's stem is DUMMY_STEM, so that it differs from every letter's in more than case
    count = {}
    for dv in cell.devices:
        stem = dv.name.rstrip("0123456789")
        count[stem] = count.get(stem, 0) + 1
    sources = {source} if isinstance(source, str) else set(source)
    for i, lab in enumerate(labels):
        d, s = region_nets[i], region_nets[i + 1]
        if d in sources:
            d, s = s, d
        stem = DUMMY_STEM if lab == "d" else lab
        count[stem] = count.get(stem, 0) + 1
        cell.device(Device(f"{stem}{count[stem]}", dev["model"], d, gate_nets[lab], s, body, w, l))
    return row
