# ==============================================================================
# bench_build.py
# Build time per case and for the whole suite
# ==============================================================================
import argparse
import os
import platform
import resource
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from brequa.cli import build_case

ROOT = Path(__file__).resolve().parent.parent


def commit():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "no commit"
    dirty = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return f"work tree on top of {head.stdout.strip()}" if dirty else f"commit {head.stdout.strip()}"


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def time_cases(cases, repeat, scratch):
    """Each case built in this process, so the import is paid once and left out."""
    rows = []
    for case in cases:
        times_ms = []
        for rep in range(repeat):
            out_dir = scratch / f"{case.stem}-{rep}"
            out_dir.mkdir()
            t0 = time.perf_counter_ns()
            cell = build_case(case, out_dir)
            times_ms.append((time.perf_counter_ns() - t0) / 1e6)
        rows.append((case.stem, cell, min(times_ms), statistics.median(times_ms)))
    return rows


def time_suite(cases, repeat, scratch):
    """One `brequa build` process over every case, as make runs it, timed as a whole."""
    command = [str(Path(sys.executable).with_name("brequa")), "build", *map(str, cases)]
    walls_s, cpus_s = [], []
    for rep in range(repeat):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        t0 = time.perf_counter_ns()
        run = subprocess.run([*command, "--out", str(scratch / f"suite-{rep}")],
                             capture_output=True, text=True)
        walls_s.append((time.perf_counter_ns() - t0) / 1e9)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        if run.returncode != 0:
            raise RuntimeError(f"{' '.join(command)} failed:\n{run.stderr}")
        cpus_s.append(after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime)
    return min(walls_s), statistics.median(walls_s), statistics.median(cpus_s)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Build time of the cases, as Markdown tables")
    parser.add_argument("cases", nargs="*", type=Path,
                        help="case files (default: tests/cases/*.toml)")
    parser.add_argument("--repeat", type=int, default=5, help="runs of each timing (default: 5)")
    args = parser.parse_args(argv)

    cases = args.cases or sorted((ROOT / "tests" / "cases").glob("*.toml"))
    if not cases:
        print("no case files in tests/cases/", file=sys.stderr)
        return 1
    if args.repeat < 1:
        print(f"--repeat {args.repeat}: at least 1 run is needed", file=sys.stderr)
        return 1

    # Every build writes into a fresh folder, so that no run finds the files of the one before.
    with tempfile.TemporaryDirectory(prefix="brequa-bench-") as tmp:
        rows = time_cases(cases, args.repeat, Path(tmp))
        best_s, median_s, cpu_s = time_suite(cases, args.repeat, Path(tmp))

    print(f"Build time: `make bench`, {commit()}, Python {platform.python_version()}, "
          f"{os.cpu_count()} cores.")
    print()
    print(f"The whole suite, {len(cases)} cases in one `brequa build` process, import included, "
          f"{args.repeat} runs:")
    print()
    print("| cases | best wall (s) | median wall (s) | median CPU (s) |")
    print("| ---: | ---: | ---: | ---: |")
    print(f"| {len(cases)} | {best_s:.2f} | {median_s:.2f} | {cpu_s:.2f} |")
    print()
    print(f"Each case in one process after the import, {args.repeat} builds per case:")
    print()
    print("| case | cell | best (ms) | median (ms) |")
    print("| --- | --- | ---: | ---: |")
    for name, cell, best_ms, median_ms in rows:
        print(f"| {name} | {cell} | {best_ms:.1f} | {median_ms:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
