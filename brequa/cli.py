"""`brequa build CASE.toml [--out build]`: one case -> build/{gds,spice,lef}/CELL.*"""
import argparse
import sys
import tomllib

from .primitives import diffpair as _diffpair

# primitive name -> (generator, its parameters as the case TOML names them)
PRIMITIVES = {
    "diffpair": (_diffpair.diffpair, ("device", "w_um", "l_um", "fingers", "dummies")),
}


def load_case(path):
    """Read a case TOML; every missing, unknown or garbled entry is an error naming it."""
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise ValueError(f"case {path}: no such file") from None
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"case {path}: not valid TOML ({e})") from None
    prim = data.get("primitive")
    if prim not in PRIMITIVES:
        raise ValueError(f"case {path}: primitive = {prim!r}; known: {', '.join(PRIMITIVES)}")
    gen, params = PRIMITIVES[prim]
    unknown = sorted(set(data) - set(params) - {"primitive"})
    if unknown:
        raise ValueError(f"case {path}: unknown parameter(s) {', '.join(unknown)} for {prim}")
    missing = [p for p in params if p not in data]
    if missing:
        raise ValueError(f"case {path}: missing parameter(s) {', '.join(missing)} for {prim}")
    return gen, {p: data[p] for p in params}


def build_case(path, out_dir="build"):
    """Validate and draw the case, then write its three files; returns the cell name."""
    gen, kwargs = load_case(path)
    cell = gen(**kwargs)
    cell.write(out_dir)
    return cell.name


def main(argv=None):
    ap = argparse.ArgumentParser(prog="brequa", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="build one case TOML into GDS, SPICE and LEF")
    b.add_argument("case")
    b.add_argument("--out", default="build")
    args = ap.parse_args(argv)
    if args.cmd == "build":
        try:
            name = build_case(args.case, args.out)
        except ValueError as e:
            print(f"brequa: error: {e}", file=sys.stderr)
            return 2
        print(f"{args.case}: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
