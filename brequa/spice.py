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
        params = " ".join(f"{k}={_num(v)}" for k, v in d.spice_params().items())
        lines.append(f"X{d.name} {' '.join(d.nets())} {d.model} {params}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


# terminals of a kit subcircuit: its resistors have two ends and a body, its capacitors two
# plates, its fets four
TERMINALS = {"resistor": ("r0", "r1", "b"), "capacitor": ("c0", "c1"), "fet": ("d", "g", "s", "b")}


def terminals(model):
    low = model.lower()
    if low.startswith("sky130_fd_pr__res_"):
        return TERMINALS["resistor"]
    if low.startswith("sky130_fd_pr__cap_"):
        return TERMINALS["capacitor"]
    return TERMINALS["fet"]


def _device(line, ln):
    words = line.split()
    cut = next((k for k, w in enumerate(words) if "=" in w), len(words))
    head, tail = words[:cut], words[cut:]
    if len(head) < 3 or len(head[0]) < 2:
        raise ValueError(f"line {ln}: cannot parse {line!r}")
    name, nets, model = head[0][1:], head[1:-1], head[-1]
    names = terminals(model)
    if len(nets) != len(names):
        raise ValueError(f"line {ln}: {len(nets)} terminals for {model}, not {len(names)}")
    device = dict(name=name, model=model, **dict(zip(names, nets)))
    for kv in tail:
        k, v = kv.split("=", 1)
        if not re.fullmatch(r"\w+", k):
            raise ValueError(f"line {ln}: cannot parse {line!r}")
        device[k.lower()] = float(v)
    return device


def read(text, parasitics=False):
    """Parse one subcircuit: returns (name, ports, devices), each device a dict with name,
    model, its terminals (d, g, s, b or r0, r1, b) and its parameters as floats. Anything it
    cannot parse is an error. With `parasitics`, the R and C elements of an extracted netlist
    are passed over."""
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
            devices.append(_device(line, ln))
        else:
            raise ValueError(f"line {ln}: cannot parse {line!r}")
    if name is None or not ended:
        raise ValueError("no complete .subckt ... .ends")
    return name, ports, devices
