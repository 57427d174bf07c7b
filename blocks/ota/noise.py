# ==============================================================================
# noise.py
# Residue amplifier input noise density at 1 MHz
# ==============================================================================
import argparse
import functools
import math
import pathlib
import re
import sys
import tempfile
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import first_stage
import size
from brequa import gmid
from brequa.gmid import sweep
from brequa.gmid.sweep import SweepError, run_ngspice

FREQUENCY_HZ  = 1e6
BOLTZMANN     = 1.380649e-23
LIMIT_NV      = 20.0      # stretch row noise.vn_1mhz_nv, printed, gates nothing
TOLERANCE_PCT = 15.0      # estimate against the simulation at tt 27 C

DEVICES      = ("m2", "m3", "m4", "m5", "m6", "m7", "m8")
ESTIMATES    = ("gm1_us", "gm_pair_us", "fold", "r_out1_mohm", "c1_pf", "c_c_pf")
CONTRIBUTORS = ("m2", "m3", "m4", "m5", "m6", "r1", "second")
FIRST_STAGE  = CONTRIBUTORS[:-1]


class NoiseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

# name = number in a model card; expressions in braces are skipped
PARAMETER = re.compile(r"\b(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])")


@functools.lru_cache(maxsize=None)
def model_bins(device):
    path = sweep.kit_dir() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    try:
        text = path.read_text()
    except OSError as e:
        raise NoiseError(f"{path}: cannot read the kit's models ({e})") from None
    start = text.find(f".subckt  sky130_fd_pr__{device} ")
    end = text.find(f".ends sky130_fd_pr__{device}", start)
    if start < 0 or end < 0:
        raise NoiseError(f"{path}: no subcircuit sky130_fd_pr__{device}")
    return tuple({key.lower(): float(value) for key, value in PARAMETER.findall(block)}
                 for block in text[start:end].split("\n.model ")[1:])


def noise_parameters(device, l_um, w_um):
    """rnoia, rnoib and delta of the model bin that holds one finger, with their length and
    width terms (binunit 2: L and W in metres)."""
    l_m, w_m = round(l_um * 1e-6, 12), round(w_um * 1e-6, 12)
    for card in model_bins(device):
        if (card.get("lmin", math.inf) <= l_m < card.get("lmax", 0.0)
                and card.get("wmin", math.inf) <= w_m < card.get("wmax", 0.0)):
            if card.get("tnoimod") != 1 or card.get("binunit") != 2:
                raise NoiseError(f"{device} {w_um:g}/{l_um:g} um: tnoimod "
                                 f"{card.get('tnoimod')}, binunit {card.get('binunit')}; the "
                                 f"estimate holds for 1 and 2")
            return {name: card.get(name, 0.0) + card.get(f"l{name}", 0.0) / l_m
                    + card.get(f"w{name}", 0.0) / w_m + card.get(f"p{name}", 0.0) / (l_m * w_m)
                    for name in ("rnoia", "rnoib", "delta")}
    raise NoiseError(f"{device}: no model bin holds a {w_um:g}/{l_um:g} um finger")


def vdseff(vds, vdsat, delta):
    """BSIM4's smooth minimum of VDS and VDSAT."""
    v1 = vdsat - vds - delta
    return vdsat - 0.5 * (v1 + math.sqrt(v1 * v1 + 4 * delta * vdsat))


def channel_psd(spec, bias, temp_c):
    """Drain current noise (A^2/Hz) of one device as the kit's model gives it (BSIM4
    tnoimod = 1): 4kT VDSeff / ID ((rnoia (gm + gmb) + gds)^2 - rnoib^2 (gm + gmb + gds)^2).
    In saturation this is about 4kT 2 rnoia^2 n gm, and at VDS -> 0 it is 4kT gds (1 - rnoib^2).
    The model's rise of rnoia with (VGSteff / EsatL)^2 is left out, because VGSteff is tens of
    mV against an EsatL of volts."""
    w_um = spec.get("w_um", sweep.LVT_FINGER_W_UM)
    model = noise_parameters(spec["device"], spec["l_um"], w_um)
    beta, theta = model["rnoia"], model["rnoib"]
    g = bias.gm + bias.gmb
    spread = (beta * g + bias.gds) ** 2 - theta ** 2 * (g + bias.gds) ** 2
    kt4 = 4 * BOLTZMANN * (273.15 + temp_c)
    return kt4 * vdseff(bias.vds, bias.point.vdsat, model["delta"]) / bias.current * spread


def checked(condition, devices, estimates):
    for name in DEVICES:
        if name not in devices:
            raise NoiseError(f"no device {name} at {condition.corner} {condition.temp_c} C")
        bias = devices[name]
        for figure in ("gm", "gmb", "gds", "current", "vds"):
            value = getattr(bias, figure)
            if not math.isfinite(value) or value < 0 or (figure in ("gm", "current")
                                                         and value == 0):
                raise NoiseError(f"{name} at {condition.corner} {condition.temp_c} C: "
                                 f"{figure} = {value!r}")
    for key in ESTIMATES:
        value = estimates.get(key)
        if value is None or not math.isfinite(value) or value <= 0:
            raise NoiseError(f"estimate {key} at {condition.corner} {condition.temp_c} C: "
                             f"{value!r}")


def input_noise(condition, devices, estimates, frequency_hz=FREQUENCY_HZ):
    """The differential input noise density (nV/sqrt(Hz)) at one condition, each contributor's
    input-referred density (V^2/Hz) and share, and each device's S_id / (4kT gm)."""
    checked(condition, devices, estimates)
    d = devices
    temp_c = condition.temp_c
    kt4 = 4 * BOLTZMANN * (273.15 + temp_c)
    psd = {name: channel_psd(condition.spec(name), d[name], temp_c) for name in DEVICES}
    gm_pair = estimates["gm_pair_us"] * 1e-6
    gm1 = estimates["gm1_us"] * 1e-6
    fold = estimates["fold"]
    passive = condition.budget["passive"]
    r1 = passive["r1_kohm"] * 1e3 * condition.res_factor

    # first stage, one side; the tail's noise is common to both sides
    g5 = d["m5"].gm + d["m5"].gmb + d["m5"].gds
    side = {"m2": psd["m2"] / gm_pair ** 2,
            "m3": psd["m3"] / gm_pair ** 2,
            "m4": psd["m4"] * (1 - fold) ** 2 / gm1 ** 2,
            "m5": psd["m5"] * (d["m6"].gds / (g5 + d["m6"].gds)) ** 2 / gm1 ** 2,
            "m6": psd["m6"] * (g5 / (g5 + d["m6"].gds)) ** 2 / gm1 ** 2,
            "r1": kt4 / r1 / gm1 ** 2}

    # The second stage's noise, taken at m7's gate, is divided by the first stage's gain at
    # 1 MHz: gm1 over node 1's conductance and its capacitance with C_C, whose far end the
    # second stage holds. At 1 MHz that capacitance already takes as much current as R_out1.
    # rz's noise reaches node 1 only through C_C and is left out.
    r2 = passive["r2_kohm"] * 1e3 * condition.res_factor
    r2_sense = passive["r2s_kohm"] * 1e3 * condition.res_factor
    at_gate = (psd["m7"] + psd["m8"] + kt4 / r2 + kt4 / r2_sense) / d["m7"].gm ** 2
    omega_c = 2 * math.pi * frequency_hz * (estimates["c1_pf"] + estimates["c_c_pf"]) * 1e-12
    a1 = gm1 / math.hypot(1 / (estimates["r_out1_mohm"] * 1e6), omega_c)
    side["second"] = at_gate / a1 ** 2

    total = 2 * sum(side.values())
    return {"vn_nv": 1e9 * math.sqrt(total),
            "psd": {name: 2 * side[name] for name in CONTRIBUTORS},
            "share": {name: 2 * side[name] / total for name in CONTRIBUTORS},
            "gamma": {name: psd[name] / (kt4 * d[name].gm) for name in DEVICES}}


def first_stage_nv(noise):
    return 1e9 * math.sqrt(sum(noise["psd"][name] for name in FIRST_STAGE))


def worst(rows):
    """The row of greatest vn_nv; rows are (corner, temp_c, noise)."""
    if not rows:
        raise NoiseError("no conditions to take the worst of")
    return max(rows, key=lambda row: row[2]["vn_nv"])


def condition_tables(corner, temp_c, root=None):
    try:
        return {(device, corner, temp_c): gmid.load(device, corner, temp_c, root=root)
                for device in gmid.DEVICES}
    except gmid.TableError as e:
        raise NoiseError(str(e)) from None


def at_condition(budget, corner, temp_c, tables=None):
    """size.py's bias and estimates at one condition, and the noise from them."""
    condition = size.Condition(budget, corner, temp_c, tables or condition_tables(corner, temp_c))
    d, nodes, branch = size.operating_point(budget, condition)
    est = size.estimates(budget, condition, d, nodes, branch)
    return condition, d, nodes, est, input_noise(condition, d, est)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# Instances of the first stage: name, budget entry, drain, gate, source, body
INSTANCES = (
    ("m1",  "m1", "vs",    "vbn",  "vss", "vss"),
    ("m2p", "m2", "fp",    "inp",  "vs",  "vss"),
    ("m2n", "m2", "fn",    "inn",  "vs",  "vss"),
    ("m3p", "m3", "fp",    "vbp",  "vdd", "vdd"),
    ("m3n", "m3", "fn",    "vbp",  "vdd", "vdd"),
    ("m4p", "m4", "out1p", "vbpc", "fp",  "vdd"),
    ("m4n", "m4", "out1n", "vbpc", "fn",  "vdd"),
    ("m5p", "m5", "out1p", "vbnc", "np",  "vss"),
    ("m5n", "m5", "out1n", "vbnc", "nn",  "vss"),
    ("m6p", "m6", "np",    "cm1",  "vss", "vss"),
    ("m6n", "m6", "nn",    "cm1",  "vss", "vss"),
)
ENTRY = {instance: entry for instance, entry, *_ in INSTANCES}


def kit_lines(corner, temp_c):
    kit = sweep.kit_dir() / "libs.tech" / "combined" / "continuous"
    names = [f"parameters_fet_{corner}", f"parameters_res_{size.RES_CORNER[corner]}",
             f"parameters_cap_{size.CAP_CORNER[corner]}", "models_global", "models_fet"]
    files = [kit / f"{name}.spice" for name in names]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise NoiseError(f"kit files not found (is PDK_ROOT set?): {', '.join(missing)}")
    lines = [".param MC_MM_SWITCH = 0 MC_PR_SWITCH = 0",
             ".param corner_factor = 1 process_mc_factor = 1 mismatch_factor = 1"]
    return lines + [f".include {path}" for path in files] + [f".temp {temp_c}"]


def deck(budget, condition, nodes):
    design = budget["design"]
    r1 = budget["passive"]["r1_kohm"] * 1e3 * condition.res_factor
    lines = [f"first stage noise of the residue amplifier at {condition.corner} "
             f"{condition.temp_c} C"]
    lines += kit_lines(condition.corner, condition.temp_c)

    # One source drives both inputs through noiseless VCVS halves, so ngspice refers the
    # output noise to the differential input. The bias sits on ideal sources at size.py's
    # node voltages.
    lines += ["",
              f"vdd  vdd  0   {design['vdd_v']:g}",
              "vss  vss  0   0",
              f"vcm  cmi  0   {design['vcmi_v']:g}",
              "vd   d    0   dc 0 ac 1",
              "einp inp  cmi d 0 0.5",
              "einn inn  cmi d 0 -0.5"]
    lines += [f"v{node:<4} {node:<4} 0   {nodes[node]:.9g}" for node in ("vbp", "vbn", "vbpc",
                                                                     "vbnc")]

    # size.py's solution as the first guess: without it the operating point at ss -40 C was
    # found by gmin stepping, whose notes on stderr fail the run
    guesses = {"vs": nodes["vs"], "fp": nodes["vf"], "fn": nodes["vf"], "np": nodes["vn"],
               "nn": nodes["vn"], "out1p": nodes["vocm1"], "out1n": nodes["vocm1"],
               "cm1": nodes["vocm1"]}
    lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value
                                        in guesses.items()))

    # transistors, one instance a finger
    lines.append("")
    for instance, entry, *nets in INSTANCES:
        spec = budget["device"][entry]
        w_um = spec.get("w_um", sweep.LVT_FINGER_W_UM)
        lines += [f"x{instance}_{k} {' '.join(nets)} sky130_fd_pr__{spec['device']} "
                  f"w={w_um:g} l={spec['l_um']:g}" for k in range(spec["fingers"])]

    # The kit's res_xhigh_po body is a behavioural resistor, to which ngspice gives no thermal
    # noise, so the sensing pair is drawn as plain resistors of the budget's value.
    lines += ["", f"r1p out1p cm1 {r1:.6g}", f"r1n out1n cm1 {r1:.6g}", "",
              ".control", "set numdgt = 10",
              f"noise v(out1p,out1n) vd lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g} 1",
              "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


CONTRIBUTION = re.compile(r"^onoise\.m\.x(\w+?)_\d+\.msky130_fd_pr__\w+\.(\w+) = (\S+)\s*$", re.M)
RESISTOR = re.compile(r"^onoise_(r1[pn])_thermal = (\S+)\s*$", re.M)


def printed(output, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise NoiseError(f"the run printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise NoiseError(f"the run printed {name} = {found[0]}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"the run printed {name} = {value}")
    return value


def read_noise(output):
    """The input noise (nV/sqrt(Hz)) of one run at one frequency, and each budget entry's
    input-referred channel, flicker and other densities (V^2/Hz), the sensing pair's as r1.
    The parts must add up to the total."""
    total = printed(output, "inoise_spectrum")
    gain = printed(output, "onoise_spectrum") / total
    parts = {}
    for instance, source, value in CONTRIBUTION.findall(output):
        if instance not in ENTRY:
            raise NoiseError(f"the run holds an unknown instance {instance}")
        kind = {"id": "channel", "1overf": "flicker"}.get(source, "other")
        entry = parts.setdefault(ENTRY[instance], {"channel": 0.0, "flicker": 0.0, "other": 0.0})
        entry[kind] += float(value) ** 2 / gain ** 2
    resistors = RESISTOR.findall(output)
    if sorted(name for name, _ in resistors) != ["r1n", "r1p"]:
        raise NoiseError("the run did not print both sensing resistors' thermal noise")
    parts["r1"] = {"channel": sum(float(value) ** 2 for _, value in resistors) / gain ** 2,
                   "flicker": 0.0, "other": 0.0}
    missing = sorted(set(ENTRY.values()) - set(parts))
    if missing:
        raise NoiseError(f"the run printed no noise of {', '.join(missing)}")
    added = sum(sum(entry.values()) for entry in parts.values())
    if abs(added / total ** 2 - 1) > 0.01:
        raise NoiseError(f"the parts add to {1e9 * math.sqrt(added):.3f} nV/sqrt(Hz), not the "
                         f"total {1e9 * total:.3f}")
    return 1e9 * total, parts


def simulate(budget, corner, temp_c, workdir=None, tables=None):
    """ngspice's .noise of the first stage at size.py's bias at one condition: the input noise
    in nV/sqrt(Hz), the parts, and the estimate's result at the same point."""
    condition, _, nodes, _, noise = at_condition(budget, corner, temp_c, tables)
    text = deck(budget, condition, nodes)
    try:
        if workdir is None:
            with tempfile.TemporaryDirectory(prefix="noise_") as folder:
                output = run_ngspice(text, folder, timeout_s=300)
        else:
            output = run_ngspice(text, workdir, timeout_s=300)
    except SweepError as e:
        raise NoiseError(str(e)) from None
    total_nv, parts = read_noise(output)
    return total_nv, parts, noise


def compare(estimate_nv, simulated_nv, tolerance_pct=TOLERANCE_PCT):
    """The estimate's error against the simulation in percent, and a miss (None if it holds)."""
    for name, value in (("estimate", estimate_nv), ("simulation", simulated_nv)):
        if value is None or not math.isfinite(value) or value <= 0:
            return None, f"the {name} is {value!r}"
    error_pct = 100 * (estimate_nv / simulated_nv - 1)
    if abs(error_pct) > tolerance_pct:
        return error_pct, (f"estimate {estimate_nv:.3f} against simulation {simulated_nv:.3f} "
                           f"nV/sqrt(Hz), {error_pct:+.1f} %, outside {tolerance_pct:g} %")
    return error_pct, None


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def condition_table(rows):
    header = ["condition", "vn_nv", "first_nv"] + [f"{name} %" for name in CONTRIBUTORS]
    cells = [header]
    for corner, temp_c, noise in rows:
        cells.append([f"{corner} {temp_c} C", f"{noise['vn_nv']:.2f}",
                      f"{first_stage_nv(noise):.2f}"]
                     + [f"{100 * noise['share'][name]:.1f}" for name in CONTRIBUTORS])
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    return ["  ".join([row[0].ljust(widths[0])] + [text.rjust(width) for text, width
                                                   in zip(row[1:], widths[1:])])
            for row in cells]


def gamma_line(noise):
    return "S_id / (4kT gm): " + ", ".join(f"{name} {noise['gamma'][name]:.2f}"
                                            for name in DEVICES)


def comparison_lines(corner, temp_c, total_nv, parts, noise):
    flicker_pct = 100 * sum(entry["flicker"] for entry in parts.values()) / (total_nv * 1e-9) ** 2
    lines = [f"first stage at {corner} {temp_c} C, ngspice .noise at "
             f"{FREQUENCY_HZ / 1e6:g} MHz against the estimate (input-referred, nV^2/Hz)",
             f"{'part':<8}{'estimate':>10}{'channel':>10}{'flicker':>10}{'other':>10}"]
    for name in FIRST_STAGE:
        entry = parts[name]
        lines.append(f"{name:<8}{1e18 * noise['psd'][name]:>10.3f}{1e18 * entry['channel']:>10.3f}"
                     f"{1e18 * entry['flicker']:>10.3f}{1e18 * entry['other']:>10.3f}")
    tail = parts["m1"]
    lines.append(f"{'m1':<8}{0.0:>10.3f}{1e18 * tail['channel']:>10.3f}"
                 f"{1e18 * tail['flicker']:>10.3f}{1e18 * tail['other']:>10.3f}")
    estimate_nv = first_stage_nv(noise)
    error_pct, miss = compare(estimate_nv, total_nv)
    lines += [f"simulation {total_nv:.3f} nV/sqrt(Hz), flicker {flicker_pct:.1f} % of it; "
              f"estimate of the first stage {estimate_nv:.3f} nV/sqrt(Hz), "
              f"{'-' if error_pct is None else f'{error_pct:+.1f}'} % (tolerance "
              f"{TOLERANCE_PCT:g} %)"]
    if miss:
        lines.append(f"miss: {miss}")
    return lines, miss


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input noise of the residue amplifier at 1 MHz")
    parser.add_argument("--simulate", nargs=2, action="append", metavar=("CORNER", "TEMP"),
                        help="also simulate the first stage here (default tt 27)")
    parser.add_argument("--workdir", type=pathlib.Path, default=None,
                        help="keep each simulation's deck and run in a folder here")
    args = parser.parse_args(argv)
    simulated = []
    for corner, temp in args.simulate or [("tt", "27")]:
        if corner not in gmid.CORNERS or temp not in [str(t) for t in gmid.TEMPS_C]:
            parser.error(f"--simulate {corner} {temp}: not one of the 15 conditions")
        simulated.append((corner, int(temp)))
    start = time.monotonic()
    try:
        budget = size.load_budget()
        tables = size.load_tables()
        results = size.evaluate(budget, tables)
        rows = [(r.corner, r.temp_c,
                 input_noise(size.Condition(budget, r.corner, r.temp_c, tables), r.devices, r.est))
                for r in results]
        corner, temp_c, noise = worst(rows)
        print(f"input noise at {FREQUENCY_HZ / 1e6:g} MHz, nV/sqrt(Hz), on "
              f"{first_stage.source_text()}")
        print("\n".join(condition_table(rows)))
        print(f"worst: {noise['vn_nv']:.2f} nV/sqrt(Hz) at {corner} {temp_c} C, stretch line "
              f"{LIMIT_NV:g}")
        print(gamma_line(next(n for c, t, n in rows if (c, t) == ("tt", 27))) + " at tt 27 C")
        print()

        missed = False
        for corner, temp_c in simulated:
            workdir = None if args.workdir is None else args.workdir / f"{corner}_{temp_c}"
            total_nv, parts, noise = simulate(budget, corner, temp_c, workdir, tables)
            lines, miss = comparison_lines(corner, temp_c, total_nv, parts, noise)
            missed = missed or bool(miss)
            print("\n".join(lines))
            print()
    except (NoiseError, size.SizingError, first_stage.BenchError) as e:
        print(f"noise.py: {e}", file=sys.stderr)
        return 1
    print(f"run time {time.monotonic() - start:.1f} s")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
