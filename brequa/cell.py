"""Cell: shapes on the grid, pins, devices and nets; write() gives CELL.gds, .spice, .lef."""
import os
import tempfile

import gdstk

from . import tech, lef, spice
from .draw import Box


class Device:
    __slots__ = ("name", "model", "d", "g", "s", "b", "w", "l")

    def __init__(self, name, model, d, g, s, b, w, l):
        self.name, self.model = name, model
        self.d, self.g, self.s, self.b = d, g, s, b
        self.w, self.l = w, l  # grid counts

    def nets(self):
        return (self.d, self.g, self.s, self.b)

    def spice_params(self):
        return {"w": self.w, "l": self.l}


class Resistor:
    """A two-terminal kit resistor with its body terminal; l is the body's length on the grid."""
    __slots__ = ("name", "model", "r0", "r1", "b", "l")

    def __init__(self, name, model, r0, r1, b, l):
        self.name, self.model = name, model
        self.r0, self.r1, self.b = r0, r1, b
        self.l = l

    def nets(self):
        return (self.r0, self.r1, self.b)

    def spice_params(self):
        return {"l": self.l}


class Capacitor:
    """A two-plate kit capacitor: c0 the top plate, c1 the bottom plate; w and l on the grid."""
    __slots__ = ("name", "model", "c0", "c1", "w", "l")

    def __init__(self, name, model, c0, c1, w, l):
        self.name, self.model = name, model
        self.c0, self.c1 = c0, c1
        self.w, self.l = w, l

    def nets(self):
        return (self.c0, self.c1)

    def spice_params(self):
        return {"w": self.w, "l": self.l}


class Cell:
    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.shapes = []      # (layer, Box, net or None)
        self.pins = []        # (port, metal, Box)
        self.devices = []
        self.comment = []
        self.ground_ports = ("b",)
        self.power_ports = ()

    # --- drawing ---------------------------------------------------------------------------
    def rect(self, layer, box, net=None):
        if layer not in tech.LAYERS:
            raise ValueError(f"unknown layer {layer!r}")
        self.shapes.append((layer, box, net))
        return box

    def pin(self, port, metal, box):
        """A port on metal in the top cell: the drawn shape, its pin shape and a text label."""
        if port not in self.ports:
            raise ValueError(f"{port!r} is not a port of {self.name}")
        if metal not in tech.PIN:
            raise ValueError(f"pins go on metal, not {metal!r}")
        if (metal, box, port) not in self.shapes:
            self.rect(metal, box, port)
        self.pins.append((port, metal, box))

    def device(self, dev):
        """Add a device; a name equal to another's but for case is refused, since SPICE reads
        instance names without case and would stop on the second."""
        clash = [d.name for d in self.devices if d.name.lower() == dev.name.lower()]
        if clash:
            raise ValueError(f"{self.name}: device {dev.name} is {clash[0]} to SPICE, which "
                             f"reads names without case")
        self.devices.append(dev)

    # --- queries ---------------------------------------------------------------------------
    def bbox(self, layers=None):
        boxes = [b for (ly, b, _) in self.shapes if layers is None or ly in layers]
        if not boxes:
            raise ValueError(f"{self.name}: no shapes on {layers}")
        out = boxes[0]
        for b in boxes[1:]:
            out = out.union(b)
        return out

    def normalise(self):
        """Move the cell so that its bounding box starts at (0, 0)."""
        bb = self.bbox()
        dx, dy = -bb.x0, -bb.y0
        self.shapes = [(ly, b.moved(dx, dy), n) for (ly, b, n) in self.shapes]
        self.pins = [(p, m, b.moved(dx, dy)) for (p, m, b) in self.pins]

    # --- views -----------------------------------------------------------------------------
    def to_gdstk(self):
        lib = gdstk.Library(name="brequa", unit=1e-6, precision=1e-9)
        c = lib.new_cell(self.name)
        u = tech.to_um
        for layer, b, _ in self.shapes:
            ly, dt = tech.LAYERS[layer]
            c.add(gdstk.rectangle((u(b.x0), u(b.y0)), (u(b.x1), u(b.y1)), layer=ly, datatype=dt))
        for port, metal, b in self.pins:
            ly, dt = tech.PIN[metal]
            c.add(gdstk.rectangle((u(b.x0), u(b.y0)), (u(b.x1), u(b.y1)), layer=ly, datatype=dt))
            ly, tt = tech.LABEL[metal]
            c.add(gdstk.Label(port, (u(b.cx2) / 2, u(b.y0 + b.y1) / 2), layer=ly, texttype=tt))
        return lib

    def spice_text(self):
        return spice.subckt(self)

    def lef_text(self):
        return lef.macro(self, self.ground_ports, self.power_ports)

    def write(self, out_dir):
        """Write build/{gds,spice,lef}/CELL.*; each file goes to a temporary name first, and
        only when all three are made are they renamed into place."""
        lib = self.to_gdstk()
        texts = {"spice": self.spice_text(), "lef": self.lef_text()}
        targets = {k: os.path.join(out_dir, k, f"{self.name}.{k}") for k in ("gds", "spice", "lef")}
        temps = {}
        try:
            for kind, path in targets.items():
                os.makedirs(os.path.dirname(path), exist_ok=True)
                fd, tmp = tempfile.mkstemp(prefix=f".{self.name}.", suffix=f".{kind}.tmp",
                                           dir=os.path.dirname(path))
                os.close(fd)
                temps[kind] = tmp
                if kind == "gds":
                    lib.write_gds(tmp)
                else:
                    with open(tmp, "w") as f:
                        f.write(texts[kind])
            for kind, path in targets.items():
                os.replace(temps.pop(kind), path)
        finally:
            for tmp in temps.values():
                if os.path.exists(tmp):
                    os.remove(tmp)
        return targets
