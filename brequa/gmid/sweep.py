# ==============================================================================
# sweep.py
# gm/ID tables swept in ngspice, one run per table
# ==============================================================================
import hashlib
import json
import math
import os
import pathlib
import re
import subprocess
import tempfile
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import raw

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS_C = (-40, 27, 125)

# Raised when a table changes in meaning, so that every older table is swept again
FORMAT = 4

STEP_V     = 0.025
VSB_STEP_V = 0.1
# VDS starts at one step because a diode-connected pfet at fs 125 C sits at about 0.03 V
VDS_V      = (0.025, 1.0)

# Quantities of a table, one number each per point and finger, voltages and currents in the
# device's own sense (a pfet's VGS is its source above its gate), conductances at the terminals
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "css", "vth", "vdsat")

# Operating-point values read from the kit's BSIM4 instance. The intrinsic cgg, cgs, cgd and cdd
# leave out the overlap and junction capacitances, so the table adds them: an AC run of one
# nfet_01v8_lvt finger (1/0.5 um, tt 27 C) gave 2.7445 fF into the gate, against
# cgg + cgso + cgdo + cgbo = 2.7497 fF, and 0.3680 fF into the drain against cdd + cgdo + capbd.
SAVED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "css", "cgso", "cgdo", "cgbo",
         "capbd", "capbs", "vth", "vdsat", "vgs", "vds")

# (W, L) of the native device's nine model bins, in um; any other size has no model
NATIVE_BINS = ((0.42, 0.5), (0.42, 0.6), (0.42, 0.8), (0.7, 0.5), (0.7, 0.6), (1.0, 0.5),
               (1.0, 0.6), (4.0, 0.5), (10.0, 0.5))

# Finger width of the lvt tables. The kit's lvt models move with finger width: at tt 27 C,
# VGS = VDS = 0.45/0.5 V, L = 0.5 um, a 1 um nfet finger draws 0.105 uA/um and a 10 um finger
# 0.153 uA/um, so the tables are read at this finger width and devices are drawn with it.
LVT_FINGER_W_UM = 5.0

NLVT_L_UM = (0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
PLVT_L_UM = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int            # +1 nfet, -1 pfet
    geometries: tuple        # (W, L) of one finger, um
    vgs_v: tuple             # first and last VGS
    vsb_v: tuple             # first and last VSB

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


# The lvt grids start below VGS = 0 because at fs 125 C the pfet (L 0.5 um) still sits in
# moderate inversion at 0 V, with gm/ID 14.5 there; its weak-inversion plateau lies below.
DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", +1, tuple((LVT_FINGER_W_UM, l) for l in NLVT_L_UM),
                            (-0.25, 1.0), (0.0, 0.4)),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", -1, tuple((LVT_FINGER_W_UM, l) for l in PLVT_L_UM),
                            (-0.25, 1.0), (0.0, 0.4)),
    # The native input pair sits at VGS -0.23 to +0.01 V and VSB 0.49 to 0.73 V
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", +1, NATIVE_BINS, (-0.5, 1.0), (0.0, 0.9)),
}


class SweepError(Exception):
    pass


def axis(first, last, step):
    """Grid points from first to last in steps, both ends included, rounded to the microvolt."""
    count = round((last - first) / step) + 1
    return np.round(first + step * np.arange(count), 6)


def grid(device):
    return {"vgs": axis(*device.vgs_v, STEP_V),
            "vds": axis(*VDS_V, STEP_V),
            "vsb": axis(*device.vsb_v, VSB_STEP_V)}


def table_name(device, corner, temp_c):
    return f"{device}_{corner}_{'m' if temp_c < 0 else ''}{abs(temp_c)}"


def check_condition(device, corner, temp_c):
    if device not in DEVICES:
        raise SweepError(f"device {device!r} is not swept; known: {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise SweepError(f"corner {corner!r} is not swept; known: {', '.join(CORNERS)}")
    if temp_c not in TEMPS_C:
        raise SweepError(f"temperature {temp_c!r} C is not swept; known: "
                         f"{', '.join(str(t) for t in TEMPS_C)}")


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def kit_dir():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"


def kit_files(corner):
    names = [f"parameters_fet_{corner}", "parameters_res_nom", "parameters_cap_nom",
             "models_global", "models_fet"]
    files = [kit_dir() / "libs.tech" / "combined" / "continuous" / f"{name}.spice"
             for name in names]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SweepError(f"kit model files not found (is PDK_ROOT set?): {', '.join(missing)}")
    return files


def kit_version():
    """The kit's release and the model library's commit, as its own nodeinfo gives them."""
    path = kit_dir() / ".config" / "nodeinfo.json"
    try:
        info = json.loads(path.read_text())
        return {"open_pdks": info["build"]["open_pdks"],
                "sky130_fd_pr": info["reference"]["sky130_fd_pr"]}
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise SweepError(f"{path}: cannot read the kit's version ({e})") from None


def settings(device, corner, temp_c):
    """Everything a table depends on; a table whose stored settings differ is stale."""
    check_condition(device, corner, temp_c)
    spec = DEVICES[device]
    files = kit_files(corner)
    return {"format": FORMAT,
            "device": device,
            "model": spec.model,
            "corner": corner,
            "temp_c": temp_c,
            "geometries_um": [list(g) for g in spec.geometries],
            "vgs_v": [*spec.vgs_v, STEP_V],
            "vds_v": [*VDS_V, STEP_V],
            "vsb_v": [*spec.vsb_v, VSB_STEP_V],
            "quantities": list(QUANTITIES),
            "kit": kit_version(),
            "model_files": {path.name: hashlib.sha256(path.read_bytes()).hexdigest()[:16]
                            for path in files}}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def instance(device, index):
    return f"m.xm{index}.m{device.model}"


def header(corner, temp_c):
    lines = [".param MC_MM_SWITCH = 0 MC_PR_SWITCH = 0",
             ".param corner_factor = 1 process_mc_factor = 1 mismatch_factor = 1"]
    lines += [f".include {path}" for path in kit_files(corner)]
    lines += [f".temp {temp_c}"]
    return lines


def deck(device, corner, temp_c):
    """One deck for every finger size of a device at one condition: the fingers in parallel on
    ideal sources, a VGS by VDS sweep at each VSB, each written to its own raw file."""
    spec = DEVICES[device]
    axes = grid(spec)
    sign = spec.polarity
    lines = [f"gm/ID sweep of {device} at {corner} {temp_c} C"]
    lines += header(corner, temp_c)
    lines += ["vg g 0 0", "vd d 0 0", "vb b 0 0"]
    lines += [f"xm{k} d g 0 b {spec.model} w={w} l={l}"
              for k, (w, l) in enumerate(spec.geometries)]

    saved = ["v(g)", "v(d)", "v(b)"]
    saved += [f"@{instance(spec, k)}[{name}]"
              for k in range(len(spec.geometries)) for name in SAVED]
    vgs, vds = axes["vgs"], axes["vds"]
    lines += [".control", "set filetype=binary", "save " + " ".join(saved)]
    for k, vsb in enumerate(axes["vsb"]):
        lines += [f"alter vb dc = {-sign * vsb:.6g}",
                  f"dc vg {sign * vgs[0]:.6g} {sign * vgs[-1]:.6g} {sign * STEP_V:.6g}"
                  f" vd {sign * vds[0]:.6g} {sign * vds[-1]:.6g} {sign * STEP_V:.6g}",
                  f"write vsb{k}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_ngspice(text, workdir, timeout_s=600):
    """One ngspice process on one thread in its own folder; anything on stderr fails it."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n"
                                        "set num_threads=1\n")
    (workdir / "run.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise SweepError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SweepError(f"{workdir}: ngspice ran past {timeout_s} s") from None
    errors = [line for line in proc.stderr.splitlines() if line.strip()]
    if proc.returncode != 0 or errors or "error" in proc.stdout.lower():
        tail = "\n".join((proc.stderr + proc.stdout).splitlines()[-20:])
        raise SweepError(f"{workdir}: ngspice failed (exit {proc.returncode}):\n{tail}")
    return proc.stdout


def terminal_factor(value, vgs, vds):
    """The factor by which the source and drain diffusion resistances cut gm, gds and gmb at the
    terminals, below the instance's own values at its inner nodes. The drops across them follow
    from the inner VGS and VDS that the instance reports, so
    D = 1 + ((gm + gmb) drop_s + gds (drop_s + drop_d)) / ID, where drop_s + drop_d is the
    applied VDS less the inner one. At tt 27 C a 10/0.5 um native finger at 459 uA drops 2.9 mV
    across its source and its gm at the terminals is 1.3 % lower than the instance's."""
    drop_s = vgs - value["vgs"]
    drop_sd = vds - value["vds"]
    return 1 + ((value["gm"] + value["gmbs"]) * drop_s + value["gds"] * drop_sd) / value["id"]


def collect(device, workdir):
    """The run's raw files as one array [geometry, vsb, vds, vgs, quantity], each point's
    terminal voltages checked against the grid."""
    spec = DEVICES[device]
    axes = grid(spec)
    sign = spec.polarity
    shape = (len(axes["vds"]), len(axes["vgs"]))
    want_g = np.broadcast_to(axes["vgs"], shape)
    want_d = np.broadcast_to(axes["vds"][:, None], shape)
    data = np.empty((len(spec.geometries), len(axes["vsb"]), *shape, len(QUANTITIES)))

    for k, vsb in enumerate(axes["vsb"]):
        path = pathlib.Path(workdir) / f"vsb{k}.raw"
        vectors = {re.sub(r"^[iv]\((@.*)\)$", r"\1", name): values
                   for name, values in raw.read(path, points=shape[0] * shape[1]).items()}

        def vector(name):
            if name not in vectors:
                raise SweepError(f"{path}: no vector {name}")
            return vectors[name].reshape(shape)

        for name, want in (("v(g)", want_g), ("v(d)", want_d)):
            if not np.allclose(sign * vector(name), want, rtol=0, atol=1e-6):
                raise SweepError(f"{path}: {name} does not follow the grid")
        if not np.allclose(-sign * vector("v(b)"), vsb, rtol=0, atol=1e-6):
            raise SweepError(f"{path}: v(b) is not at VSB = {vsb} V")

        for m in range(len(spec.geometries)):
            value = {name: vector(f"@{instance(spec, m)}[{name}]") for name in SAVED}
            degeneration = terminal_factor(value, want_g, want_d)
            figures = {"id": value["id"],
                       "gm": value["gm"] / degeneration,
                       "gds": value["gds"] / degeneration,
                       "gmb": value["gmbs"] / degeneration,
                       "cgg": value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"],
                       "cgs": -value["cgs"] + value["cgso"],
                       "cgd": -value["cgd"] + value["cgdo"],
                       "cdd": value["cdd"] + value["cgdo"] + value["capbd"],
                       "css": value["css"] + value["cgso"] + value["capbs"],
                       "vth": value["vth"],
                       "vdsat": value["vdsat"]}
            for q, name in enumerate(QUANTITIES):
                data[m, k, :, :, q] = figures[name]
    return data


def validate(data, axes, what):
    """Refuse a table whose shape does not match its axes or whose values cannot be read."""
    for name in ("vgs", "vds", "vsb"):
        values = np.asarray(axes[name], dtype=float)
        if values.ndim != 1 or len(values) < 4:
            raise SweepError(f"{what}: {name} axis has {values.size} points, at least 4 needed")
        steps = np.diff(values)
        if not np.all(steps > 0) or not np.allclose(steps, steps[0], rtol=1e-6, atol=0):
            raise SweepError(f"{what}: {name} axis is not evenly rising")
    shape = (len(axes["vsb"]), len(axes["vds"]), len(axes["vgs"]), len(QUANTITIES))
    if data.ndim != 5 or data.shape[1:] != shape:
        raise SweepError(f"{what}: data of shape {data.shape}, expected (geometries, *{shape})")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{what}: a value is not finite")
    if not np.all(data[..., QUANTITIES.index("id")] > 0):
        raise SweepError(f"{what}: a drain current is not positive")
    if not np.all(data[..., QUANTITIES.index("cgg")] > 0):
        raise SweepError(f"{what}: a gate capacitance is not positive")


def sweep(device, corner, temp_c, out_dir):
    """Sweep one table and write it; returns its path. Nothing is written unless the run and
    every check of its values pass."""
    meta = settings(device, corner, temp_c)
    out_dir = pathlib.Path(out_dir)
    name = table_name(device, corner, temp_c)
    workdir = out_dir / "run" / name
    run_ngspice(deck(device, corner, temp_c), workdir)
    data = collect(device, workdir)

    axes = grid(DEVICES[device])
    validate(data, axes, f"{device} at {corner} {temp_c} C")

    target = out_dir / f"{name}.npz"
    fd, temp = tempfile.mkstemp(dir=out_dir, prefix=f".{name}.", suffix=".npz")
    os.close(fd)
    try:
        np.savez_compressed(temp, data=data.astype(np.float32), meta=json.dumps(meta),
                            **{key: values for key, values in axes.items()})
        os.chmod(temp, 0o644)
        os.replace(temp, target)
    finally:
        if os.path.exists(temp):
            os.unlink(temp)
    for path in workdir.glob("vsb*.raw"):
        path.unlink()
    return target


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

# Step of the central differences that give gm and gds from the drain current itself, and the
# frequency of the AC runs that give the capacitances
DELTA_V = 0.001
AC_HZ   = 1e6


def operating_point(device, corner, temp_c, w_um, l_um, vgs, vds, vsb, workdir):
    """ID, gm, gds, cgg, cgd and cdd of one finger at one bias point, without the instance's
    operating-point values that the tables hold: ID from the drain source's own current, gm and
    gds as central differences of it, and the capacitances from 1 MHz AC currents into the gate
    and the drain."""
    check_condition(device, corner, temp_c)
    spec = DEVICES[device]
    sign = spec.polarity
    lines = [f"operating point of {device} at {corner} {temp_c} C"]
    lines += header(corner, temp_c)
    lines += [f"vg g 0 {sign * vgs:.9g}", f"vd d 0 {sign * vds:.9g}", f"vb b 0 {-sign * vsb:.9g}",
              f"xm1 d g 0 b {spec.model} w={w_um} l={l_um}",
              ".control",
              "set numdgt = 12"]
    steps = [("id", "vg", vgs), ("gm_up", "vg", vgs + DELTA_V), ("gm_down", "vg", vgs - DELTA_V),
             ("gds_up", "vd", vds + DELTA_V), ("gds_down", "vd", vds - DELTA_V)]
    for name, source, value in steps:
        lines += [f"alter vg dc = {sign * vgs:.9g}", f"alter vd dc = {sign * vds:.9g}",
                  f"alter {source} dc = {sign * value:.9g}", "op",
                  f"let {name} = i(vd)", f"print {name}"]
    omega = 2 * math.pi * AC_HZ
    lines += [f"alter vg dc = {sign * vgs:.9g}", f"alter vd dc = {sign * vds:.9g}",
              "alter vg ac = 1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              f"let cgg = -imag(i(vg)) / {omega:.9g}", "print cgg",
              "alter vg ac = 0", "alter vd ac = 1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              f"let cdd = -imag(i(vd)) / {omega:.9g}",
              f"let cgd = imag(i(vg)) / {omega:.9g}", "print cdd cgd"]
    lines += [".endc", ".end"]
    out = run_ngspice("\n".join(lines) + "\n", workdir, timeout_s=120)

    names = [name for name, _, _ in steps] + ["cgg", "cdd", "cgd"]
    value = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", out, re.M)
        if len(found) != 1:
            raise SweepError(f"{workdir}: expected one '{name} = ' line, found {len(found)}")
        try:
            value[name] = float(found[0])
        except ValueError:
            raise SweepError(f"{workdir}: {name} = {found[0]!r} is not a number") from None
    return {"id": -sign * value["id"],
            "gm": -sign * (value["gm_up"] - value["gm_down"]) / (2 * DELTA_V),
            "gds": -sign * (value["gds_up"] - value["gds_down"]) / (2 * DELTA_V),
            "cgg": value["cgg"], "cdd": value["cdd"], "cgd": value["cgd"]}


def stored_settings(path):
    try:
        with np.load(path) as table:
            return json.loads(str(table["meta"]))
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile):
        return None


def stale(device, corner, temp_c, out_dir):
    path = pathlib.Path(out_dir) / f"{table_name(device, corner, temp_c)}.npz"
    return stored_settings(path) != settings(device, corner, temp_c)


def conditions(devices=None, corners=None, temps_c=None):
    return [(device, corner, temp_c)
            for device in (devices or DEVICES)
            for corner in (corners or CORNERS)
            for temp_c in (temps_c or TEMPS_C)]


def sweep_all(out_dir, jobs, devices=None, corners=None, temps_c=None, log=print):
    """Sweep every missing or stale table, at most `jobs` ngspice runs at once."""
    cores = os.cpu_count() or 1
    if not 1 <= jobs <= cores:
        raise SweepError(f"jobs = {jobs}: must be 1 to {cores}, the machine's cores")
    todo = conditions(devices, corners, temps_c)
    for condition in todo:
        check_condition(*condition)
    pathlib.Path(out_dir).mkdir(parents=True, exist_ok=True)
    stale_ones = [c for c in todo if stale(*c, out_dir)]
    log(f"gm/ID tables: {len(todo) - len(stale_ones)} of {len(todo)} up to date, "
        f"{len(stale_ones)} to sweep with {jobs} run(s) at once")

    failed = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {c: pool.submit(sweep, *c, out_dir) for c in stale_ones}
        for condition, future in futures.items():
            try:
                log(f"{future.result()}")
            except (SweepError, raw.RawError, OSError) as e:
                failed.append(condition)
                log(f"error: {table_name(*condition)}: {e}")
    if failed:
        raise SweepError(f"{len(failed)} of {len(stale_ones)} sweeps failed")
    return len(stale_ones)
