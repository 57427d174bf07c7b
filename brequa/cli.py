# ==============================================================================
# cli.py
# brequa command: build cases, sweep tables, check cells
# ==============================================================================
import argparse
import sys
import tomllib

from . import gmid as _gmid
from .primitives import cascode as _cascode
from .primitives import diffpair as _diffpair
from .primitives import guardring as _guardring
from .primitives import mimarray as _mimarray
from .primitives import mirror as _mirror
from .primitives import resarray as _resarray
from .primitives import tgate as _tgate
from .verify import centroid as _centroid
from .verify import ring as _ring

def mirror_case(device, w_um, l_um, ratios, fingers, dummies, rows=1, cascode_w_um=None,
                cascode_l_um=None, bias=None, bias_w_um=None, bias_l_um=None, bias_fingers=None):
    """A mirror case: the plain mirror, or its cascoded form when a cascode key is given."""
    cascoded = {"cascode_w_um": cascode_w_um, "cascode_l_um": cascode_l_um, "bias": bias,
                "bias_w_um": bias_w_um, "bias_l_um": bias_l_um, "bias_fingers": bias_fingers}
    if all(value is None for value in cascoded.values()):
        return _mirror.mirror(device, w_um, l_um, ratios, fingers, dummies, rows)
    return _cascode.mirror_cascoded(device, w_um, l_um, ratios, fingers, dummies, rows, **cascoded)


# Generators, their case keys, and the keys a case may leave out with their defaults
PRIMITIVES = {
    "diffpair": (_diffpair.diffpair, ("device", "w_um", "l_um", "fingers", "dummies"),
                 {"rows": 1}),
    "guardring": (_guardring.guardring, ("kind", "device", "w_um", "l_um", "fingers"),
                  {"contact_rows": 1, "ring_w_um": None}),
    "mirror": (mirror_case, ("device", "w_um", "l_um", "ratios", "fingers", "dummies"),
               {"rows": 1, "cascode_w_um": None, "cascode_l_um": None, "bias": None,
                "bias_w_um": None, "bias_l_um": None, "bias_fingers": None}),
    "mimarray": (_mimarray.mimarray, ("device", "unit_um", "units", "columns"),
                 {"shared_top": False, "dummy_net": "b"}),
    "resarray": (_resarray.resarray, ("device", "w_um", "l_um", "units", "dummies"),
                 {"rows": 1, "dummy_net": "b"}),
    "tgate": (_tgate.tgate, ("n_w_um", "n_l_um", "n_fingers", "p_w_um", "p_l_um", "p_fingers"),
              {"dummy": "count", "nfet": _tgate.NFET, "pfet": _tgate.PFET}),
}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def load_case(path):
    """Every missing, unknown or garbled entry raises ValueError naming it."""
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise ValueError("no such file") from None
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"not valid TOML ({e})") from None
    return case_arguments(data)


def case_arguments(data):
    """A case's table as its generator and the generator's arguments."""
    prim = data.get("primitive")
    if prim not in PRIMITIVES:
        raise ValueError(f"primitive = {prim!r}; known: {', '.join(PRIMITIVES)}")
    gen, params, optional = PRIMITIVES[prim]
    unknown = sorted(set(data) - set(params) - set(optional) - {"primitive"})
    if unknown:
        raise ValueError(f"unknown parameter(s) {', '.join(unknown)} for {prim}")
    missing = [p for p in params if p not in data]
    if missing:
        raise ValueError(f"missing parameter(s) {', '.join(missing)} for {prim}")
    return gen, {**optional, **{p: data[p] for p in (*params, *optional) if p in data}}


def build_case(path, out_dir="build"):
    """Returns the cell name; nothing is written unless all three files are made."""
    gen, kwargs = load_case(path)
    cell = gen(**kwargs)
    cell.write(out_dir)
    return cell.name


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="brequa", description="Brequa layout generators")
    commands = parser.add_subparsers(dest="cmd", required=True)
    build = commands.add_parser("build", help="build case TOMLs into GDS, SPICE and LEF")
    build.add_argument("cases", nargs="+", metavar="CASE", help="case TOML")
    build.add_argument("--out", default="build", help="output folder (default: build)")
    centroid = commands.add_parser("centroid", help="check that matched devices share one centroid")
    centroid.add_argument("gds", nargs="+", metavar="GDS", help="layout to check")
    ring = commands.add_parser("ring", help="check that every guard ring is a closed loop")
    ring.add_argument("gds", nargs="+", metavar="GDS", help="layout to check")
    tables = commands.add_parser("gmid", help="sweep the missing or stale gm/ID tables")
    tables.add_argument("--out", default="build/gmid", help="table folder (default: build/gmid)")
    tables.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (default: 1)")
    tables.add_argument("--device", action="append", choices=sorted(_gmid.DEVICES),
                        help="only this device (repeatable)")
    tables.add_argument("--corner", action="append", choices=_gmid.CORNERS,
                        help="only this corner (repeatable)")
    tables.add_argument("--temp", action="append", type=int, choices=_gmid.TEMPS_C,
                        help="only this temperature, C (repeatable)")
    args = parser.parse_args(argv)

    if args.cmd == "gmid":
        try:
            _gmid.sweep_all(args.out, args.jobs, args.device, args.corner, args.temp)
        except _gmid.SweepError as e:
            print(f"brequa: error: {e}", file=sys.stderr)
            return 2
        return 0
    if args.cmd == "centroid":
        return _centroid.run(args.gds)
    if args.cmd == "ring":
        return _ring.run(args.gds)

    # Every case is tried, so that one run names every bad case.
    failed = []
    for case in args.cases:
        try:
            name = build_case(case, args.out)
        except (ValueError, OSError) as e:
            print(f"brequa: error: case {case}: {e}", file=sys.stderr)
            failed.append(case)
            continue
        print(f"{case}: {name}")

    if failed:
        print(f"brequa: {len(failed)} of {len(args.cases)} cases failed: {' '.join(failed)}",
              file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
