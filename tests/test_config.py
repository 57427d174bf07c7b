"""signoff/primitives.toml lists exactly the cells that tests/cases/ builds."""
import pathlib
import tomllib

from brequa import cli

ROOT = pathlib.Path(__file__).resolve().parent.parent


def case_cells():
    cells = []
    for case in sorted((ROOT / "tests" / "cases").glob("*.toml")):
        gen, kw = cli.load_case(str(case))
        cells.append(gen(**kw).name)
    return cells


def test_library_cells_equal_cases():
    cfg = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    listed = cfg["library"]["cells"]
    cells = case_cells()
    assert len(cells) >= 3
    assert len(set(cells)) == len(cells), "two cases give one cell name"
    assert sorted(listed) == sorted(cells)
