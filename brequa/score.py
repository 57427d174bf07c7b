# ==============================================================================
# score.py
# Seeded draw of case sets inside given ranges
# ==============================================================================
import json
import math
import random
import tomllib
from decimal import Decimal

from . import cli, tech
from .primitives import cascode, guardring, mimarray, mirror, resarray

T = tech

# round-robin order of the draw
FAMILIES   = ("diffpair", "guardring", "mirror", "resarray", "mimarray", "tgate")
TRIES      = 200
VALUES_MAX = 100000


# ------------------------------------------------------------------------------
# Domains
# ------------------------------------------------------------------------------

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def decimal(value):
    return Decimal(str(value))


def same(a, b):
    """Equal values of one kind, where a number never equals a bool or a string."""
    if is_number(a) and is_number(b):
        return decimal(a) == decimal(b)
    return type(a) is type(b) and a == b


class Choices:
    def __init__(self, values):
        self.values = list(values)

    def __contains__(self, value):
        return any(same(value, v) for v in self.values)


class Steps:
    """Values from min to max on a grid of step, integers when all three are integers."""

    def __init__(self, low, high, step):
        self.whole = all(isinstance(v, int) for v in (low, high, step))
        self.low, self.high, self.step = decimal(low), decimal(high), decimal(step)
        count = int((self.high - self.low) / self.step) + 1
        kind = int if self.whole else float
        self.values = [kind(self.low + k * self.step) for k in range(count)]

    def __contains__(self, value):
        if not is_number(value) or (self.whole and not isinstance(value, int)):
            return False
        d = decimal(value)
        return self.low <= d <= self.high and (d - self.low) % self.step == 0


class Items:
    """A list whose length is drawn from `length` and each entry from `items`."""

    def __init__(self, items, length):
        self.items, self.length = items, length

    def __contains__(self, value):
        return (isinstance(value, list) and len(value) in self.length
                and all(v in self.items for v in value))

    def draw(self, rng):
        return [rng.choice(self.items.values) for _ in range(rng.choice(self.length.values))]


def domain(spec, where):
    """A domain from its table in the ranges file, or a ValueError naming `where` if the
    table is garbled."""
    if not isinstance(spec, dict):
        raise ValueError(f"{where}: a table of choices, a range or a list, not {spec!r}")
    fields = set(spec)
    if fields == {"choices"}:
        values = spec["choices"]
        if not isinstance(values, list) or not values:
            raise ValueError(f"{where}: choices must be a list of one value or more")
        for k, v in enumerate(values):
            if not isinstance(v, (str, int, float, bool)):
                raise ValueError(f"{where}: choice {v!r} is not a string, number or boolean")
            if any(same(v, u) for u in values[:k]):
                raise ValueError(f"{where}: choice {v!r} is given twice")
        return Choices(values)
    if fields == {"items", "length"}:
        items = domain(spec["items"], f"{where} items")
        if isinstance(items, Items):
            raise ValueError(f"{where}: items of a list cannot be lists")
        length = domain(spec["length"], f"{where} length")
        if not isinstance(length, Steps) or not length.whole or length.low < 1:
            raise ValueError(f"{where}: length must be an integer range from 1 up")
        return Items(items, length)
    if fields in ({"min", "max"}, {"min", "max", "step"}):
        low, high = spec["min"], spec["max"]
        step = spec.get("step", 1)
        for name, v in (("min", low), ("max", high), ("step", step)):
            if not is_number(v) or not math.isfinite(v):
                raise ValueError(f"{where}: {name} = {v!r} is not a finite number")
        if "step" not in spec and not (isinstance(low, int) and isinstance(high, int)):
            raise ValueError(f"{where}: a range of microns needs its step")
        if step <= 0:
            raise ValueError(f"{where}: step = {step} must be above zero")
        if low > high:
            raise ValueError(f"{where}: min = {low} is above max = {high}")
        span = (decimal(high) - decimal(low)) / decimal(step)
        if span != span.to_integral_value():
            raise ValueError(f"{where}: max = {high} is not min = {low} plus a whole number of "
                             f"steps of {step}")
        if span >= VALUES_MAX:
            raise ValueError(f"{where}: {span + 1} values; at most {VALUES_MAX}")
        return Steps(low, high, step)
    raise ValueError(f"{where}: fields {', '.join(sorted(fields)) or 'none'}; a domain is "
                     f"choices, min and max with an optional step, or items and length")


# ------------------------------------------------------------------------------
# Ranges file
# ------------------------------------------------------------------------------

def case_keys(family):
    _, params, optional = cli.PRIMITIVES[family]
    return (*params, *optional)


def parse_ranges(data, source="ranges"):
    """Every family of FAMILIES, every case key of each, and nothing else."""
    missing = [f for f in FAMILIES if f not in data]
    if missing:
        raise ValueError(f"{source}: no table for {', '.join(missing)}")
    unknown = sorted(set(data) - set(FAMILIES))
    if unknown:
        raise ValueError(f"{source}: unknown family {', '.join(unknown)}")
    ranges = {}
    for family in FAMILIES:
        table = data[family]
        if not isinstance(table, dict):
            raise ValueError(f"{source}: {family} is not a table")
        keys = case_keys(family)
        unknown = sorted(set(table) - set(keys))
        if unknown:
            raise ValueError(f"{source}: [{family}] unknown key {', '.join(unknown)}")
        missing = [k for k in keys if k not in table]
        if missing:
            raise ValueError(f"{source}: [{family}] no range for {', '.join(missing)}")
        ranges[family] = {k: domain(table[k], f"{source}: [{family}] {k}") for k in keys}
    return ranges


def load_ranges(path):
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"{path}: not valid TOML ({e})") from None
    return parse_ranges(data, str(path))


def outside(family, case, ranges):
    """Keys of the set that are unknown or lie outside the family's ranges."""
    table = ranges[family]
    return [k for k, v in case.items() if k not in table or v not in table[k]]


# ------------------------------------------------------------------------------
# Drawing one set
# ------------------------------------------------------------------------------

def pick(rng, dom, keep=None):
    """A value of the domain that `keep` accepts, or None when there is none."""
    values = dom.values if keep is None else [v for v in dom.values if keep(v)]
    return rng.choice(values) if values else None


def size(rng, device, w_dom, l_dom, w_keep=None):
    """W and L of one finger, a model bin for the native device and otherwise each inside the
    device's limits. None when the ranges hold no such size. A device that the kit does not know has
    no limits here, and its generator refuses it."""
    dev = T.DEVICES.get(device, {})
    if "bins_um" in dev:
        bins = [(w, l) for w, l in dev["bins_um"]
                if w in w_dom and l in l_dom and (w_keep is None or w_keep(w))]
        return rng.choice(bins) if bins else None
    (w_lo, w_hi), (l_lo, l_hi) = dev.get("w_um", (0, math.inf)), dev.get("l_um", (0, math.inf))
    w = pick(rng, w_dom, lambda v: w_lo <= v <= w_hi and (w_keep is None or w_keep(v)))
    l = pick(rng, l_dom, lambda v: l_lo <= v <= l_hi)
    return None if w is None or l is None else (w, l)


def draw_until(rng, dom, keep):
    """A list of the domain that `keep` accepts, in up to TRIES draws, or None."""
    for _ in range(TRIES):
        value = dom.draw(rng)
        if keep(value):
            return value
    return None


def draw_diffpair(rng, r):
    device = pick(rng, r["device"])
    sized = size(rng, device, r["w_um"], r["l_um"])
    fingers = pick(rng, r["fingers"], lambda f: f % 2 == 0)
    if sized is None or fingers is None:
        return None
    return {"device": device, "w_um": sized[0], "l_um": sized[1], "fingers": fingers,
            "dummies": pick(rng, r["dummies"]), "rows": pick(rng, r["rows"])}


def draw_guardring(rng, r):
    kind = pick(rng, r["kind"])
    allowed = guardring.KIND_DEVICES.get(kind)
    device = pick(rng, r["device"], None if allowed is None else lambda d: d in allowed)
    if device is None:
        return None
    sized = size(rng, device, r["w_um"], r["l_um"])
    if sized is None:
        return None
    case = {"kind": kind, "device": device, "w_um": sized[0], "l_um": sized[1],
            "fingers": pick(rng, r["fingers"]), "contact_rows": pick(rng, r["contact_rows"])}
    # half the rings at the least width that the generator picks
    if rng.random() < 0.5:
        least = guardring.least_width(case["contact_rows"])
        ring_w = pick(rng, r["ring_w_um"],
                      lambda v: least <= T.to_grid(v) <= guardring.RING_W_MAX)
        if ring_w is None:
            return None
        case["ring_w_um"] = ring_w
    return case


def draw_mirror(rng, r):
    device = pick(rng, r["device"])
    sized = size(rng, device, r["w_um"], r["l_um"])
    ratios = r["ratios"].draw(rng)
    rows = pick(rng, r["rows"])
    fingers = pick(rng, r["fingers"],
                   lambda f: sum(ratios) * f // rows <= mirror.ROW_MAX
                   and mirror.arrange(ratios, f, rows) is not None)
    if sized is None or fingers is None:
        return None
    case = {"device": device, "w_um": sized[0], "l_um": sized[1], "ratios": ratios,
            "fingers": fingers, "dummies": pick(rng, r["dummies"]), "rows": rows}
    # half the mirrors cascoded
    if rng.random() < 0.5:
        return case
    cascoded = size(rng, device, r["cascode_w_um"], r["cascode_l_um"])
    if cascoded is None:
        return None
    case.update(cascode_w_um=cascoded[0], cascode_l_um=cascoded[1], bias=pick(rng, r["bias"]))
    if case["bias"] == "device":
        wc = T.to_grid(cascoded[0])
        biased = size(rng, device, r["bias_w_um"], r["bias_l_um"], lambda v: T.to_grid(v) <= wc)
        bias_fingers = pick(rng, r["bias_fingers"],
                            lambda f: f % 2 == 0 and 2 <= f <= cascode.BIAS_FINGERS_MAX)
        if biased is None or bias_fingers is None:
            return None
        case.update(bias_w_um=biased[0], bias_l_um=biased[1], bias_fingers=bias_fingers)
    return case


def res_rows_hold(units, rows):
    """The resistor array's own pattern centres these outputs in `rows`, and a parallel
    output sits in one row."""
    if rows != 1 and any(isinstance(u, str) for u in units):
        return False
    try:
        resarray.pattern(resarray.outputs(units), rows)
    except ValueError:
        return False
    return True


def draw_resarray(rng, r):
    # rows first, so that two rows are not left to the few lists that hold them
    rows = pick(rng, r["rows"])
    units = draw_until(rng, r["units"], lambda u: res_rows_hold(u, rows))
    if units is None:
        return None
    outs = resarray.outputs(units)
    dummy_net = pick(rng, r["dummy_net"], lambda n: n not in resarray.ports(outs))
    if dummy_net is None:
        return None
    return {"device": pick(rng, r["device"]), "w_um": pick(rng, r["w_um"]),
            "l_um": pick(rng, r["l_um"]), "units": units, "rows": rows,
            "dummies": pick(rng, r["dummies"]), "dummy_net": dummy_net}


def mim_fits(counts, columns):
    """Whole rows of `columns`, both sides and the total within the generator's limits, and a
    pattern about one centroid."""
    total = sum(counts)
    if (total > mimarray.UNITS_MAX or total % columns or columns > mimarray.SIDE_MAX
            or total // columns > mimarray.SIDE_MAX):
        return False
    try:
        mimarray.pattern(counts, total // columns, columns)
    except ValueError:
        return False
    return True


def draw_mimarray(rng, r):
    # columns first, so that one column is not left to the many totals that only it divides
    columns = pick(rng, r["columns"])
    counts = draw_until(rng, r["units"], lambda c: mim_fits(c, columns))
    if counts is None:
        return None
    shared_top = pick(rng, r["shared_top"])
    tops = mimarray.row_tops(mimarray.pattern(counts, sum(counts) // columns, columns), shared_top)
    need = mimarray.least_unit(max(len(t) for t in tops))
    unit_um = pick(rng, r["unit_um"], lambda v: T.to_grid(v) >= need)
    dummy_net = pick(rng, r["dummy_net"], lambda n: n not in mimarray.ports(counts, shared_top))
    if unit_um is None or dummy_net is None:
        return None
    return {"device": pick(rng, r["device"]), "unit_um": unit_um, "units": counts,
            "columns": columns, "shared_top": shared_top, "dummy_net": dummy_net}


def draw_tgate(rng, r):
    dummy = pick(rng, r["dummy"])
    case = {}
    for kind, device_key in (("n", "nfet"), ("p", "pfet")):
        device = pick(rng, r[device_key])
        # a dummy of half the width keeps an even grid count and the device's least W
        w_least = T.to_grid(T.DEVICES.get(device, {}).get("w_um", (0,))[0])
        w_keep = None if dummy != "width" else (
            lambda v: T.to_grid(v) % 2 == 0 and T.to_grid(v) // 2 >= w_least)
        sized = size(rng, device, r[f"{kind}_w_um"], r[f"{kind}_l_um"], w_keep)
        fingers = pick(rng, r[f"{kind}_fingers"], lambda f: dummy != "count" or f % 2 == 0)
        if sized is None or fingers is None:
            return None
        case.update({device_key: device, f"{kind}_w_um": sized[0], f"{kind}_l_um": sized[1],
                     f"{kind}_fingers": fingers})
    case["dummy"] = dummy
    return case


DRAWERS = {"diffpair": draw_diffpair, "guardring": draw_guardring, "mirror": draw_mirror,
           "resarray": draw_resarray, "mimarray": draw_mimarray, "tgate": draw_tgate}


# ------------------------------------------------------------------------------
# The draw
# ------------------------------------------------------------------------------

def draw(seed, count, ranges):
    """`count` sets as (family, case), the families in turn, from random.Random(seed). A set
    that repeats one drawn before, or that the ranges cannot hold, is drawn again, up to TRIES
    times."""
    for name, v in (("seed", seed), ("count", count)):
        if isinstance(v, bool) or not isinstance(v, int):
            raise ValueError(f"{name} = {v!r}: must be an integer")
    if count < 1:
        raise ValueError(f"count = {count}: at least 1")
    rng = random.Random(seed)
    sets, seen = [], set()
    for index in range(count):
        family = FAMILIES[index % len(FAMILIES)]
        for _ in range(TRIES):
            try:
                case = DRAWERS[family](rng, ranges[family])
            except (ArithmeticError, LookupError, TypeError, ValueError) as e:
                raise ValueError(f"set {index + 1} ({family}): the ranges hold a value that the "
                                 f"generator's own rules cannot take ({type(e).__name__}: "
                                 f"{e})") from None
            key = None if case is None else json.dumps([family, case], sort_keys=True)
            if key is not None and key not in seen:
                break
        else:
            raise ValueError(f"set {index + 1} ({family}): no new set that the ranges hold in "
                             f"{TRIES} tries")
        seen.add(key)
        sets.append((family, case))
    return sets


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    raise ValueError(f"{value!r} has no TOML form here")


def case_text(family, case, comment=None):
    """A case file as tests/cases holds them, keys in the generator's order."""
    keys = [k for k in case_keys(family) if k in case]
    width = max(len(k) for k in ("primitive", *keys))
    lines = [f"# {comment}"] if comment else []
    lines.append(f"{'primitive':<{width}} = {toml_value(family)}")
    lines += [f"{k:<{width}} = {toml_value(case[k])}" for k in keys]
    return "\n".join(lines) + "\n"
