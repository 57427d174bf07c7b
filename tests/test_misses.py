# ==============================================================================
# test_misses.py
# Listed misses of make score still fail as listed
# ==============================================================================
import importlib.util
import pathlib
import re
import subprocess
import sys
from collections import namedtuple

import pytest

from brequa import cli

ROOT   = pathlib.Path(__file__).resolve().parent.parent
MISSES = ROOT / "tests" / "misses"

spec = importlib.util.spec_from_file_location("score_script", ROOT / "scripts" / "score.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)

HEADER    = ["seed", "set", "failed", "why"]
GENERATOR = ("refused", "crashed")
SIGNOFF   = ("drc", "lvs", "pex", "lef")
OWN       = ("ring", "centroid")
NONE      = "None is listed yet."

Miss = namedtuple("Miss", "seed set failed why words")


# ------------------------------------------------------------------------------
# The list
# ------------------------------------------------------------------------------

def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def listed(folder):
    """The rows of the misses table in folder/README.md, or a ValueError naming what is
    missing or garbled."""
    page = folder / "README.md"
    if not page.is_file():
        raise ValueError(f"{page}: no such file")
    lines = page.read_text().splitlines()
    heads = [k for k, line in enumerate(lines) if line.strip().startswith("|")
             and cells(line) == HEADER]
    if len(heads) != 1:
        raise ValueError(f"{page}: {len(heads)} tables headed | {' | '.join(HEADER)} |; one")
    start = heads[0] + 1
    if start >= len(lines) or not re.fullmatch(r"\|(\s*:?-{3,}:?\s*\|){4}", lines[start].strip()):
        raise ValueError(f"{page}: no separator line under the table's head")

    rows = []
    for line in lines[start + 1:]:
        if not line.strip().startswith("|"):
            break
        parts = cells(line)
        if len(parts) != 4:
            raise ValueError(f"{page}: row {line!r} has {len(parts)} cells, not 4")
        seed, set_file, failed, why = parts
        set_file = set_file.strip("`")
        failed = tuple(word.strip() for word in failed.split(","))
        words = re.findall(r"`([^`]+)`", why)
        if not re.fullmatch(r"\d+", seed):
            raise ValueError(f"{page}: row {line!r}: seed {seed!r} is not a whole number")
        if not re.fullmatch(r"[\w.-]+\.toml", set_file):
            raise ValueError(f"{page}: row {line!r}: set {set_file!r} is not a case file name")
        unknown = [w for w in failed if w not in (*GENERATOR, *SIGNOFF, *OWN)]
        if unknown or not failed:
            raise ValueError(f"{page}: row {line!r}: failed {', '.join(unknown) or 'empty'}; "
                             f"known: {', '.join((*GENERATOR, *SIGNOFF, *OWN))}")
        if set(failed) & set(GENERATOR) and len(failed) > 1:
            raise ValueError(f"{page}: row {line!r}: a set that the generator refuses or "
                             f"crashes on is not built, so it fails nothing else")
        if not why or (set(failed) & set(GENERATOR) and not words):
            raise ValueError(f"{page}: row {line!r}: no why, or a refused or crashed set "
                             f"without the generator's words in backticks")
        rows.append(Miss(int(seed), set_file, failed, why, words))

    says_none = any(line.strip() == NONE for line in lines)
    if rows and says_none:
        raise ValueError(f"{page}: says {NONE!r} over {len(rows)} rows")
    if not rows and not says_none:
        raise ValueError(f"{page}: no row, and no line {NONE!r}")
    return rows


def unmatched(folder):
    """Case files without a row, rows without a case file, and sets listed twice."""
    rows = listed(folder)
    named = [miss.set for miss in rows]
    files = sorted(path.name for path in folder.glob("*.toml"))
    return ([f"{name}: a case file without a row" for name in files if name not in named]
            + [f"{name}: a row without a case file" for name in named if name not in files]
            + [f"{name}: listed twice" for name in sorted(set(named)) if named.count(name) > 1])


# ------------------------------------------------------------------------------
# One listed set
# ------------------------------------------------------------------------------

def own_check(check, gds):
    done = subprocess.run([sys.executable, "-m", "brequa.cli", check, str(gds)], cwd=ROOT,
                          capture_output=True, text=True)
    passed, _ = script.own_verdict(check, done.returncode, done.stdout + done.stderr)
    return passed, done.stdout + done.stderr


def signoff_misses(cell, checks, out):
    """The failed items of one cell under `signoff run --only` the checks, on a
    configuration in `out`."""
    config = out / f"miss_{cell}.toml"
    config.write_text(f'include = "signoff/primitives.limits.toml"\n\n'
                      f"[library]\n"
                      f'cells = ["{cell}"]\n'
                      f'layout = "{out}/gds/{{cell}}.gds"\n'
                      f'schematic = "{out}/spice/{{cell}}.spice"\n'
                      f'lef = ["{out}/lef/{{cell}}.lef"]\n')
    report = script.signoff(config, out / "signoff.log", checks)
    return script.read_report(report, [cell], checks)[cell]


def still_fails(miss, folder, out):
    """What no longer fails as the row lists it, empty when the miss stands."""
    name = f"{miss.set} ({', '.join(miss.failed)})"
    try:
        gen, kw = cli.load_case(str(folder / miss.set))
    except ValueError as e:
        return [f"{name}: the case file does not load ({e})"]
    try:
        cell = gen(**kw)
        outcome, said = "builds", ""
    except ValueError as e:
        outcome, said = "refused", str(e)
    except Exception as e:
        outcome, said = "crashed", f"{type(e).__name__}: {e}"

    if miss.failed[0] in GENERATOR:
        if outcome != miss.failed[0]:
            return [f"{name}: the generator now {outcome} it {said}".rstrip()]
        return [f"{name}: the generator no longer says `{w}`" for w in miss.words if w not in said]
    if outcome != "builds":
        return [f"{name}: the generator now {outcome} it: {said}"]

    cell.write(str(out))
    problems, texts = [], []
    checks = [c for c in miss.failed if c in SIGNOFF]
    if checks:
        items = signoff_misses(cell.name, checks, out)
        problems += [f"{name}: {c} now passes" for c in checks if c not in dict(items)]
        texts += [text for _, text in items]
    for check in (c for c in miss.failed if c in OWN):
        passed, output = own_check(check, out / "gds" / f"{cell.name}.gds")
        if passed:
            problems.append(f"{name}: the {check} check now passes")
        texts.append(output)
    said = "\n".join(texts)
    problems += [f"{name}: no check says `{w}` now" for w in miss.words if w not in said]
    return problems


# ------------------------------------------------------------------------------
# The project's list
# ------------------------------------------------------------------------------

def test_listed_misses_and_case_files_match_one_to_one():
    assert unmatched(MISSES) == []


def test_each_listed_set_still_fails_as_listed(tmp_path):
    problems = []
    for k, miss in enumerate(listed(MISSES)):
        out = tmp_path / str(k)
        out.mkdir()
        problems += still_fails(miss, MISSES, out)
    assert problems == []


# ------------------------------------------------------------------------------
# The list's own rules
# ------------------------------------------------------------------------------

HEAD = "| seed | set | failed | why |\n| ---: | --- | --- | --- |\n"
ODD  = ('primitive = "diffpair"\ndevice = "nfet_01v8_lvt"\nw_um = 1.0\nl_um = 0.5\n'
        'fingers = 3\ndummies = 1\n')
GOOD = ODD.replace("fingers = 3", "fingers = 2")


def folder_of(tmp_path, rows, files=(), page=None):
    for name, text in dict(files).items():
        (tmp_path / name).write_text(text)
    body = HEAD + "".join(f"{row}\n" for row in rows) + ("" if rows else f"\n{NONE}\n")
    (tmp_path / "README.md").write_text("# Misses\n\n" + (body if page is None else page))
    return tmp_path


def test_an_empty_list_passes(tmp_path):
    assert listed(folder_of(tmp_path, [])) == [] and unmatched(tmp_path) == []


def test_a_case_file_without_a_row_fails(tmp_path):
    folder = folder_of(tmp_path, [], {"odd.toml": ODD})
    assert unmatched(folder) == ["odd.toml: a case file without a row"]


def test_a_row_without_a_case_file_fails(tmp_path):
    folder = folder_of(tmp_path, ["| 1 | odd.toml | refused | `an even count` |"])
    assert unmatched(folder) == ["odd.toml: a row without a case file"]


def test_a_set_listed_twice_fails(tmp_path):
    row = "| 1 | odd.toml | refused | `an even count` |"
    assert unmatched(folder_of(tmp_path, [row, row], {"odd.toml": ODD})) == ["odd.toml: listed twice"]


@pytest.mark.parametrize("row, words", [
    ("| one | odd.toml | refused | `even` |", "not a whole number"),
    ("| 1 | odd.txt | refused | `even` |", "not a case file name"),
    ("| 1 | odd.toml | shorted | `even` |", "failed shorted"),
    ("| 1 | odd.toml | refused, drc | `even` |", "fails nothing else"),
    ("| 1 | odd.toml | refused | an even count |", "without the generator's words"),
    ("| 1 | odd.toml | drc | |", "no why"),
    ("| 1 | odd.toml | drc |", "3 cells"),
], ids=["seed", "set", "failed", "refused_and_more", "no_words", "no_why", "short_row"])
def test_a_garbled_row_fails(tmp_path, row, words):
    with pytest.raises(ValueError, match=words):
        listed(folder_of(tmp_path, [row]))


@pytest.mark.parametrize("page, words", [
    ("| seed | set | why |\n| --- | --- | --- |\n", "0 tables"),
    ("| seed | set | failed | why |\n\nNone is listed yet.\n", "no separator"),
    (HEAD + "| 1 | odd.toml | refused | `even` |\n\n" + NONE + "\n", "over 1 rows"),
    (HEAD, "no row, and no line"),
], ids=["no_table", "no_separator", "none_over_rows", "empty_without_none"])
def test_a_garbled_page_fails(tmp_path, page, words):
    with pytest.raises(ValueError, match=words):
        listed(folder_of(tmp_path, [], page=page))


def test_a_missing_page_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        listed(tmp_path)


def test_a_refused_set_with_its_words_stands(tmp_path):
    folder = folder_of(tmp_path, ["| 1 | odd.toml | refused | `an even count per device` |"],
                       {"odd.toml": ODD})
    (tmp_path / "out").mkdir()
    assert still_fails(listed(folder)[0], folder, tmp_path / "out") == []


def test_a_refused_set_with_other_words_no_longer_stands(tmp_path):
    folder = folder_of(tmp_path, ["| 1 | odd.toml | refused | `at most 64` |"], {"odd.toml": ODD})
    (tmp_path / "out").mkdir()
    assert still_fails(listed(folder)[0], folder, tmp_path / "out") == [
        "odd.toml (refused): the generator no longer says `at most 64`"]


def test_a_listed_refusal_that_builds_no_longer_stands(tmp_path):
    folder = folder_of(tmp_path, ["| 1 | good.toml | refused | `an even count` |"],
                       {"good.toml": GOOD})
    (tmp_path / "out").mkdir()
    assert still_fails(listed(folder)[0], folder, tmp_path / "out") == [
        "good.toml (refused): the generator now builds it"]


def test_a_listed_ring_miss_on_a_clean_cell_no_longer_stands(tmp_path):
    folder = folder_of(tmp_path, ["| 1 | good.toml | ring, centroid | open on the left |"],
                       {"good.toml": GOOD})
    (tmp_path / "out").mkdir()
    assert still_fails(listed(folder)[0], folder, tmp_path / "out") == [
        "good.toml (ring, centroid): the ring check now passes",
        "good.toml (ring, centroid): the centroid check now passes"]


def test_a_listed_drc_miss_on_a_clean_cell_no_longer_stands(tmp_path):
    folder = folder_of(tmp_path, ["| 1 | good.toml | drc | `met1.2` |"], {"good.toml": GOOD})
    (tmp_path / "out").mkdir()
    assert still_fails(listed(folder)[0], folder, tmp_path / "out") == [
        "good.toml (drc): drc now passes", "good.toml (drc): no check says `met1.2` now"]
