# ==============================================================================
# test_gds.py
# Files that stop the centroid and ring checks
# ==============================================================================
import random

import klayout.db as kdb
import pytest

from brequa import cli
from brequa.verify import centroid, ring

CHECKS = [("centroid", centroid), ("ring", ring)]


def run(check, *paths):
    lines = []
    status = check.run([str(path) for path in paths], out=lines.append)
    return status, lines


def layout_with(path, *names):
    layout = kdb.Layout()
    for name in names:
        layout.create_cell(name)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("label, check", CHECKS)
def test_missing_file(tmp_path, label, check):
    path = tmp_path / "none.gds"
    assert run(check, path) == (1, [f"{label}: FAIL {path}: no such file",
                                    f"{label}: FAIL (1 of 1 cell)"])


@pytest.mark.parametrize("label, check", CHECKS)
def test_garbled_file(tmp_path, label, check):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    status, lines = run(check, path)
    assert status == 1
    assert lines[0].startswith(f"{label}: FAIL {path}: not a readable GDS")
    assert lines[-1] == f"{label}: FAIL (1 of 1 cell)"


@pytest.mark.parametrize("label, check", CHECKS)
def test_no_top_cell_and_two(tmp_path, label, check):
    empty = layout_with(tmp_path / "empty.gds")
    two = layout_with(tmp_path / "two.gds", "one", "two")
    status, lines = run(check, empty, two)
    assert status == 1
    assert lines == [f"{label}: FAIL {empty}: no top cell",
                     f"{label}: FAIL {two}: 2 top cells (one, two)",
                     f"{label}: FAIL (2 of 2 cells)"]


@pytest.mark.parametrize("label, check", CHECKS)
def test_command_needs_a_file(capsys, label, check):
    with pytest.raises(SystemExit) as stop:
        cli.main([label])
    assert stop.value.code == 2
    assert "the following arguments are required: GDS" in capsys.readouterr().err
