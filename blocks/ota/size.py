# ==============================================================================
# size.py
# Residue amplifier sizing from the gm/ID tables
# ==============================================================================
import argparse
import math
import pathlib
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from brequa import cli, gmid
from brequa.gmid import sweep

HERE = pathlib.Path(__file__).resolve().parent
BUDGET = HERE / "budget.toml"
SIZING = HERE / "sizing.toml"

CONDITIONS = [(corner, temp_c) for corner in gmid.CORNERS for temp_c in gmid.TEMPS_C]

# Passive corners by process corner, as the locked corner list gives them
RES_CORNER = {"tt": "nom", "ss": "high", "ff": "low", "sf": "high", "fs": "low"}
CAP_CORNER = {"tt": "nom", "ss": "high", "ff": "low", "sf": "low", "fs": "high"}

# Devices meant to be in saturation; the diodes are by construction
SATURATED = ("m1", "m2", "m4", "m5", "m6", "m7", "m8", "mbpr", "mpnr", "mpnc", "mnpc", "mls2p",
             "mls2n", "ma1", "ma2", "ma3")

# Devices that may run under the margin, their currents and conductances taken at the VDS they
# have. The folding-source cell holds its mirror row near triode: the locked cascode_headroom
# row bounds the cell at 300 mV, of which its cascodes take about 165 mV, so the mirror row
# gets 0.07 to 0.12 V at the cell's design current (m3 a little more at the fold), and the
# cell's reference mbp and its output mpn sit at that voltage too. The lower device of the nfet
# cascode bias is a resistor by design.
TRIODE = ("m3", "mbp", "mpn", "mbna")

# Diode-connected devices, in saturation by construction
DIODES = ("mbn", "mbnc", "mbpc")

# Held multiple of the second-stage current's sigma (the worst of 40 samples)
SIGMAS = 2.2

# Fixed-point passes of the first stage's DC solution, and the largest VF change of the last
PASSES     = 60
SETTLED_V  = 1e-6


class SizingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def load_budget(path=BUDGET):
    try:
        with open(path, "rb") as f:
            budget = tomllib.load(f)
    except FileNotFoundError:
        raise SizingError(f"{path}: no such budget") from None
    except tomllib.TOMLDecodeError as e:
        raise SizingError(f"{path}: not valid TOML ({e})") from None
    for section in ("design", "limits", "corner_factors", "device", "resistor", "capacitor",
                    "cell"):
        if section not in budget:
            raise SizingError(f"{path}: no [{section}] section")
    for name in SATURATED + TRIODE + DIODES:
        if name not in budget["device"]:
            raise SizingError(f"{path}: no [device.{name}]")
    for name in RESISTORS:
        if name not in budget["resistor"]:
            raise SizingError(f"{path}: no [resistor.{name}]")
    for name in CAPACITORS:
        if name not in budget["capacitor"]:
            raise SizingError(f"{path}: no [capacitor.{name}]")
    budget["passive"] = passive_values(budget)
    budget["cell_names"], budget["cell_idle"] = cell_names(budget, path)
    return budget


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

CELL_KEYS = ("role", "name", "instances", "holds")


def case_of(spec):
    """A cell's entry as a case of its primitive: every key but the block's own."""
    return {key: value for key, value in spec.items() if key not in CELL_KEYS}


def slot_size(case, slot):
    """What one slot of a cell holds: (device, W, L, fingers) of a transistor slot,
    (W, L, units) of a resistor output, (unit, units) of a capacitor."""
    primitive = case["primitive"]
    if primitive == "mirror":
        words = slot.split()
        cascode = words[0] == "cascode"
        name = words[-1]
        if len(words) != 1 + cascode:
            raise ValueError(f"slot {slot!r}: a mirror slot is ref, o1 ... or bias, with "
                             f"'cascode' before ref or an output")
        if name == "bias" and not cascode and case.get("bias") == "device":
            return case["device"], case["bias_w_um"], case["bias_l_um"], case["bias_fingers"]
        outputs = ["ref"] + [f"o{k}" for k in range(1, len(case["ratios"]))]
        if name not in outputs:
            raise ValueError(f"slot {slot!r}: the cell's slots are {', '.join(outputs)}")
        count = case["ratios"][outputs.index(name)] * case["fingers"]
        if cascode:
            if "cascode_w_um" not in case:
                raise ValueError(f"slot {slot!r}: the mirror has no cascode row")
            return case["device"], case["cascode_w_um"], case["cascode_l_um"], count
        return case["device"], case["w_um"], case["l_um"], count
    if primitive == "diffpair" and slot in ("a", "b"):
        return case["device"], case["w_um"], case["l_um"], case["fingers"]
    if primitive == "guardring" and slot == "device":
        return case["device"], case["w_um"], case["l_um"], case["fingers"]
    letters = [chr(ord("a") + k) for k in range(len(case.get("units", [])))]
    if primitive == "resarray" and slot in letters:
        return case["w_um"], case["l_um"], case["units"][letters.index(slot)]
    if primitive == "mimarray" and slot in letters:
        return case["unit_um"], case["units"][letters.index(slot)]
    raise ValueError(f"slot {slot!r}: no such slot of a {primitive}")


def entry_size(budget, name):
    """The same figures as slot_size, from the entry of the budget that a slot holds."""
    for kind in ("device", "resistor", "capacitor"):
        if name in budget[kind]:
            spec = budget[kind][name]
            break
    else:
        raise ValueError(f"holds {name}, which is no device, resistor or capacitor")
    if kind == "device":
        w_um = spec.get("w_um", sweep.LVT_FINGER_W_UM)
        return spec["device"], w_um, spec["l_um"], spec["fingers"]
    if kind == "resistor":
        return spec["w_um"], spec["l_um"], spec["units"]
    return spec["unit_um"], spec["units"]


def cell_names(budget, path=BUDGET):
    """Each cell drawn by its generator (which refuses a size it cannot draw), its slots held
    to the entries they hold, and every entry held exactly once; returns the cells' names and,
    for each cell, how many terminals of its idle fingers (gate on the body) sit on each port."""
    names, idle, held = {}, {}, {}
    for cell, spec in budget["cell"].items():
        where = f"{path}: [cell.{cell}]"
        case = case_of(spec)
        try:
            gen, kwargs = cli.case_arguments(case)
            drawn = gen(**kwargs)
        except (ValueError, TypeError, KeyError) as e:
            raise SizingError(f"{where}: {e}") from None
        names[cell] = drawn.name
        idle[cell] = {}
        for device in drawn.devices:
            if getattr(device, "g", None) == "b":
                for net in (device.d, device.s):
                    idle[cell][net] = idle[cell].get(net, 0) + 1
        for name, slots in spec.get("holds", {}).items():
            if name in held:
                raise SizingError(f"{where}: {name} is already held by [cell.{held[name]}]")
            held[name] = cell
            try:
                want = entry_size(budget, name)
                for slot in slot_list(slots):
                    got = slot_size(case, slot)
                    if not same_size(got, want):
                        raise ValueError(f"{name} is {want}, but slot {slot!r} holds {got}")
            except (ValueError, KeyError) as e:
                raise SizingError(f"{where}: {e}") from None
    entries = [name for kind in ("device", "resistor", "capacitor") for name in budget[kind]]
    missing = [name for name in entries if name not in held]
    if missing:
        raise SizingError(f"{path}: no cell holds {', '.join(missing)}")
    return names, idle


def same_size(a, b):
    return len(a) == len(b) and all(
        x == y if isinstance(x, str) or isinstance(y, str) else math.isclose(x, y, abs_tol=1e-9)
        for x, y in zip(a, b))


def slot_list(slots):
    """'o1 o2' and 'cascode o1 o2' as their slots."""
    words = slots.split()
    if words and words[0] == "cascode":
        return [f"cascode {word}" for word in words[1:]]
    return words


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

RESISTORS  = ("r1", "r2", "r2s", "rtap", "rref_top", "rref_bot", "rz")
CAPACITORS = ("cc", "c1", "c2")

# res_xhigh_po unit at tt 27 C, as the resistor array's page calculates it: a body of 2000 ohm
# a square over (l - 0.0592) / (w - 0.056) squares and a head of 188.2 / (weff + 1.41) ohm at
# each end
SHEET_OHM, DL_UM, DW_UM, HEAD_OHM_UM = 2000.0, 0.0592, 0.056, 188.2

# cap_mim_m3_1 unit, as the capacitor array's page gives it: ca (w + dw)^2
CA_FF_UM2, MIM_DW_UM = 2.0, 0.15


def unit_kohm(w_um, l_um):
    weff = w_um - DW_UM
    return (SHEET_OHM * (l_um - DL_UM) / weff + 2 * HEAD_OHM_UM / (weff + 1.41)) / 1e3


def passive_values(budget):
    values = {}
    for name in RESISTORS:
        r = budget["resistor"][name]
        values[f"{name}_kohm"] = r["units"] * unit_kohm(r["w_um"], r["l_um"])
    for name in CAPACITORS:
        c = budget["capacitor"][name]
        values[f"{name}_pf"] = c["units"] * CA_FF_UM2 * (c["unit_um"] + MIM_DW_UM) ** 2 / 1e3
    return values


# ------------------------------------------------------------------------------
# Device lookups
# ------------------------------------------------------------------------------

@dataclass
class Bias:
    """One transistor at one condition: its point (per finger) and the whole device's figures."""
    name: str
    fingers: int
    point: gmid.Point
    vds: float

    @property
    def current(self):
        return self.fingers * self.point.id

    @property
    def gm(self):
        return self.fingers * self.point.gm

    @property
    def gds(self):
        return self.fingers * self.point.gds

    @property
    def gmb(self):
        return self.fingers * self.point.gmb

    def cap(self, name):
        return self.fingers * getattr(self.point, name)

    @property
    def margin(self):
        return self.vds - self.point.vdsat


class Condition:
    """The tables of the three devices at one corner and temperature."""

    def __init__(self, budget, corner, temp_c, tables):
        self.budget, self.corner, self.temp_c = budget, corner, temp_c
        self.tables = tables

    def spec(self, name):
        return self.budget["device"][name]

    def table(self, name):
        return self.tables[self.spec(name)["device"], self.corner, self.temp_c]

    def lookup(self, name, method, value, vds, vsb=0.0):
        spec = self.spec(name)
        w_um = spec.get("w_um") if spec["device"] == "nfet_03v3_nvt" else None
        table = self.table(name)
        try:
            if method == "id":
                point = table.at_id(spec["l_um"], value / spec["fingers"], vds, vsb, w_um=w_um)
            else:
                point = table.at(spec["l_um"], value, vds, vsb, w_um=w_um)
        except gmid.TableError as e:
            raise SizingError(f"{name} at {self.corner} {self.temp_c} C: {e}") from None
        return Bias(name, spec["fingers"], point, vds)

    @property
    def res_factor(self):
        factors = self.budget["corner_factors"]
        return {"nom": 1.0, "high": factors["res_high"],
                "low": factors["res_low"]}[RES_CORNER[self.corner]]

    @property
    def res_drift(self):
        factors = self.budget["corner_factors"]
        return {-40: factors["res_drift_cold"], 27: 1.0, 125: factors["res_drift_hot"]}[self.temp_c]

    @property
    def cap_factor(self):
        factors = self.budget["corner_factors"]
        return {"nom": 1.0, "high": factors["cap_high"],
                "low": factors["cap_low"]}[CAP_CORNER[self.corner]]

    def diode(self, name, current):
        return self.diode_on(name, current, vsb=0.0)

    def cascoded(self, cascode, current, vcb, vds=0.3):
        """A pfet cascode carrying `current` from a mirror device whose drain is its source,
        gate at vcb: returns the cascode at that source and the mirror device's VSD, the fixed
        point of VSD = vdd - vcb - VSG(cascode, VSB = VSD)."""
        vdd = self.budget["design"]["vdd_v"]
        vsd = 0.2
        for _ in range(PASSES):
            bias = self.lookup(cascode, "id", current, vds=vds, vsb=vsd)
            new = vdd - vcb - bias.point.vgs
            if abs(new - vsd) < SETTLED_V:
                break
            vsd = 0.5 * (vsd + new)
        else:
            raise SizingError(f"{cascode} at {self.corner} {self.temp_c} C: the cascode's source "
                              f"does not settle")
        if vsd <= 0:
            raise SizingError(f"{cascode} at {self.corner} {self.temp_c} C: the bias leaves the "
                              f"mirror device {1e3 * vsd:.0f} mV")
        return bias, vsd

    def stacked_diode(self, lower, upper, current):
        """A diode-connected upper device on a lower device, both gates on the upper's drain
        (measured from the common rail): the lower device's VDS is the drop that the cascode
        bias adds. Solved by bisection on that drop; a drop whose gate voltage leaves the grid
        carries too much current."""
        grid_top = self.table(lower).axes["vgs"][-1]
        low, high = 0.05, 0.6
        for _ in range(32):
            drop = 0.5 * (low + high)
            top = self.diode_on(upper, current, vsb=drop)
            if drop + top.point.vgs > grid_top:
                high = drop
                continue
            base = self.lookup(lower, "vgs", drop + top.point.vgs, vds=drop)
            if base.current > current:
                high = drop
            else:
                low = drop
        if high - 0.05 < 1e-4 or 0.6 - low < 1e-4:
            raise SizingError(f"{lower} at {self.corner} {self.temp_c} C: the cascode bias drop "
                              f"leaves 0.05 to 0.6 V")
        top = self.diode_on(upper, current, vsb=low)
        return self.lookup(lower, "vgs", low + top.point.vgs, vds=low), top

    def diode_on(self, name, current, vsb):
        """A diode-connected device, its source vsb above its body: VDS equals VGS."""
        vgs = 0.5
        for _ in range(PASSES):
            bias = self.lookup(name, "id", current, vds=vgs, vsb=vsb)
            if abs(bias.point.vgs - vgs) < SETTLED_V:
                break
            vgs = bias.point.vgs
        else:
            raise SizingError(f"{name} at {self.corner} {self.temp_c} C: diode voltage "
                              f"does not settle")
        return self.lookup(name, "id", current, vds=bias.point.vgs, vsb=vsb)


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def operating_point(budget, condition):
    """Every device's bias, the node voltages and the branch currents at one condition."""
    design, passive = budget["design"], budget["passive"]
    vdd, vcmi, vocm = design["vdd_v"], design["vcmi_v"], design["vocm_v"]
    ibias = design["ibias_ua"] * 1e-6
    c = condition
    d = {}

    # The folding-source cell: the reference mbp under its cascode mbpr (the low-voltage
    # reference, so mbp runs at its outputs' VDS), the outputs m3 and mpn under the cascodes m4
    # and mpnr, and the cell's bias diode mbpc on the cascode gates, fed by mnpc. Passes over
    # the loop that vbpc, the reference and the nfet bias close.
    i_npc, vds_ref, vds_pn = ibias, 0.3, 0.3
    for _ in range(PASSES):
        d["mbpc"] = c.diode("mbpc", i_npc)
        vbpc = vdd - d["mbpc"].point.vgs
        d["mbpr"], vsd_ref = c.cascoded("mbpr", ibias, vbpc, vds_ref)
        d["mbp"] = c.lookup("mbp", "id", ibias, vds=vsd_ref)
        vsg_p = d["mbp"].point.vgs
        vds_ref = vsg_p - vsd_ref
        d["mbpr"] = c.lookup("mbpr", "id", ibias, vds=vds_ref, vsb=vsd_ref)

        # the nfet bias mirror, fed by the cell's output mpn
        i_pn = c.lookup("mpn", "vgs", vsg_p, vds=vsd_ref).current
        for _ in range(PASSES):
            d["mpnr"], vsd_pn = c.cascoded("mpnr", i_pn, vbpc, vds_pn)
            d["mpn"] = c.lookup("mpn", "vgs", vsg_p, vds=vsd_pn)
            if abs(d["mpn"].current - i_pn) < 1e-6 * i_pn:
                break
            i_pn = d["mpn"].current
        else:
            raise SizingError(f"mpn at {c.corner} {c.temp_c} C: its current does not settle")
        d["mbn"] = c.diode("mbn", d["mpn"].current)
        vgs_n = d["mbn"].point.vgs
        vds_pn = vdd - vsd_pn - vgs_n
        d["mpnr"] = c.lookup("mpnr", "id", d["mpn"].current, vds=vds_pn, vsb=vsd_pn)

        d["mnpc"] = c.lookup("mnpc", "vgs", vgs_n, vds=vbpc)
        if abs(d["mnpc"].current - i_npc) < 1e-6 * i_npc:
            break
        i_npc = d["mnpc"].current
    else:
        raise SizingError(f"bias at {c.corner} {c.temp_c} C: the cascode bias does not settle")

    # nfet cascode bias: a diode at the cascode's density on a device whose gate shares the
    # diode's, so that the cascode's source sits at that device's drop
    i_pnc = c.lookup("mpnc", "vgs", vsg_p, vds=0.5).current
    for _ in range(3):
        d["mbna"], d["mbnc"] = c.stacked_diode("mbna", "mbnc", i_pnc)
        vbnc = d["mbna"].vds + d["mbnc"].point.vgs
        d["mpnc"] = c.lookup("mpnc", "vgs", vsg_p, vds=vdd - vbnc)
        i_pnc = d["mpnc"].current

    # first stage, solved by passes over the fold node
    vf, vs, vocm1, vn = vdd - 0.15, 0.3, 0.5, 0.2
    for _ in range(PASSES):
        d["m1"] = c.lookup("m1", "vgs", vgs_n, vds=vs)
        i1 = d["m1"].current / 2
        d["m2"] = c.lookup("m2", "id", i1, vds=vf - vs, vsb=vs)
        vs = vcmi - d["m2"].point.vgs
        d["m3"] = c.lookup("m3", "vgs", vsg_p, vds=vdd - vf)
        i_c = d["m3"].current - i1
        if i_c <= 0:
            raise SizingError(f"m3 at {c.corner} {c.temp_c} C: the folding source carries "
                              f"{1e6 * d['m3'].current:.2f} uA, no more than the pair's "
                              f"{1e6 * i1:.2f} uA")
        d["m4"] = c.lookup("m4", "id", i_c, vds=vf - vocm1, vsb=vdd - vf)
        vf_new = vbpc + d["m4"].point.vgs
        d["m5"] = c.lookup("m5", "id", i_c, vds=vocm1 - vn, vsb=vn)
        vn = vbnc - d["m5"].point.vgs
        d["m6"] = c.lookup("m6", "id", i_c, vds=vn)
        vocm1 = d["m6"].point.vgs
        if abs(vf_new - vf) < SETTLED_V:
            vf = vf_new
            break
        vf = 0.5 * (vf + vf_new)
    else:
        raise SizingError(f"first stage at {c.corner} {c.temp_c} C: the fold node does not settle")

    # second stage: the sinks set the gate, so the current follows their density
    d["m7"] = c.lookup("m7", "vgs", vocm1, vds=vocm)
    i2 = d["m7"].current
    d["m8"] = c.lookup("m8", "id", i2, vds=vdd - vocm)
    vcm2 = vdd - d["m8"].point.vgs

    # level shift: cm2 sits i_ls R2/2 below the output level; a fixed source pushes into cm2
    # and the servo's sink pulls i_ls more than that
    r2 = passive["r2_kohm"] * 1e3 * condition.res_factor
    i_ls = 2 * (vocm - vcm2) / r2
    d["mls2p"] = c.lookup("mls2p", "vgs", vsg_p, vds=vdd - vcm2)
    i_sink = d["mls2p"].current + i_ls
    if i_sink <= 0:
        raise SizingError(f"mls2p at {c.corner} {c.temp_c} C: the level shift needs "
                          f"{-1e6 * i_ls:.2f} uA pushed into cm2, more than the source's "
                          f"{1e6 * d['mls2p'].current:.2f} uA")
    d["mls2n"] = c.lookup("mls2n", "id", i_sink, vds=vcm2)
    vsv = d["mls2n"].point.vgs

    # servo: the output level and the reference, both moved halfway up to vdd, on an lvt pair
    # whose output side has a fixed source load, so its output settles where the sink needs it
    tap = (passive["r2s_kohm"] / 2) / (passive["rtap_kohm"] + passive["r2s_kohm"] / 2)
    v_in = vocm + (vdd - vocm) * tap
    d["ma3"] = c.lookup("ma3", "vgs", vgs_n, vds=0.2)
    v_sa = 0.2
    for _ in range(PASSES):
        d["ma3"] = c.lookup("ma3", "vgs", vgs_n, vds=v_sa)
        d["ma1"] = c.lookup("ma1", "id", d["ma3"].current / 2, vds=max(vsv - v_sa, 0.025),
                            vsb=v_sa)
        v_new = v_in - d["ma1"].point.vgs
        if abs(v_new - v_sa) < SETTLED_V:
            break
        v_sa = 0.5 * (v_sa + v_new)
    d["ma2"] = c.lookup("ma2", "vgs", vsg_p, vds=vdd - vsv)

    nodes = {"vbp": vdd - vsg_p, "vbn": vgs_n, "vbnc": vbnc, "vbpc": vbpc, "vs": vs, "vf": vf,
             "vn": vn, "vocm1": vocm1, "vcm2": vcm2, "vsv": vsv, "v_sa": v_sa}
    # the servo's load and half its tail differ, so its pair nulls at an offset that moves the
    # output level by that offset over the tap's share of it
    gm_pair = d["ma1"].gm
    servo_offset = (d["ma2"].current - d["ma3"].current / 2) / gm_pair
    ocm_error = servo_offset / (1 - tap)

    r_ref = (passive["rref_top_kohm"] + passive["rref_bot_kohm"]) * 1e3 * condition.res_factor
    r_tap = passive["rtap_kohm"] * 1e3 * condition.res_factor
    branch = {"ibias": ibias, "i1": i1, "i_src": d["m3"].current, "i_c": i_c, "i2": i2,
              "tail": d["m1"].current, "i_ls": i_ls, "servo": d["ma3"].current,
              "ref": vdd / r_ref, "ocm_error": ocm_error}
    # the servo's whole tail comes from vdd, through its load or through the side tied to vdd
    idd = (ibias + d["mpn"].current + d["mpnc"].current + d["mnpc"].current
           + 2 * d["m3"].current + 2 * i2 + d["mls2p"].current + d["ma3"].current
           + vdd / r_ref + (vdd - v_in) / r_tap)
    branch["idd"] = idd
    return d, nodes, branch


# ------------------------------------------------------------------------------
# Small-signal estimates
# ------------------------------------------------------------------------------

# Threshold mismatch slopes of the kit's models (the plan's measurement), mV um
AVT_MV_UM = {"nfet_01v8_lvt": 5.456, "pfet_01v8_lvt": 13.89}

# The native pair's offset as measured on schematics: 2.0 mV sigma at 8 fingers of 10/0.5 um a
# side, scaled by the square root of the finger count
NATIVE_VOS_MV, NATIVE_VOS_FINGERS = 2.0, 8


def sigma_vt_mv(budget, name):
    spec = budget["device"][name]
    area = spec["fingers"] * spec.get("w_um", sweep.LVT_FINGER_W_UM) * spec["l_um"]
    return AVT_MV_UM[spec["device"]] / math.sqrt(area)


def estimates(budget, condition, d, nodes, branch, i2_scale=1.0, silicon=False):
    """Gain, GBW, poles, phase margin and settling of the amplifier at one condition, from the
    device figures; i2_scale moves the second-stage current as a mismatch sample would, and
    silicon adds the sensing resistors' temperature drift that ngspice leaves out."""
    design, passive, limits = budget["design"], budget["passive"], budget["limits"]
    cap, res = condition.cap_factor, condition.res_factor
    if silicon:
        res *= condition.res_drift
    pf, kohm = 1e-12, 1e3

    c_in = d["m2"].cap("cgg") + design["c_in_wire_pf"] * pf
    beta = design["c_f_pf"] / (design["c_s_pf"] + design["c_f_pf"] + c_in / pf)
    c_load = (design["c_load_pf"] + design["c_f_pf"] * (1 - beta)) * pf

    # the fold node: the cascode's source admittance against the source's and the pair's gds,
    # with the cascode's drain held by the Miller capacitor
    g_cascode = d["m4"].gm + d["m4"].gmb + d["m4"].gds
    fold = g_cascode / (g_cascode + d["m3"].gds + d["m2"].gds)
    gm1 = d["m2"].gm * fold
    # the folding-source cell's tie-offs and end dummies on the fold node, each terminal a
    # diffusion of an idle cascode finger
    cell, _ = holder(budget, "m4")
    idle = max(budget["cell_idle"][cell].get(net, 0) for net in ("m1", "m2"))
    vsb_fold = design["vdd_v"] - nodes["vf"]
    off = condition.lookup("m4", "vgs", -vsb_fold, vds=sweep.VDS_V[0], vsb=vsb_fold)
    c_fold = (d["m2"].cap("cdd") + d["m3"].cap("cdd") + d["m4"].cap("css")
              + idle * off.point.cdd)
    p_fold = (g_cascode + d["m3"].gds + d["m2"].gds) / c_fold / (2 * math.pi)
    r_up = (d["m4"].gm + d["m4"].gmb) / (d["m4"].gds * (d["m3"].gds + d["m2"].gds))
    r_down = (d["m5"].gm + d["m5"].gmb) / (d["m5"].gds * d["m6"].gds)
    r1 = passive["r1_kohm"] * kohm * res
    r_out1 = 1 / (1 / r_up + 1 / r_down + 1 / r1)
    a1 = gm1 * r_out1

    # second stage, its current moved by i2_scale at a fixed density of gm/ID
    gm7 = d["m7"].gm * i2_scale
    gds7, gds8 = d["m7"].gds * i2_scale, d["m8"].gds * i2_scale
    r2 = passive["r2_kohm"] * kohm * res
    r2_sense = passive["r2s_kohm"] * kohm * res
    r_out2 = 1 / (gds7 + gds8 + 1 / r2 + 1 / r2_sense)
    a2 = gm7 * r_out2
    gain_db = 20 * math.log10(a1 * a2)

    c_c = passive["cc_pf"] * pf * cap + d["m7"].cap("cgd")
    c1 = (d["m7"].cap("cgg") - d["m7"].cap("cgd") + d["m4"].cap("cdd") + d["m5"].cap("cdd")
          + passive["c1_pf"] * pf * cap)
    c2 = (c_load + d["m7"].cap("cdd") + d["m8"].cap("cdd") + passive["c2_pf"] * pf * cap)
    gbw = gm1 / (2 * math.pi * c_c)
    p2 = gm7 * c_c / (c1 * c2 + c_c * (c1 + c2)) / (2 * math.pi)
    r_z = passive["rz_kohm"] * kohm * res
    p3 = 1 / (2 * math.pi * r_z * c1)
    # zero of the Miller branch: right half-plane while R_z is under 1/gm7
    zero_hz = 1 / (2 * math.pi * c_c * (1 / gm7 - r_z)) if abs(1 / gm7 - r_z) > 1e-12 else math.inf
    crossover = beta * gbw
    lag = (math.degrees(math.atan(crossover / p2)) + math.degrees(math.atan(crossover / p_fold))
           + math.degrees(math.atan(crossover / p3))
           + math.degrees(math.atan(crossover / zero_hz)))
    pm = 90 - lag

    # settling: slewing at the lesser slew rate, then linear settling into the band
    step = limits["step_v"]
    slew = min(branch["i_c"] / c_c, branch["i2"] * i2_scale / c2)
    tau = 1 / (2 * math.pi * crossover)
    if step / tau <= slew:
        settle = tau * math.log(1 / limits["settle_band"])
    else:
        settle = (step / slew - tau) + tau * math.log(slew * tau / (limits["settle_band"] * step))

    return {"c_in_pf": c_in / pf, "beta": beta, "fold": fold, "gm1_us": 1e6 * gm1,
            "gm_pair_us": 1e6 * d["m2"].gm, "gm7_us": 1e6 * gm7,
            "a1_db": 20 * math.log10(a1), "a2_db": 20 * math.log10(a2), "gain_db": gain_db,
            "r_out1_mohm": r_out1 / 1e6, "c1_pf": c1 / pf, "c2_pf": c2 / pf, "c_c_pf": c_c / pf,
            "gbw_mhz": gbw / 1e6, "crossover_mhz": crossover / 1e6, "p2_mhz": p2 / 1e6,
            "fold_mhz": p_fold / 1e6, "p3_mhz": p3 / 1e6, "zero_mhz": zero_hz / 1e6,
            "pm_deg": pm, "slew_v_us": slew / 1e6, "settle_ns": settle * 1e9}


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def mismatch(budget, condition, d, branch, est):
    """The input offset sigma and the sigma of the voltage that sets the second-stage current,
    both in mV, from the threshold mismatch of each device that enters them."""
    spec = budget["device"]
    vt = {name: sigma_vt_mv(budget, name) for name in spec
          if spec[name]["device"] != "nfet_03v3_nvt"}
    pair_mv = NATIVE_VOS_MV * math.sqrt(NATIVE_VOS_FINGERS / spec["m2"]["fingers"])
    gm1 = est["gm1_us"] * 1e-6
    gm_pair = est["gm_pair_us"] * 1e-6

    # each side against the other: sqrt(2) times one device's sigma
    sources_mv = math.sqrt(2) * vt["m3"] * d["m3"].gm / gm_pair
    sinks_mv = math.sqrt(2) * vt["m6"] * d["m6"].gm / gm1
    a1 = 10 ** (est["a1_db"] / 20)
    second_mv = math.sqrt(2) * math.hypot(vt["m7"], vt["m8"] * d["m8"].gm / d["m7"].gm) / a1
    offset_mv = math.sqrt(pair_mv ** 2 + sources_mv ** 2 + sinks_mv ** 2 + second_mv ** 2)

    # second-stage current: the sinks' gate against the common-source gate, and the fold
    # current I_c = I_src - I1 carried into the sinks' gate voltage
    src_rel = math.hypot(vt["m3"], vt["mbp"]) * 1e-3 * d["m3"].point.gm_id
    tail_rel = math.sqrt(vt["m1"] ** 2 + vt["mbn"] ** 2 + (vt["mpn"] ** 2 + vt["mbp"] ** 2)
                         * (d["mpn"].point.gm_id / d["m1"].point.gm_id) ** 2) \
        * 1e-3 * d["m1"].point.gm_id
    i_c_sigma = math.hypot(branch["i_src"] * src_rel, branch["i1"] * tail_rel)
    fold_mv = 1e3 * i_c_sigma / branch["i_c"] / d["m6"].point.gm_id
    set_mv = math.sqrt(vt["m6"] ** 2 + vt["m7"] ** 2 + fold_mv ** 2)
    return {"offset_mv": offset_mv, "pair_mv": pair_mv, "sources_mv": sources_mv,
            "sinks_mv": sinks_mv, "second_mv": second_mv, "set_mv": set_mv,
            "i2_sigma_pct": 100 * set_mv * 1e-3 * d["m7"].point.gm_id}


# ------------------------------------------------------------------------------
# Evaluation and checks
# ------------------------------------------------------------------------------

@dataclass
class Result:
    corner: str
    temp_c: int
    devices: dict
    nodes: dict
    branch: dict
    est: dict
    silicon: dict
    sigma: dict
    low: dict          # estimates with the second-stage current 2.2 sigma low


def load_tables(root=None):
    tables = {}
    for device in gmid.DEVICES:
        for corner, temp_c in CONDITIONS:
            try:
                tables[device, corner, temp_c] = gmid.load(device, corner, temp_c, root=root)
            except gmid.TableError as e:
                raise SizingError(str(e)) from None
    return tables


def evaluate(budget, tables, conditions=CONDITIONS):
    results = []
    for corner, temp_c in conditions:
        condition = Condition(budget, corner, temp_c, tables)
        d, nodes, branch = operating_point(budget, condition)
        est = estimates(budget, condition, d, nodes, branch)
        silicon = estimates(budget, condition, d, nodes, branch, silicon=True)
        sigma = mismatch(budget, condition, d, branch, est)
        low = estimates(budget, condition, d, nodes, branch,
                        i2_scale=1 - SIGMAS * sigma["i2_sigma_pct"] / 100)
        results.append(Result(corner, temp_c, d, nodes, branch, est, silicon, sigma, low))
    return results


def gain_needed_db(limits, beta):
    """The open-loop gain at which the MDAC's static gain error, 100 / (1 + A beta), meets its
    limit at this feedback factor."""
    return 20 * math.log10((100 / limits["gain_err_pct"] - 1) / beta)


def failures(budget, results):
    """Every line of the budget missed, each naming the device or figure, the condition and the
    value; an empty list when the sizing holds everywhere."""
    limits = budget["limits"]
    margin_v = limits["vds_margin_mv"] * 1e-3
    found = []

    def miss(r, what, text):
        found.append(f"{what} at {r.corner} {r.temp_c} C: {text}")

    for r in results:
        for name in SATURATED:
            bias = r.devices[name]
            if bias.margin < margin_v:
                miss(r, name, f"VDS {1e3 * bias.vds:.0f} mV is {1e3 * bias.margin:.0f} mV over "
                              f"VDSAT, under {limits['vds_margin_mv']:g} mV")
            gm_id = bias.point.gm_id
            if not limits["gm_id_min"] <= gm_id <= limits["gm_id_max"]:
                miss(r, name, f"gm/ID {gm_id:.1f} /V outside {limits['gm_id_min']:g} to "
                              f"{limits['gm_id_max']:g}")
        if r.devices["mls2p"].current < max(0.0, -r.branch["i_ls"]) * 1.2:
            miss(r, "mls2p", f"pushes {1e6 * r.devices['mls2p'].current:.2f} uA, under 1.2 times "
                             f"the {-1e6 * r.branch['i_ls']:.2f} uA the level shift needs")
        if 1e6 * r.branch["idd"] > limits["idd_ua"]:
            miss(r, "idd", f"{1e6 * r.branch['idd']:.1f} uA over {limits['idd_ua']:g} uA")
        gain_line = gain_needed_db(limits, r.silicon["beta"]) + limits["gain_allowance_db"]
        if r.silicon["gain_db"] < gain_line:
            miss(r, "gain", f"{r.silicon['gain_db']:.1f} dB with the resistors' drift, under "
                            f"{gain_line:.1f} dB")
        pm_line = limits["pm_deg"] + limits["pm_allowance_deg"]
        if r.est["pm_deg"] < pm_line:
            miss(r, "phase margin", f"{r.est['pm_deg']:.1f} deg under {pm_line:g} deg")
        if r.low["pm_deg"] < limits["pm_deg"]:
            miss(r, "phase margin", f"{r.low['pm_deg']:.1f} deg with the second-stage current "
                                    f"{SIGMAS:g} sigma low, under {limits['pm_deg']:g} deg")
        low_text = f" with the second-stage current {SIGMAS:g} sigma low"
        for est, text in ((r.est, ""), (r.low, low_text)):
            if est["settle_ns"] > limits["settle_ns"]:
                miss(r, "settling", f"{est['settle_ns']:.1f} ns{text}, over "
                                    f"{limits['settle_ns']:g} ns")
        if r.est["fold_mhz"] < limits["fold_ratio"] * r.est["crossover_mhz"]:
            miss(r, "fold pole", f"{r.est['fold_mhz']:.0f} MHz under {limits['fold_ratio']:g} "
                                 f"times the {r.est['crossover_mhz']:.1f} MHz crossover")
        if r.sigma["offset_mv"] > limits["offset_mv"]:
            miss(r, "offset", f"{r.sigma['offset_mv']:.2f} mV sigma over "
                              f"{limits['offset_mv']:g} mV")
    return found


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def sweep_commit():
    """The last commit that changed the sweep, which the tables were swept by."""
    try:
        done = subprocess.run(["git", "log", "-1", "--format=%h", "--", "brequa/gmid/sweep.py"],
                              cwd=ROOT, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise SizingError(f"git could not name the sweep's commit ({e})") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise SizingError(f"git could not name the sweep's commit: {done.stderr.strip()}")
    return done.stdout.strip()


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return f"{value:.6g}"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    return str(value)


def holder(budget, name):
    """The cell that holds an entry, and its slots there."""
    for cell, spec in budget["cell"].items():
        if name in spec["holds"]:
            return cell, spec["holds"][name]
    raise SizingError(f"no cell holds {name}")


def section(name, pairs):
    width = max(len(key) for key, _ in pairs)
    return [f"[{name}]"] + [f"{key:<{width}} = {toml_value(value)}" for key, value in pairs] + [""]


def sizing_text(budget, results):
    """sizing.toml: the design point, every device with its size, current and least margin,
    every passive; the worst of the 15 conditions where a figure is given."""
    design = budget["design"]
    nominal = next(r for r in results if (r.corner, r.temp_c) == ("tt", 27))
    ibias = design["ibias_ua"] * 1e-6
    lines = ["# " + "=" * 78,
             "# sizing.toml",
             "# Residue amplifier device sizes, generated; do not edit",
             "# " + "=" * 78,
             "# Generated by blocks/ota/size.py from blocks/ota/budget.toml and the gm/ID tables",
             f"# (format {sweep.FORMAT}, swept by the sweep of commit {sweep_commit()};",
             f"# grid VGS and VDS in {1e3 * sweep.STEP_V:g} mV steps, VSB in "
             f"{1e3 * sweep.VSB_STEP_V:g} mV steps).",
             "# Figures are the worst of the 15 conditions, with the condition named.",
             ""]
    lines += section("design", [("vdd_v", design["vdd_v"]), ("vcmi_v", design["vcmi_v"]),
                                ("vocm_v", design["vocm_v"]), ("ibias_ua", design["ibias_ua"])])

    for name, spec in budget["device"].items():
        least = min(results, key=lambda r: r.devices[name].margin)
        held = name in SATURATED
        cell, slots = holder(budget, name)
        pairs = [("role", spec["role"]), ("cell", cell), ("slot", slots), ("device", spec["device"]),
                 ("w_um", float(spec.get("w_um", sweep.LVT_FINGER_W_UM))),
                 ("l_um", float(spec["l_um"])), ("fingers", spec["fingers"]),
                 ("current_ratio", nominal.devices[name].current / ibias),
                 ("gm_id_tt", nominal.devices[name].point.gm_id),
                 ("vds_margin_mv", 1e3 * least.devices[name].margin),
                 ("vds_margin_at", f"{least.corner} {least.temp_c} C"),
                 ("saturated", held)]
        lines += section(f"device.{name}", pairs)

    for name, spec in budget["resistor"].items():
        cell, slots = holder(budget, name)
        lines += section(f"resistor.{name}", [("role", spec["role"]), ("cell", cell),
                                              ("slot", slots), ("device", "res_xhigh_po"),
                                              ("w_um", spec["w_um"]), ("l_um", spec["l_um"]),
                                              ("units", spec["units"]),
                                              ("kohm_tt", budget["passive"][f"{name}_kohm"])])
    for name, spec in budget["capacitor"].items():
        cell, slots = holder(budget, name)
        lines += section(f"capacitor.{name}", [("role", spec["role"]), ("cell", cell),
                                               ("slot", slots), ("device", "cap_mim_m3_1"),
                                               ("unit_um", spec["unit_um"]),
                                               ("units", spec["units"]),
                                               ("pf_nom", budget["passive"][f"{name}_pf"])])
    for cell, spec in budget["cell"].items():
        pairs = [("role", spec["role"]), ("name", budget["cell_names"][cell]),
                 ("instances", spec["instances"])]
        pairs += list(case_of(spec).items()) + [("holds", spec["holds"])]
        lines += section(f"cell.{cell}", pairs)
    return "\n".join(lines).rstrip("\n") + "\n"


def table(title, header, rows):
    lines = [title, "", "| " + " | ".join(header) + " |",
             "|" + "|".join(["---"] + ["---:"] * (len(header) - 1)) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines + [""]


def report_text(budget, results):
    """The report's tables: every figure at the 15 conditions, one row a condition."""
    label = [f"{r.corner} {r.temp_c} C" for r in results]
    out = ["<!-- Generated by blocks/ota/size.py --report from blocks/ota/budget.toml and the",
           "gm/ID tables. Do not edit. -->", ""]

    nominal = next(r for r in results if (r.corner, r.temp_c) == ("tt", 27))
    ibias = budget["design"]["ibias_ua"] * 1e-6
    rows = []
    for name, spec in budget["device"].items():
        least = min(results, key=lambda r: r.devices[name].margin)
        rows.append([name, spec["role"], spec["device"],
                     f"{spec.get('w_um', sweep.LVT_FINGER_W_UM):g}", f"{spec['l_um']:g}",
                     str(spec["fingers"]), f"{nominal.devices[name].current / ibias:.3f}",
                     f"{1e3 * least.devices[name].margin:.0f} ({least.corner} {least.temp_c} C)"])
    out += table("Devices: W and L of one finger (um), current over ibias at tt 27 C, and the "
                 "least VDS over VDSAT (mV) with its condition.",
                 ["name", "role", "device", "W", "L", "fingers", "current / ibias",
                  "least margin"], rows)

    nodes = ("vbp", "vbn", "vbnc", "vbpc", "vs", "vf", "vn", "vocm1", "vcm2", "vsv")
    out += table("Node voltages (V).", ["condition", *nodes],
                 [[c] + [f"{r.nodes[n]:.3f}" for n in nodes] for c, r in zip(label, results)])

    currents = ("tail", "i1", "i_src", "i_c", "i2", "i_ls", "servo", "idd")
    out += table("Branch currents (uA); i1, i_src, i_c and i2 are each side's, i_ls the "
                 "second-stage level shift (negative: pushed into cm2).", ["condition", *currents],
                 [[c] + [f"{1e6 * r.branch[n]:.2f}" for n in currents]
                  for c, r in zip(label, results)])
    out += table("Output common mode's error from the servo's systematic offset (mV): the "
                 "servo's load against half its tail, over its pair's gm and the tap.",
                 ["condition", "ocm_error_mv"],
                 [[c, f"{1e3 * r.branch['ocm_error']:+.1f}"] for c, r in zip(label, results)])

    names = [n for n in budget["device"] if n in SATURATED + TRIODE]
    out += table("VDS over VDSAT (mV); m3, mbp, mpn and mbna may run below saturation.",
                 ["condition", *names],
                 [[c] + [f"{1e3 * r.devices[n].margin:.0f}" for n in names]
                  for c, r in zip(label, results)])
    out += table("gm/ID (1/V).", ["condition", *names],
                 [[c] + [f"{r.devices[n].point.gm_id:.1f}" for n in names]
                  for c, r in zip(label, results)])

    figures = (("gain_db", "est", "{:.1f}"), ("gain_db", "silicon", "{:.1f}"),
               ("gbw_mhz", "est", "{:.1f}"), ("crossover_mhz", "est", "{:.1f}"),
               ("p2_mhz", "est", "{:.0f}"), ("fold_mhz", "est", "{:.0f}"),
               ("pm_deg", "est", "{:.1f}"), ("pm_deg", "low", "{:.1f}"),
               ("settle_ns", "est", "{:.1f}"), ("settle_ns", "low", "{:.1f}"),
               ("c_in_pf", "est", "{:.3f}"), ("beta", "est", "{:.3f}"), ("fold", "est", "{:.2f}"))
    heads = {("gain_db", "silicon"): "gain_db with drift", ("pm_deg", "low"): "pm_deg at 2.2 sigma",
             ("settle_ns", "low"): "settle_ns at 2.2 sigma"}
    out += table("Estimates of the budget.", ["condition"] + [heads.get((f, s), f)
                                                              for f, s, _ in figures],
                 [[c] + [form.format(getattr(r, src)[f]) for f, src, form in figures]
                  for c, r in zip(label, results)])

    sigmas = ("offset_mv", "pair_mv", "sources_mv", "sinks_mv", "set_mv", "i2_sigma_pct")
    out += table("Mismatch (sigma).", ["condition", *sigmas],
                 [[c] + [f"{r.sigma[n]:.2f}" for n in sigmas] for c, r in zip(label, results)])
    return "\n".join(out).rstrip("\n") + "\n"


def write_atomic(path, text):
    path = pathlib.Path(path)
    fd, temp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with open(fd, "w") as f:
            f.write(text)
        pathlib.Path(temp).chmod(0o644)
        pathlib.Path(temp).replace(path)
    finally:
        if pathlib.Path(temp).exists():
            pathlib.Path(temp).unlink()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the residue amplifier from the gm/ID tables")
    parser.add_argument("--budget", type=pathlib.Path, default=BUDGET)
    parser.add_argument("--tables", type=pathlib.Path, default=None,
                        help="gm/ID table folder (default: build/gmid)")
    parser.add_argument("--out", type=pathlib.Path, default=SIZING)
    parser.add_argument("--report", type=pathlib.Path, default=None,
                        help="also write the report's condition tables (Markdown)")
    args = parser.parse_args(argv)
    try:
        budget = load_budget(args.budget)
        results = evaluate(budget, load_tables(args.tables))
        missed = failures(budget, results)
        if missed:
            raise SizingError(f"{len(missed)} budget line(s) missed:\n  " + "\n  ".join(missed))
        text = sizing_text(budget, results)
        report = report_text(budget, results) if args.report else None
        write_atomic(args.out, text)
        if report is not None:
            write_atomic(args.report, report)
    except SizingError as e:
        print(f"size.py: {e}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}" + (f" and {args.report}" if args.report else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
