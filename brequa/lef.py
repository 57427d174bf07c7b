"""LEF MACRO writer: CLASS BLOCK, SIZE, PIN shapes per port, OBS over all other metal."""
from . import tech


def _r(b):
    u = tech.to_um
    return f"RECT {u(b.x0):.3f} {u(b.y0):.3f} {u(b.x1):.3f} {u(b.y1):.3f} ;"


def use(port, ground_ports, power_ports):
    if port in ground_ports:
        return "GROUND"
    return "POWER" if port in power_ports else "SIGNAL"


def macro(cell, ground_ports=("b",), power_ports=()):
    bb = cell.bbox()
    if (bb.x0, bb.y0) != (0, 0):
        raise ValueError(f"{cell.name}: normalise() the cell before writing LEF")
    u = tech.to_um
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {cell.name}",
           "  CLASS BLOCK ;",
           f"  FOREIGN {cell.name} 0 0 ;",
           "  ORIGIN 0 0 ;",
           f"  SIZE {u(bb.x1):.3f} BY {u(bb.y1):.3f} ;",
           "  SYMMETRY X Y ;"]
    pin_boxes = set()
    for port in cell.ports:
        shapes = [(m, b) for (p, m, b) in cell.pins if p == port]
        if not shapes:
            raise ValueError(f"{cell.name}: port {port} has no pin shape")
        out += [f"  PIN {port}", "    DIRECTION INOUT ;",
                f"    USE {use(port, ground_ports, power_ports)} ;", "    PORT"]
        for metal in tech.METALS:
            rects = [b for (m, b) in shapes if m == metal]
            if rects:
                out.append(f"      LAYER {tech.LEF_LAYER[metal]} ;")
                out += [f"        {_r(b)}" for b in rects]
                pin_boxes.update((metal, b) for b in rects)
        out += ["    END", f"  END {port}"]
    obs = [(ly, b) for (ly, b, _) in cell.shapes if ly in tech.METALS and (ly, b) not in pin_boxes]
    if obs:
        out.append("  OBS")
        for metal in tech.METALS:
            rects = [b for (ly, b) in obs if ly == metal]
            if rects:
                out.append(f"    LAYER {tech.LEF_LAYER[metal]} ;")
                out += [f"      {_r(b)}" for b in rects]
        out.append("  END")
    out += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(out)
