"""Subcircuit writer (kit names, w/l per finger in um) and a small reader for tests."""
import re

from . import tech


def _num(n):
    s = f"{tech.to_um(n):.3f}".rstrip("0").rstrip(".")
    return s


def subckt(cell):
    lines = [f"* {cell.name}: written by brequa (generated; do not edit)"]
    lines += [f"* {c}" for c in cell.comment]
    lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    for d in cell.devices:
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={_num(d.w)} l={_num(d.l)}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


_N = r"\s+([^\s=]+)"
_X = re.compile(r"^X([^\s=]+)" + _N * 5 + r"((?:\s+\w+=\S+)*)\s*$", re.I)


def read(text, parasitics=False):
    """Parse one subcircuit: returns (name, ports, devices), each device a dict with name,
    model, d, g, s, b and its parameters as floats. Anything it cannot parse is an error. With
    `parasitics`, the R and C elements of an extracted netlist are passed over."""
    name, ports, devices, ended = None, None, [], False
    for ln, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            if name is not None:
                raise ValueError(f"line {ln}: a second .subckt")
            parts = line.split()
            if len(parts) < 2:
                raise ValueError(f"line {ln}: .subckt without a name")
            name, ports = parts[1], parts[2:]
        elif low.startswith(".ends"):
            if name is None:
                raise ValueError(f"line {ln}: .ends before .subckt")
            ended = True
        elif parasitics and line[0] in "RrCc" and name is not None and not ended:
            continue
        elif line[0] in "Xx":
            if name is None or ended:
                raise ValueError(f"line {ln}: device outside the subcircuit")
            m = _X.match(line)
            if not m:
                raise ValueError(f"line {ln}: cannot parse {line!r}")
            params = {}
            for kv in m.group(7).split():
                k, v = kv.split("=", 1)
                params[k.lower()] = float(v)
            devices.append(dict(name=m.group(1), d=m.group(2), g=m.group(3), s=m.group(4),
                                b=m.group(5), model=m.group(6), **params))
        else:
            raise ValueError(f"line {ln}: cannot parse {line!r}")
    if name is None or not ended:
        raise ValueError("no complete .subckt ... .ends")
    return name, ports, devices
