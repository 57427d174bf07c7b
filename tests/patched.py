# ==============================================================================
# patched.py
# Cases built from a copy of the package with a deliberate test bug applied
# ==============================================================================
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def patched_builds(tmp_path, fault, cases):
    """Build cases from a copy of the package with tests/faults/FAULT.patch applied; returns
    the GDS written, by name."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "brequa", copy / "brequa", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    paths = [str(ROOT / "tests" / "cases" / f"{case}.toml") for case in cases]
    run = subprocess.run([sys.executable, "-m", "brequa.cli", "build", *paths, "--out", "out"],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return sorted((copy / "out" / "gds").glob("*.gds"))


def patched_build(tmp_path, fault, case):
    return patched_builds(tmp_path, fault, [case])[0]
