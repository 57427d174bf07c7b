"""Build time of every case in tests/cases/, as a Markdown table.

A benchmark, not a test: it checks nothing about the layouts it writes. Each case is built
REPEAT times, each time into a fresh folder under one temporary directory, so no run finds
the files of the one before it.

    .venv/bin/python scripts/bench_build.py [CASE.toml ...] [--repeat N]
"""

import argparse
import os
import platform
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from brequa.cli import build_case

ROOT = Path(__file__).resolve().parent.parent


def commit():
    """Short commit of the work tree, with '+dirty' when it differs from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "no commit"
    dirty = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return head.stdout.strip() + ("+dirty" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cases", nargs="*", type=Path,
                        help="case files (default: tests/cases/*.toml)")
    parser.add_argument("--repeat", type=int, default=5, help="builds per case (default: 5)")
    args = parser.parse_args(argv)

    cases = args.cases or sorted((ROOT / "tests" / "cases").glob("*.toml"))
    if not cases:
        print("no case files in tests/cases/", file=sys.stderr)
        return 1

    rows = []
    with tempfile.TemporaryDirectory(prefix="brequa-bench-") as tmp:
        for case in cases:
            times_ms = []
            cell = None
            for rep in range(args.repeat):
                out_dir = Path(tmp) / f"{case.stem}-{rep}"
                out_dir.mkdir()
                t0 = time.perf_counter_ns()
                cell = build_case(case, out_dir)
                times_ms.append((time.perf_counter_ns() - t0) / 1e6)
            rows.append((case.stem, cell, min(times_ms), statistics.median(times_ms)))

    print(f"Build time, {args.repeat} builds per case: `make bench`, commit {commit()}, "
          f"Python {platform.python_version()}, {os.cpu_count()} cores.")
    print()
    print("| case | cell | best (ms) | median (ms) |")
    print("| --- | --- | ---: | ---: |")
    for name, cell, best_ms, median_ms in rows:
        print(f"| {name} | {cell} | {best_ms:.1f} | {median_ms:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
