# ==============================================================================
# first_stage.py
# First stage AC bench against the sizing's estimates
# ==============================================================================
import argparse
import math
import pathlib
import re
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
from brequa import gmid
from brequa.gmid import sweep
from brequa.gmid.sweep import SweepError, run_ngspice
from brequa.primitives.resarray import resarray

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

# Instances of the first stage: name, sizing entry, drain, gate, source, body
INSTANCES = (
    ("mbp",  "mbp",  "vbp",   "vbp",  "vdd", "vdd"),
    ("mpn",  "mpn",  "vbn",   "vbp",  "vdd", "vdd"),
    ("mpnc", "mpnc", "vbnc",  "vbp",  "vdd", "vdd"),
    ("m3p",  "m3",   "fp",    "vbp",  "vdd", "vdd"),
    ("m3n",  "m3",   "fn",    "vbp",  "vdd", "vdd"),
    ("mbn",  "mbn",  "vbn",   "vbn",  "vss", "vss"),
    ("mnpc", "mnpc", "vbpc",  "vbn",  "vss", "vss"),
    ("m1",   "m1",   "vs",    "vbn",  "vss", "vss"),
    ("mbpa", "mbpa", "xa",    "vbpc", "vdd", "vdd"),
    ("mbpc", "mbpc", "vbpc",  "vbpc", "xa",  "vdd"),
    ("mbnc", "mbnc", "vbnc",  "vbnc", "xn",  "vss"),
    ("m2p",  "m2",   "fp",    "inp",  "vs",  "vss"),
    ("m2n",  "m2",   "fn",    "inn",  "vs",  "vss"),
    ("m4p",  "m4",   "out1p", "vbpc", "fp",  "vdd"),
    ("m4n",  "m4",   "out1n", "vbpc", "fn",  "vdd"),
    ("m5p",  "m5",   "out1p", "vbnc", "np",  "vss"),
    ("m5n",  "m5",   "out1n", "vbnc", "nn",  "vss"),
    ("m6p",  "m6",   "np",    "cm1",  "vss", "vss"),
    ("m6n",  "m6",   "nn",    "cm1",  "vss", "vss"),
)

# Simulated currents: figure and the instance whose fingers carry it
CURRENTS = (("i1_p_ua", "m2p"), ("i1_n_ua", "m2n"), ("i_src_p_ua", "m3p"),
            ("i_src_n_ua", "m3n"), ("i_c_p_ua", "m4p"), ("i_c_n_ua", "m4n"), ("tail_ua", "m1"))
ENTRY = {instance: entry for instance, entry, *_ in INSTANCES}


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
    for name in sorted(set(ENTRY.values())):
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
        for name in ("r1", "rbnc"):
            if sizing["resistor"][name][key] != budget["resistor"][name][key]:
                raise BenchError(f"sizing.toml: {name} {key} differs from the budget; run "
                                 f"blocks/ota/size.py")


def sizing_figures(corner, temp_c, budget):
    """size.py's figures of the first stage at one condition, and the output level it gives. The
    fold's lag at the crossover is size.py's single pole, atan(fc / fold)."""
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
    return figures, nodes["vocm1"]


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


def resistor_model(w_um):
    return model(f"res_xhigh_po_{w_um:.2f}".replace(".", "p"))


def deck(sizing, corner, temp_c, vocm1_v, r1_spice, r1_cell):
    design = sizing["design"]
    lines = [f"first stage of the residue amplifier at {corner} {temp_c} C"]
    lines += kit_lines(corner, temp_c)
    lines += [f".include {r1_spice}", ""]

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

    # transistors, one instance a finger
    for instance, _, *nets in INSTANCES:
        names, spec = finger_names(sizing, instance)
        lines += [f"{name} {' '.join(nets)} {model(spec['device'])} w={spec['w_um']:g} "
                  f"l={spec['l_um']:g}" for name in names]

    # cascode bias resistor and the sensing pair
    rbnc = sizing["resistor"]["rbnc"]
    joints = ["xn"] + [f"xn_{k}" for k in range(1, rbnc["units"])] + ["vss"]
    lines += [f"xrbnc_{k} {joints[k]} {joints[k + 1]} vss {resistor_model(rbnc['w_um'])} "
              f"l={rbnc['l_um']:g}" for k in range(rbnc["units"])]
    lines += [f"xr1 out1p cm1 out1n cm1 vss {r1_cell}", ""]

    # the second AC run quiets the inputs and pushes 1 A into fp and out of fn, so half of
    # v(fp) - v(fn) is the fold node's impedance in the differential half circuit
    lines += [".control", "set numdgt = 12", "op", "let idd_ua = -1e6 * i(vdd)", "print idd_ua"]
    for figure, instance in CURRENTS:
        names, spec = finger_names(sizing, instance)
        inner = f"m{model(spec['device'])}"
        lines.append(f"let {figure} = 0")
        lines += [f"let {figure} = {figure} + @m.{name}.{inner}[id]" for name in names]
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


def simulate(sizing, corner, temp_c, vocm1_v, crossover_hz, workdir):
    """The simulated figures, and why any that are missing could not be read."""
    workdir = pathlib.Path(workdir)
    r1 = sizing["resistor"]["r1"]
    cell = resarray(w_um=r1["w_um"], l_um=r1["l_um"], units=[r1["units"], r1["units"]])
    r1_spice = cell.write(workdir / "cells")["spice"]
    output = run_ngspice(deck(sizing, corner, temp_c, vocm1_v, r1_spice, cell.name),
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


def run(corner, temp_c, workdir=None, budget=None, sizing=None):
    """Simulate the first stage at one condition against size.py; returns the rows of the
    comparison, the misses (an empty list when every figure holds) and size.py's crossover in
    MHz, at which the fold's lag is read (None when the sizing gave none)."""
    try:
        budget = budget or size.load_budget()
        sizing = sizing or load_sizing()
        check_up_to_date(sizing, budget)
        expected, vocm1_v = sizing_figures(corner, temp_c, budget)
        crossover_mhz = expected["crossover_mhz"]
        bench = (sizing, corner, temp_c, vocm1_v, 1e6 * crossover_mhz)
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


def markdown_text(results):
    out = ["<!-- Generated by blocks/ota/first_stage.py --markdown from blocks/ota/sizing.toml, "
           "the budget and the gm/ID tables. Do not edit. -->", ""]
    for (corner, temp_c), (rows, misses, crossover_mhz) in results.items():
        out += [f"First stage at {corner} {temp_c} C: gm1 into held outputs and the pole of the "
                "fold node's impedance, simulated against size.py.", "",
                "| " + " | ".join(HEADER) + " |",
                "|---|" + "---:|" * (len(HEADER) - 1)]
        out += ["| " + " | ".join(row) + " |" for row in table_rows(rows)]
        out += ["", lag_note(crossover_mhz) + ".", ""]
        out += [f"- miss: {miss}" for miss in misses] + ([""] if misses else [])
    return "\n".join(out).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the sized first stage against size.py")
    parser.add_argument("--corner", action="append", choices=gmid.CORNERS)
    parser.add_argument("--temp", action="append", type=int, choices=gmid.TEMPS_C,
                        help="temperature in C, one for each --corner")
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
        rows, misses, crossover_mhz = run(corner, temp_c, workdir)
        results[corner, temp_c] = (rows, misses, crossover_mhz)
        print(plain_table(f"first stage at {corner} {temp_c} C", rows))
        print(lag_note(crossover_mhz))
        for miss in misses:
            print(f"miss: {miss}")
        print()
    if args.markdown:
        try:
            size.write_atomic(args.markdown, markdown_text(results))
        except OSError as e:
            print(f"first_stage.py: cannot write {args.markdown} ({e})", file=sys.stderr)
            return 1
        print(f"wrote {args.markdown}")
    print(f"run time {time.monotonic() - start:.1f} s")
    return 1 if any(misses for _, misses, _ in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
