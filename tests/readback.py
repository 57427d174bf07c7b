# ==============================================================================
# readback.py
# Layers, sizes and LEF pins read back in the tests
# ==============================================================================
import re

import klayout.db as kdb

from brequa import tech as T


def written(cell, out):
    """Write the cell's views into `out` and read its GDS back: (paths, layout)."""
    paths = cell.write(str(out))
    layout = kdb.Layout()
    layout.read(paths["gds"])
    return paths, layout


def region(layout, layer, dt):
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(layer, dt))).merged()


def nm(layout, value_um):
    return round(value_um / layout.dbu)


def lef_read(path, layout):
    """The LEF's pins, once its SIZE is checked against the layout's box from (0, 0)."""
    (sx, sy), pins = parse_lef(open(path).read())
    bb = layout.top_cell().dbbox()
    if (round(bb.left, 3), round(bb.bottom, 3)) != (0, 0):
        raise ValueError(f"the layout starts at ({bb.left}, {bb.bottom}), not at (0, 0)")
    if (round(bb.right, 3), round(bb.top, 3)) != (sx, sy):
        raise ValueError(f"LEF SIZE {sx} BY {sy} against the layout's {bb.right} by {bb.top}")
    return pins


def parse_lef(text):
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    pins = {}
    for m in re.finditer(r"PIN (\S+)\n(.*?)END \1\n", text, re.S):
        layers = {}
        cur = None
        for line in m.group(2).splitlines():
            line = line.strip()
            if line.startswith("LAYER"):
                cur = line.split()[1]
            elif line.startswith("RECT"):
                layers.setdefault(cur, []).append(tuple(float(v) for v in line.split()[1:5]))
        pins[m.group(1)] = layers
    return (float(size.group(1)), float(size.group(2))), pins


def pins_off_metal(layout, pins):
    """LEF pin rectangles that do not lie wholly on drawn metal of their layer."""
    off = []
    for port, layers in pins.items():
        for metal, rects in layers.items():
            met = region(layout, *T.LAYERS[metal])
            for r in rects:
                if not (kdb.Region(kdb.Box(*(round(v / layout.dbu) for v in r))) - met).is_empty():
                    off.append((port, metal, r))
    return off


def ring_follows_device(layout, device_type):
    """One closed tap ring, p-tap for an nfet and n-tap in an n-well for a pfet."""
    tap = region(layout, *T.LAYERS["tap"])
    polys = list(tap.each())
    pfet = device_type == "p"
    implant = region(layout, *T.LAYERS["nsdm" if pfet else "psdm"])
    return (len(polys) == 1 and polys[0].holes() == 1 and (tap - implant).is_empty()
            and region(layout, *T.LAYERS["nwell"]).is_empty() != pfet)
