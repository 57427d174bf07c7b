# ==============================================================================
# score.py
# Drawn sets built, checked and scored
# ==============================================================================
import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# this folder's own source, never the venv's editable link to where it was installed
sys.path.insert(0, str(ROOT))

from brequa import score

RANGES   = ROOT / "scripts" / "score_ranges.toml"
OUT      = Path("build") / "score"
CHECKS   = ("drc", "lvs", "pex", "lef")
STATUSES = ("pass", "fail")
# families whose cells hold matched devices, for the centroid check
MATCHED  = ("diffpair", "mirror", "resarray", "mimarray")
WORDS    = 12


class ScoreError(Exception):
    """The score cannot be given, because a tool, a report or an output could not be read."""


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def build_results(cases, returncode, stdout, stderr):
    """Each case's outcome from one `brequa build`, ('built', cell) or ('refused', message).
    Cases it never reached are left out, and only a crash may leave any."""
    results = {}
    for line in stdout.splitlines():
        for case in cases:
            if line.startswith(f"{case}: "):
                results[case] = ("built", line[len(case) + 2:].strip())
    for line in stderr.splitlines():
        for case in cases:
            prefix = f"brequa: error: case {case}: "
            if line.startswith(prefix):
                results[case] = ("refused", line[len(prefix):].strip())
    if returncode not in (0, 2) and "Traceback" not in stderr:
        raise ScoreError(f"brequa build exited with {returncode}: {last_line(stderr)}")
    if returncode in (0, 2) and len(results) < len(cases):
        missing = [c for c in cases if c not in results]
        raise ScoreError(f"brequa build gave no outcome for {', '.join(missing)}")
    if returncode == 0 and any(kind != "built" for kind, _ in results.values()):
        raise ScoreError("brequa build exited with 0 and refused a case")
    return results


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1].strip() if lines else "(no output)"


def build(cases, out):
    """Every case in one brequa process. A generator that crashes stops the process at its
    case, which is recorded as crashed, and the cases after it go to a new process."""
    results = {}
    left = list(cases)
    env = {**os.environ, "PYTHONUNBUFFERED": "1"}
    while left:
        done = subprocess.run([sys.executable, "-m", "brequa.cli", "build", "--out", str(out),
                               *left], cwd=ROOT, capture_output=True, text=True, env=env)
        found = build_results(left, done.returncode, done.stdout, done.stderr)
        results.update(found)
        left = [c for c in left if c not in found]
        if left:
            results[left[0]] = ("crashed", last_line(done.stderr))
            left = left[1:]
    return results


# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

def config_text(seed, cells):
    listed = "".join(f'  "{cell}",\n' for cell in cells)
    return (f"# Written by scripts/score.py for the draw of seed {seed}, anew on every run.\n"
            f'include = "signoff/primitives.limits.toml"\n\n'
            f"[library]\n"
            f"cells = [\n{listed}]\n"
            f'layout = "{OUT}/gds/{{cell}}.gds"\n'
            f'schematic = "{OUT}/spice/{{cell}}.spice"\n'
            f'lef = ["{OUT}/lef/{{cell}}.lef"]\n')


def signoff(config, log, checks=CHECKS):
    """Runs `signoff run --only` the checks with its output in `log`, and returns the report's
    path. It ends SIGNOFF PARTIAL (exit 0) when all passed and SIGNOFF FAIL (exit 1) when an
    item failed, and anything else means it could not judge."""
    if shutil.which("signoff") is None:
        raise ScoreError("signoff is not on the PATH")
    report = ROOT / "build" / "signoff" / Path(config).stem / "report.json"
    report.unlink(missing_ok=True)
    with open(ROOT / log, "w") as f:
        done = subprocess.run(["signoff", "run", str(config), "--only", ",".join(checks)],
                              cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, text=True)
    verdict = last_line((ROOT / log).read_text())
    expected = {0: ["SIGNOFF", "PARTIAL"], 1: ["SIGNOFF", "FAIL"]}.get(done.returncode)
    if verdict.split()[:2] != expected:
        raise ScoreError(f"signoff exited with {done.returncode} and ended {verdict!r} "
                         f"(log {log})")
    return report


def read_report(path, cells, checks=CHECKS):
    """Each cell's failed items of the checks as (check, text). Every check must judge every
    cell, every item must pass or fail, and a check's status must agree with its items."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ScoreError(f"{path}: no report") from None
    except json.JSONDecodeError as e:
        raise ScoreError(f"{path}: not JSON ({e})") from None
    sections = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(sections, dict):
        raise ScoreError(f"{path}: no checks")

    misses = {cell: [] for cell in cells}
    for check in checks:
        section = sections.get(check)
        if not isinstance(section, dict) or not isinstance(section.get("items"), list):
            raise ScoreError(f"{path}: no {check} section with items")
        judged, failed = set(), False
        for item in section["items"]:
            if not isinstance(item, dict) or not all(isinstance(item.get(k), str)
                                                     for k in ("name", "status", "text")):
                raise ScoreError(f"{path}: {check} item {item!r} has no name, status and text")
            if item["status"] not in STATUSES:
                raise ScoreError(f"{path}: {check} item {item['name']} has status "
                                 f"{item['status']!r}, neither pass nor fail")
            cell, _, part = item["name"].partition("/")
            if cell not in misses:
                raise ScoreError(f"{path}: {check} item {item['name']} is no cell of the draw")
            judged.add(cell)
            if item["status"] == "fail":
                failed = True
                misses[cell].append((check, f"{part} {item['text']}" if part else item["text"]))
        unjudged = [cell for cell in cells if cell not in judged]
        if unjudged:
            raise ScoreError(f"{path}: {check} judged no item of {', '.join(unjudged)}")
        if section.get("status") != ("fail" if failed else "pass"):
            raise ScoreError(f"{path}: {check} has status {section.get('status')!r} over items "
                             f"that {'fail' if failed else 'all pass'}")
    return misses


# ------------------------------------------------------------------------------
# Own checks
# ------------------------------------------------------------------------------

def own_verdict(check, returncode, output):
    """(passed, first miss line) from one run of the ring or centroid check on one layout."""
    last = last_line(output)
    if returncode == 0 and last.startswith(f"{check}: PASS"):
        return True, ""
    if returncode == 1 and last.startswith(f"{check}: FAIL"):
        lines = [line for line in output.splitlines() if line.startswith(f"{check}: FAIL")]
        return False, lines[0][len(f"{check}: FAIL"):].strip()
    raise ScoreError(f"{check} check exited with {returncode} and ended {last!r}")


def own_check(check, gds):
    done = subprocess.run([sys.executable, "-m", "brequa.cli", check, str(gds)], cwd=ROOT,
                          capture_output=True, text=True)
    return own_verdict(check, done.returncode, done.stdout + done.stderr)


# ------------------------------------------------------------------------------
# Score
# ------------------------------------------------------------------------------

def first_words(text):
    words = text.split()
    return " ".join(words[:WORDS]) + (" ..." if len(words) > WORDS else "")


def set_text(family, case):
    return f"{family} " + " ".join(f"{k}={score.toml_value(v).replace(' ', '')}"
                                   for k, v in case.items())


def run(seed, count, ranges_path):
    sets = score.draw(seed, count, score.load_ranges(ranges_path))
    shutil.rmtree(ROOT / OUT, ignore_errors=True)
    (ROOT / OUT / "cases").mkdir(parents=True)
    width = len(str(count))
    cases = []
    for index, (family, case) in enumerate(sets, 1):
        path = OUT / "cases" / f"{index:0{width}d}_{family}.toml"
        (ROOT / path).write_text(score.case_text(family, case,
                                                 f"make score, seed {seed}, set {index} of {count}"))
        cases.append(str(path))

    print(f"score: building {count} sets into {OUT}", file=sys.stderr)
    outcomes = build(cases, OUT)
    misses = {case: [] for case in cases}
    for case, (kind, text) in outcomes.items():
        if kind != "built":
            misses[case].append((kind, text))

    # two sets of one cell name cannot be told apart in the sign-off
    cells = {}
    for case in cases:
        kind, cell = outcomes[case]
        if kind == "built":
            cells.setdefault(cell, []).append(case)
    for cell, named in cells.items():
        if len(named) > 1:
            for case in named:
                misses[case].append(("name", f"{cell} is the cell of sets {', '.join(named)}"))
    signed = {cell: named[0] for cell, named in cells.items() if len(named) == 1}

    if signed:
        config = OUT / "score.toml"
        (ROOT / config).write_text(config_text(seed, sorted(signed)))
        print(f"score: signoff on {len(signed)} cells, log {OUT}/signoff.log", file=sys.stderr)
        report = signoff(config, OUT / "signoff.log")
        for cell, items in read_report(report, sorted(signed)).items():
            misses[signed[cell]] += items
        for cell, case in signed.items():
            family = sets[cases.index(case)][0]
            for check in ("ring", "centroid") if family in MATCHED else ("ring",):
                passed, text = own_check(check, ROOT / OUT / "gds" / f"{cell}.gds")
                if not passed:
                    misses[case].append((check, text))

    clean = 0
    for index, ((family, case), path) in enumerate(zip(sets, cases), 1):
        kind, name = outcomes[path]
        what = name if kind == "built" else set_text(family, case)
        found = misses[path]
        verdict = "clean" if not found else "  ".join(f"{check}: {first_words(text)}"
                                                      for check, text in found)
        clean += not found
        print(f"{index:>{width}}  {family:<9}  {what}  {verdict}")
    print(f"score: {clean} of {count} clean (seed {seed})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw sets, build them, check them, score")
    parser.add_argument("--seed", type=int, default=1, help="seed of the draw (default: 1)")
    parser.add_argument("--count", type=int, default=20, help="sets to draw (default: 20)")
    parser.add_argument("--ranges", default=str(RANGES), help="ranges file")
    args = parser.parse_args(argv)
    try:
        run(args.seed, args.count, args.ranges)
    except (ScoreError, ValueError) as e:
        print(f"score: no score: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
