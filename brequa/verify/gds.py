# ==============================================================================
# gds.py
# Reading a layout for a check, and running a check
# ==============================================================================
import os

import klayout.db as kdb


class CheckError(Exception):
    """The check cannot run on a file or cell; the text names the cause."""


def read(path):
    """The layout and its one top cell, flattened."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise CheckError(f"{path}: not a readable GDS ({str(e).split(' in Layout.read')[0]})") from None

    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        raise CheckError(f"{path}: {len(tops)} top cells ({', '.join(sorted(c.name for c in tops))})")
    top = tops[0]
    top.flatten(True)
    return layout, top


def count_text(n, noun):
    return f"{n} {noun}" if n == 1 else f"{n} {noun}s"


def run(label, paths, read_cell, table, verdicts, out=print):
    """Read every file into a cell report with `read_cell`, print its `table` and its
    `verdicts` (the miss lines and whether it passed). Returns the exit status (1 on any miss)."""
    failed = 0
    for path in paths:
        try:
            cell = read_cell(path)
            lines, passed = verdicts(cell)
            lines = table(cell) + lines
        except CheckError as e:
            out(f"{label}: FAIL {e}")
            failed += 1
            continue
        except RuntimeError as e:
            out(f"{label}: FAIL {path}: klayout stopped ({e})")
            failed += 1
            continue
        for line in lines:
            out(line)
        failed += not passed

    noun = "cell" if len(paths) == 1 else "cells"
    if failed:
        out(f"{label}: FAIL ({failed} of {len(paths)} {noun})")
        return 1
    out(f"{label}: PASS ({len(paths)} {noun})")
    return 0
