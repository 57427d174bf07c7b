# ==============================================================================
# first_stage.py
# First stage AC bench against the sizing's estimates
# ==============================================================================
import argparse
import math
import pathlib
import re
import shlex
import subprocess
import sys
import tempfile
import time
import tomllib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import size
from brequa import cli, gmid, spice
from brequa.gmid import sweep
from brequa.gmid.sweep import SweepError, run_ngspice

SIZING = HERE / "sizing.toml"

# Conditions of the Markdown comparison, and of a run that names none
MARKDOWN_CONDITIONS = (("tt", 27), ("fs", 125), ("ff", -40))

# AC sweep, and the drop from the fold node's low-frequency impedance that marks its pole
START_HZ          = 1e3
STOP_HZ           = 1e10
POINTS_PER_DECADE = 50
DROP_DB           = 3.0

# Figure, the sizing's figure it is held to, and the tolerance in percent (None: shown only)
FIGURES = (
    ("gm1_us",       "gm1_us",       10.0),
    ("fold_mhz",     "fold_mhz",     10.0),
    ("i1_p_ua",      "i1_ua",        2.0),
    ("i1_n_ua",      "i1_ua",        2.0),
    ("i_src_p_ua",   "i_src_ua",     2.0),
    ("i_src_n_ua",   "i_src_ua",     2.0),
    ("i_c_p_ua",     "i_c_ua",       2.0),
    ("i_c_n_ua",     "i_c_ua",       2.0),
    ("tail_ua",      "tail_ua",      2.0),
    ("idd_ua",       "idd_ua",       None),
    ("fold_lag_deg", "fold_lag_deg", None),
)

# Transistors outside the cells: name, sizing entry, drain, gate, source, body
INSTANCES = (
    ("mpnc", "mpnc", "vbnc",  "vbp",  "vdd", "vdd"),
    ("mbn",  "mbn",  "vbn",   "vbn",  "vss", "vss"),
    ("mnpc", "mnpc", "vbpc",  "vbn",  "vss", "vss"),
    ("m1",   "m1",   "vs",    "vbn",  "vss", "vss"),
    ("mbnc", "mbnc", "vbnc",  "vbnc", "xn",  "vss"),
    ("mbna", "mbna", "xn",    "vbnc", "vss", "vss"),
    ("m2p",  "m2",   "fp",    "inp",  "vs",  "vss"),
    ("m2n",  "m2",   "fn",    "inn",  "vs",  "vss"),
    ("m5p",  "m5",   "out1p", "vbnc", "np",  "vss"),
    ("m5n",  "m5",   "out1n", "vbnc", "nn",  "vss"),
    ("m6p",  "m6",   "np",    "cm1",  "vss", "vss"),
    ("m6n",  "m6",   "nn",    "cm1",  "vss", "vss"),
)

# The folding-source cell's ports and the bench's nets on them
FOLD_CELL = "fold"
FOLD_PORTS = {"ref": "vbp", "o1": "out1p", "o2": "out1n", "o3": "vbn", "m1": "fp", "m2": "fn",
              "m3": "xp", "cb": "vbpc", "s": "vdd", "b": "vdd"}

# Its fingers by drain, gate and source inside the subcircuit, and the sizing entry of each;
# every other finger has its gate on the body (an end dummy or a tie-off)
FOLD_ROLES = {
    ("mref", "ref", "s"):    "mbp",
    ("m1",   "ref", "s"):    "m3",
    ("m2",   "ref", "s"):    "m3",
    ("m3",   "ref", "s"):    "mpn",
    ("ref",  "cb",  "mref"): "mbpr",
    ("o1",   "cb",  "m1"):   "m4",
    ("o2",   "cb",  "m2"):   "m4",
    ("o3",   "cb",  "m3"):   "mpnr",
    ("cb",   "cb",  "s"):    "mbpc",
}

# The sensing pair's cell, its outputs a and b in series about the midpoint
R1_CELL = "r1"

# Simulated currents: figure and its fingers, a transistor of the bench by name or a role of
# the folding-source cell by its subcircuit nets
CURRENTS = (("i1_p_ua", "m2p"), ("i1_n_ua", "m2n"),
            ("i_src_p_ua", ("m1", "ref", "s")), ("i_src_n_ua", ("m2", "ref", "s")),
            ("i_c_p_ua", ("o1", "cb", "m1")), ("i_c_n_ua", ("o2", "cb", "m2")),
            ("tail_ua", "m1"))
ENTRY = {instance: entry for instance, entry, *_ in INSTANCES}

# Bench nets started at size.py's node voltages
NODESET = (("vbp", "vbp"), ("vbpc", "vbpc"), ("vbn", "vbn"), ("vbnc", "vbnc"), ("vs", "vs"),
           ("fp", "vf"), ("fn", "vf"), ("np", "vn"), ("nn", "vn"), ("cm1", "vocm1"))


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def load_sizing(path=SIZING):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise BenchError(f"{path}: no such sizing; run blocks/ota/size.py") from None
    except tomllib.TOMLDecodeError as e:
        raise BenchError(f"{path}: not valid TOML ({e})") from None


def check_up_to_date(sizing, budget):
    """Refuse a sizing.toml whose first stage differs from the budget that size.py estimates
    from, since the deck and the estimates would then describe two circuits."""
    for name in sorted(set(ENTRY.values()) | set(FOLD_ROLES.values())):
        drawn, meant = sizing["device"].get(name), budget["device"][name]
        if drawn is None:
            raise BenchError(f"sizing.toml: no [device.{name}]")
        for key, value in (("device", meant["device"]), ("l_um", meant["l_um"]),
                           ("fingers", meant["fingers"]),
                           ("w_um", meant.get("w_um", sweep.LVT_FINGER_W_UM))):
            if drawn.get(key) != value:
                raise BenchError(f"sizing.toml: {name} {key} = {drawn.get(key)!r}, the budget "
                                 f"gives {value!r}; run blocks/ota/size.py")
    for key in ("w_um", "l_um", "units"):
        if sizing["resistor"]["r1"][key] != budget["resistor"]["r1"][key]:
            raise BenchError(f"sizing.toml: r1 {key} differs from the budget; run "
                             f"blocks/ota/size.py")
    for cell in (FOLD_CELL, R1_CELL):
        drawn = sizing.get("cell", {}).get(cell)
        if drawn is None:
            raise BenchError(f"sizing.toml: no [cell.{cell}]; run blocks/ota/size.py")
        if size.case_of(drawn) != size.case_of(budget["cell"][cell]):
            raise BenchError(f"sizing.toml: [cell.{cell}] differs from the budget; run "
                             f"blocks/ota/size.py")


def sizing_figures(corner, temp_c, budget):
    """size.py's figures of the first stage at one condition, and its node voltages. The fold's
    lag at the crossover is size.py's single pole, atan(fc / fold)."""
    try:
        tables = {(device, corner, temp_c): gmid.load(device, corner, temp_c)
                  for device in gmid.DEVICES}
    except gmid.TableError as e:
        raise BenchError(str(e)) from None
    condition = size.Condition(budget, corner, temp_c, tables)
    d, nodes, branch = size.operating_point(budget, condition)
    est = size.estimates(budget, condition, d, nodes, branch)
    idd = (branch["ibias"] + d["mpn"].current + d["mpnc"].current + d["mnpc"].current
           + 2 * branch["i_src"])
    figures = {"gm1_us": est["gm1_us"], "fold_mhz": est["fold_mhz"],
               "crossover_mhz": est["crossover_mhz"],
               "fold_lag_deg": math.degrees(math.atan(est["crossover_mhz"] / est["fold_mhz"])),
               "i1_ua": 1e6 * branch["i1"], "i_src_ua": 1e6 * branch["i_src"],
               "i_c_ua": 1e6 * branch["i_c"], "tail_ua": 1e6 * branch["tail"],
               "idd_ua": 1e6 * idd}
    return figures, nodes


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def write_cell(sizing, cell, folder):
    """The sizing's cell drawn by its own generator, its netlist written into folder; returns
    the netlist's path."""
    spec = sizing["cell"][cell]
    try:
        generator, arguments = cli.case_arguments(size.case_of(spec))
        drawn = generator(**arguments)
    except (ValueError, TypeError) as e:
        raise BenchError(f"[cell.{cell}]: the generator refuses it ({e})") from None
    if drawn.name != spec["name"]:
        raise BenchError(f"[cell.{cell}]: the generator draws {drawn.name}, the sizing names "
                         f"{spec['name']}")
    return pathlib.Path(drawn.write(folder)["spice"])


def fold_fingers(sizing, text):
    """The folding-source cell's fingers by role, each role held to the finger count, device
    and size of its sizing entry; also the count of its dummies and tie-offs."""
    name, ports, devices = spice.read(text)
    if ports != list(FOLD_PORTS):
        raise BenchError(f"{name}: ports {' '.join(ports)}, the bench wires "
                         f"{' '.join(FOLD_PORTS)}")
    roles, idle = {role: [] for role in FOLD_ROLES}, 0
    for device in devices:
        role = (device["d"], device["g"], device["s"])
        if device["b"] != "b":
            raise BenchError(f"{name}: finger {device['name']} has its body on {device['b']}")
        if role in roles:
            roles[role].append(device)
        elif device["g"] == "b":
            idle += 1
        else:
            raise BenchError(f"{name}: finger {device['name']} on {' '.join(role)} is none of "
                             f"the bench's roles")

    for role, entry in FOLD_ROLES.items():
        spec, fingers = sizing["device"][entry], roles[role]
        sizes = {(device["model"].lower(), device["w"], device["l"]) for device in fingers}
        meant = (model(spec["device"]), float(spec["w_um"]), float(spec["l_um"]))
        if len(fingers) != spec["fingers"] or sizes != {meant}:
            found = ", ".join(f"{m} w={w:g} l={l:g}" for m, w, l in sorted(sizes)) or "none"
            raise BenchError(f"{name}: {len(fingers)} finger(s) on {' '.join(role)} ({found}), "
                             f"the sizing's {entry} is {spec['fingers']} of "
                             f"w={spec['w_um']:g} l={spec['l_um']:g}")
    return roles, idle


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def kit_lines(corner, temp_c):
    """The kit as tests/deckrun.py loads it with resistors, at the condition's corners."""
    kit = sweep.kit_dir() / "libs.tech" / "combined"
    names = [f"parameters_fet_{corner}", f"parameters_res_{size.RES_CORNER[corner]}",
             "parameters_cap_nom", "models_global", "models_fet", "models_resistors",
             "models_capacitors"]
    files = [kit / "continuous" / f"{name}.spice" for name in names]
    files.append(kit / "rescap" / "res_typical__cap_typical.spice")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"kit files not found (is PDK_ROOT set?): {', '.join(missing)}")
    lines = [".param MC_MM_SWITCH = 0 MC_PR_SWITCH = 0",
             ".param corner_factor = 1 process_mc_factor = 1 mismatch_factor = 1"]
    return lines + [f".include {path}" for path in files] + [f".temp {temp_c}"]


def model(device):
    return f"sky130_fd_pr__{device}"


def finger_names(sizing, instance):
    spec = sizing["device"][ENTRY[instance]]
    return [f"x{instance}_{k}" for k in range(spec["fingers"])], spec


def current_vectors(sizing, roles, fingers):
    """ngspice's id vectors of the fingers that carry one current: a bench transistor's, or the
    folding-source cell's fingers of one role, named through the cell's instance."""
    if isinstance(fingers, str):
        names, spec = finger_names(sizing, fingers)
        return [f"@m.{name}.m{model(spec['device'])}[id]" for name in names]
    return [f"@m.x{FOLD_CELL}.x{device['name'].lower()}.m{device['model'].lower()}[id]"
            for device in roles[fingers]]


def deck(sizing, corner, temp_c, nodes, cells, roles):
    """The bench; cells maps the fold and r1 cells to their netlists, and roles gives the
    fold cell's fingers by role."""
    design, vocm1_v = sizing["design"], nodes["vocm1"]
    fold, r1 = sizing["cell"][FOLD_CELL]["name"], sizing["cell"][R1_CELL]["name"]
    lines = [f"first stage of the residue amplifier at {corner} {temp_c} C"]
    lines += kit_lines(corner, temp_c)
    lines += [f".include {path}" for path in cells.values()] + [""]

    # bench
    lines += [f"vdd    vdd   0    {design['vdd_v']:g}",
              "vss    vss   0    0",
              f"iref   vbp   vss  {design['ibias_ua']:g}u",
              f"vinp   inp   0    dc {design['vcmi_v']:g} ac 0.5",
              f"vinn   inn   0    dc {design['vcmi_v']:g} ac 0.5 180",
              f"vout1p out1p 0    {vocm1_v:.9g}",
              f"vout1n out1n 0    {vocm1_v:.9g}",
              "iinjp  0     fp   dc 0 ac 0",
              "iinjn  0     fn   dc 0 ac 0 180", ""]

    # folding-source cell and the sensing pair
    lines += [f"x{FOLD_CELL} {' '.join(FOLD_PORTS.values())} {fold}",
              f"x{R1_CELL} out1p cm1 out1n cm1 vss {r1}", ""]

    # other transistors, one instance a finger
    for instance, _, *nets in INSTANCES:
        names, spec = finger_names(sizing, instance)
        lines += [f"{name} {' '.join(nets)} {model(spec['device'])} w={spec['w_um']:g} "
                  f"l={spec['l_um']:g}" for name in names]

    # From zero volts the cell's bias loop fails Newton's first solve and falls back to gmin
    # stepping, which writes to stderr and so fails the run; size.py's nodes start it instead.
    lines += [".nodeset " + " ".join(f"v({net})={nodes[node]:.4f}" for net, node in NODESET)]

    # the second AC run quiets the inputs and pushes 1 A into fp and out of fn, so half of
    # v(fp) - v(fn) is the fold node's impedance in the differential half circuit
    lines += ["", ".control", "set numdgt = 12", "op", "let idd_ua = -1e6 * i(vdd)",
              "print idd_ua"]
    for figure, fingers in CURRENTS:
        lines.append(f"let {figure} = 0")
        lines += [f"let {figure} = {figure} + {vector}"
                  for vector in current_vectors(sizing, roles, fingers)]
        lines += [f"let {figure} = 1e6 * abs({figure})", f"print {figure}"]
    lines += [f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
              "let gm1 = (i(vout1n) - i(vout1p)) / (v(inp) - v(inn))",
              "let gm1_re = real(gm1)",
              "let gm1_im = imag(gm1)",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata gm1.txt gm1_re gm1_im",
              "alter @vinp[acmag] = 0",
              "alter @vinn[acmag] = 0",
              "alter @iinjp[acmag] = 1",
              "alter @iinjn[acmag] = 1",
              f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
              "let z_fold = (v(fp) - v(fn)) / 2",
              "let z_fold_re = real(z_fold)",
              "let z_fold_im = imag(z_fold)",
              "wrdata fold.txt z_fold_re z_fold_im",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------

def printed(output, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        return None
    try:
        return float(found[0])
    except ValueError:
        return None


def read_ac(path):
    """Frequency (Hz) and the complex response from one of the run's wrdata files."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"{path}: cannot read the AC run ({e})") from None
    points = round(math.log10(STOP_HZ / START_HZ) * POINTS_PER_DECADE) + 1
    if data.shape != (points, 3):
        raise BenchError(f"{path}: AC data of shape {data.shape}, expected ({points}, 3)")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: an AC value is not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def fold_pole_hz(freq_hz, magnitude):
    """The first frequency at which the fold node's impedance lies DROP_DB below its first point,
    by linear interpolation of dB against log frequency; a sweep that never falls that far is an
    error."""
    freq_hz, magnitude = np.asarray(freq_hz, float), np.asarray(magnitude, float)
    if len(freq_hz) < 2 or freq_hz.shape != magnitude.shape:
        raise BenchError("the AC sweep needs two or more points of frequency and magnitude")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(magnitude))
            and np.all(freq_hz > 0) and np.all(magnitude > 0)):
        raise BenchError("the AC sweep holds a value that is not finite and positive")
    level_db = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(level_db <= -DROP_DB)[0]
    if len(below) == 0:
        raise BenchError(f"the fold node's |Z| never falls {DROP_DB:g} dB below its "
                         f"{freq_hz[0]:g} Hz value by {freq_hz[-1]:g} Hz")
    k = below[0]
    x0, x1 = np.log10(freq_hz[k - 1]), np.log10(freq_hz[k])
    y0, y1 = level_db[k - 1], level_db[k]
    return float(10 ** (x0 + (-DROP_DB - y0) * (x1 - x0) / (y1 - y0)))


def lag_deg(freq_hz, response, at_hz):
    """The phase lag of the response behind its first point at at_hz, in degrees, by linear
    interpolation against log frequency of the unwrapped phase."""
    freq_hz, response = np.asarray(freq_hz, float), np.asarray(response, complex)
    if len(freq_hz) < 2 or freq_hz.shape != response.shape:
        raise BenchError("the AC sweep needs two or more points of frequency and response")
    if not (freq_hz[0] <= at_hz <= freq_hz[-1]):
        raise BenchError(f"{at_hz:g} Hz lies outside the sweep, {freq_hz[0]:g} to "
                         f"{freq_hz[-1]:g} Hz")
    phase = np.unwrap(np.angle(response))
    lag = np.degrees(phase[0] - phase)
    return float(np.interp(math.log10(at_hz), np.log10(freq_hz), lag))


def simulate(sizing, corner, temp_c, nodes, crossover_hz, workdir):
    """The simulated figures, and why any that are missing could not be read."""
    workdir = pathlib.Path(workdir)
    cells = {cell: write_cell(sizing, cell, workdir / "cells") for cell in (FOLD_CELL, R1_CELL)}
    roles, _ = fold_fingers(sizing, cells[FOLD_CELL].read_text())
    output = run_ngspice(deck(sizing, corner, temp_c, nodes, cells, roles),
                         workdir / "run", timeout_s=300)

    figures, reasons = {}, {}
    for name in ["idd_ua"] + [figure for figure, _ in CURRENTS]:
        value = printed(output, name)
        if value is None:
            reasons[name] = "not printed once as a number by the run"
        else:
            figures[name] = value
    freq_hz, gm1 = read_ac(workdir / "run" / "gm1.txt")
    # signed, so that a pair wired to the other side reads negative and misses
    figures["gm1_us"] = 1e6 * gm1[0].real
    try:
        figures["fold_lag_deg"] = lag_deg(freq_hz, gm1, crossover_hz)
    except BenchError as e:
        reasons["fold_lag_deg"] = str(e)

    # gm1's own 3 dB point sits above the fold node's pole, lifted by two right-half-plane
    # zeros (m2's gate-drain feedthrough and m4's cds), so the node's impedance is read instead
    freq_hz, z_fold = read_ac(workdir / "run" / "fold.txt")
    try:
        figures["fold_mhz"] = fold_pole_hz(freq_hz, np.abs(z_fold)) / 1e6
    except BenchError as e:
        reasons["fold_mhz"] = str(e)
    return figures, reasons


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(expected, simulated, reasons=None):
    """Rows of (figure, sizing, simulation, error %, tolerance %) and the misses: a figure missing
    or not finite on either side, or off the sizing's by more than its tolerance."""
    reasons = reasons or {}
    rows, misses = [], []
    for name, key, tolerance_pct in FIGURES:
        target, value = expected.get(key), simulated.get(name)
        error_pct = None
        if value is None:
            misses.append(f"{name}: no simulated figure ({reasons.get(name, 'not read')})")
        elif target is None:
            misses.append(f"{name}: no sizing figure {key}")
        elif not (math.isfinite(value) and math.isfinite(target)):
            misses.append(f"{name}: not finite (sizing {target}, simulation {value})")
        elif target == 0:
            misses.append(f"{name}: the sizing's figure is zero")
        else:
            error_pct = 100 * (value / target - 1)
            if tolerance_pct is not None and abs(error_pct) > tolerance_pct:
                misses.append(f"{name}: {value:.4g} against the sizing's {target:.4g}, "
                              f"{error_pct:+.2f} % off, outside {tolerance_pct:g} %")
        rows.append((name, target, value, error_pct, tolerance_pct))
    return rows, misses


def run(corner, temp_c, workdir=None, budget=None, sizing=None, sizing_path=SIZING):
    """Simulate the first stage at one condition against size.py; returns the rows of the
    comparison, the misses (an empty list when every figure holds) and size.py's crossover in
    MHz, at which the fold's lag is read (None when the sizing gave none)."""
    try:
        budget = budget or size.load_budget()
        sizing = sizing or load_sizing(sizing_path)
        check_up_to_date(sizing, budget)
        expected, nodes = sizing_figures(corner, temp_c, budget)
        crossover_mhz = expected["crossover_mhz"]
        bench = (sizing, corner, temp_c, nodes, 1e6 * crossover_mhz)
        if workdir is None:
            with tempfile.TemporaryDirectory(prefix="first_stage_") as folder:
                simulated, reasons = simulate(*bench, folder)
        else:
            simulated, reasons = simulate(*bench, workdir)
    except (BenchError, size.SizingError, SweepError, OSError, KeyError, ValueError) as e:
        return [], [f"{corner} {temp_c} C: {type(e).__name__}: {e}"], None
    rows, misses = compare(expected, simulated, reasons)
    return rows, [f"{corner} {temp_c} C: {miss}" for miss in misses], crossover_mhz


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def cell_text(value, form):
    return "-" if value is None else form.format(value)


def table_rows(rows):
    return [[name, cell_text(expected, "{:.4g}"), cell_text(value, "{:.4g}"),
             cell_text(error_pct, "{:+.2f}"), cell_text(tolerance_pct, "{:g}")]
            for name, expected, value, error_pct, tolerance_pct in rows]


HEADER = ["figure", "sizing", "simulation", "error %", "tolerance %"]


def plain_table(title, rows):
    cells = [HEADER] + table_rows(rows)
    widths = [max(len(row[k]) for row in cells) for k in range(len(HEADER))]
    lines = [title]
    for row in cells:
        lines.append("  ".join([row[0].ljust(widths[0])]
                               + [text.rjust(width) for text, width in zip(row[1:], widths[1:])]))
    return "\n".join(lines)


def lag_note(crossover_mhz):
    if crossover_mhz is None:
        return "fold_lag_deg: no crossover from size.py"
    return (f"fold_lag_deg: the phase lag of gm1 at size.py's crossover, {crossover_mhz:.1f} MHz; "
            f"the sizing's figure is one pole at fold_mhz, atan(fc / fold_mhz)")


def source_text():
    """The commit under the work tree, and whether the tree holds changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, timeout=30)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                                capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise BenchError(f"git could not name the commit ({e})") from None
    if head.returncode != 0 or status.returncode != 0 or not head.stdout.strip():
        raise BenchError(f"git could not name the commit: {head.stderr.strip()}")
    if status.stdout.strip():
        return f"the work tree on top of commit {head.stdout.strip()}, uncommitted"
    return f"commit {head.stdout.strip()}"


def bench_text(sizing_path):
    """What the bench is built from, named by the sizing."""
    sizing = load_sizing(sizing_path)
    with tempfile.TemporaryDirectory(prefix="first_stage_") as folder:
        cell = write_cell(sizing, FOLD_CELL, folder)
        _, idle = fold_fingers(sizing, cell.read_text())
    path = pathlib.Path(sizing_path).resolve()
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    return (f"The bench holds the first stage as {shown} sizes it, with its outputs held at the "
            f"output common mode that size.py gives. It is built from the folding-source cell "
            f"{sizing['cell'][FOLD_CELL]['name']} as its generator draws it, {idle} dummy and "
            f"tie-off fingers included, the sensing pair {sizing['cell'][R1_CELL]['name']}, and "
            f"every other device as kit transistors, one instance a finger.")


def markdown_text(results, command, source, bench):
    out = ["<!-- Generated by blocks/ota/first_stage.py --markdown. Do not edit. -->", "",
           "# First stage in AC against the sizing", "",
           "## 1. Run", "",
           f"The figures on this page were made by `{command}` on {source}, with one ngspice "
           f"run on one thread at each condition. {bench} The sizing's figures are size.py's "
           "estimates at the same condition, from the budget and the gm/ID tables.", "",
           "gm1_us is the differential AC current into the held outputs over the differential "
           "input at the lowest frequency. fold_mhz is the 3 dB point of the fold node's "
           "impedance, driven by a differential AC current with the inputs quiet. fold_lag_deg "
           "is the phase lag of gm1 at size.py's crossover, against the lag of one pole at "
           "size.py's fold_mhz. A figure without a tolerance is shown only.", ""]
    for number, ((corner, temp_c), (rows, misses, crossover_mhz)) in enumerate(results.items(),
                                                                                 2):
        out += [f"## {number}. {corner} {temp_c} C", "",
                f"The following table compares the bench with size.py at {corner} {temp_c} C.",
                "",
                "| " + " | ".join(HEADER) + " |",
                "|---|" + "---:|" * (len(HEADER) - 1)]
        out += ["| " + " | ".join(row) + " |" for row in table_rows(rows)]
        if crossover_mhz is None:
            out += ["", "size.py gave no crossover, so the fold's lag was not read."]
        else:
            out += ["", f"The fold's lag is read at size.py's crossover, {crossover_mhz:.1f} MHz."]
        if misses:
            out += ["", "The following figures miss:", ""] + [f"- {miss}" for miss in misses]
        out += [""]
    return "\n".join(out).rstrip("\n") + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Simulate the sized first stage against size.py")
    parser.add_argument("--corner", action="append", choices=gmid.CORNERS)
    parser.add_argument("--temp", action="append", type=int, choices=gmid.TEMPS_C,
                        help="temperature in C, one for each --corner")
    parser.add_argument("--sizing", type=pathlib.Path, default=SIZING,
                        help="the sizing to simulate (default: blocks/ota/sizing.toml)")
    parser.add_argument("--markdown", type=pathlib.Path, default=None,
                        help="run tt 27, fs 125 and ff -40 C and write the comparison as Markdown")
    parser.add_argument("--workdir", type=pathlib.Path, default=None,
                        help="keep each condition's deck and run in a folder here")
    args = parser.parse_args(argv)
    corners, temps = args.corner or [], args.temp or []
    if len(corners) != len(temps):
        parser.error("give one --temp for each --corner")
    if args.markdown and corners:
        parser.error("--markdown runs its own three conditions; leave out --corner and --temp")
    conditions = list(zip(corners, temps)) if corners else list(MARKDOWN_CONDITIONS)

    start = time.monotonic()
    results = {}
    for corner, temp_c in conditions:
        workdir = None if args.workdir is None else args.workdir / f"{corner}_{temp_c}"
        rows, misses, crossover_mhz = run(corner, temp_c, workdir, sizing_path=args.sizing)
        results[corner, temp_c] = (rows, misses, crossover_mhz)
        print(plain_table(f"first stage at {corner} {temp_c} C", rows))
        print(lag_note(crossover_mhz))
        for miss in misses:
            print(f"miss: {miss}")
        print()
    if args.markdown:
        python = pathlib.Path(sys.executable)
        if python.is_relative_to(ROOT):
            python = f"./{python.relative_to(ROOT)}"
        command = f"{python} blocks/ota/first_stage.py {shlex.join(argv)}"
        try:
            text = markdown_text(results, command, source_text(), bench_text(args.sizing))
            size.write_atomic(args.markdown, text)
        except (BenchError, KeyError, ValueError, OSError) as e:
            print(f"first_stage.py: cannot write {args.markdown} ({type(e).__name__}: {e})",
                  file=sys.stderr)
            return 1
        print(f"wrote {args.markdown}")
    print(f"run time {time.monotonic() - start:.1f} s")
    return 1 if any(misses for _, misses, _ in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
