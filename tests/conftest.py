# ==============================================================================
# conftest.py
# Import path and the shared extraction fixture
# ==============================================================================
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CONFIG = "signoff/primitives.toml"


@pytest.fixture(scope="module")
def extract(tmp_path_factory):
    """Magic's extraction of built cells by one `signoff extract`: cell -> netlist text."""
    def run(cells):
        if shutil.which("signoff") is None:
            pytest.fail("signoff is not on the PATH: the extraction cannot run")
        missing = [c for c in cells if not (ROOT / "build" / "gds" / f"{c}.gds").is_file()]
        if missing:
            pytest.fail(f"not built (run make): {', '.join(missing)}")
        out = tmp_path_factory.mktemp("extract")
        done = subprocess.run(["signoff", "extract", CONFIG, *cells,
                               "--out", str(out / "logs"), "--to", str(out / "cells")],
                              cwd=ROOT, capture_output=True, text=True, timeout=900)
        assert done.returncode == 0, done.stdout + done.stderr
        return {cell: (out / "cells" / f"{cell}.spice").read_text() for cell in cells}
    return run
