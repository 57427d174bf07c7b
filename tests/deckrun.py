# ==============================================================================
# deckrun.py
# Bench decks run directly in ngspice
# ==============================================================================
import math
import os
import pathlib
import re
import subprocess

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"


def kit_header(*cell_spices, resistors=False, capacitors=False):
    """tt 27 C at 1.0 V, mismatch switched off, the cells' schematics included; with resistors,
    the poly resistors too, their fixed-width cells coming from the typical rescap file; with
    capacitors, the MIM capacitors."""
    files = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom",
             "models_global", "models_fet"]
    if resistors:
        files += ["models_resistors"]
    if resistors or capacitors:
        files += ["models_capacitors"]
    lines = [".param MC_MM_SWITCH = 0 MC_PR_SWITCH = 0",
             ".param corner_factor = 1 process_mc_factor = 1 mismatch_factor = 1"]
    lines += [f".include {KIT / 'continuous' / name}.spice" for name in files]
    if resistors:
        lines += [f".include {KIT / 'rescap' / 'res_typical__cap_typical.spice'}"]
    lines += [f".include {path}" for path in cell_spices]
    lines += [".temp 27", ".param vdd = 1.0"]
    return "\n".join(lines) + "\n"


def with_header(text, *cell_spices, resistors=False, capacitors=False):
    """The deck with the kit and the cells placed under its title line."""
    title, rest = text.split("\n", 1)
    header = kit_header(*cell_spices, resistors=resistors, capacitors=capacitors)
    return title + "\n" + header + rest


def set_param(text, name, value, default="0"):
    """The deck with its one line `.param NAME = DEFAULT` set to value; a deck without exactly
    one such line, or whose default is another, is an error, so a planted value can never be
    left in the deck that signoff runs."""
    text, count = re.subn(rf"^\.param {re.escape(name)}\s*=\s*{re.escape(default)}\s*$",
                          f".param {name} = {value!r}", text, flags=re.M)
    if count != 1:
        raise ValueError(f"expected one '.param {name} = {default}' line, found {count}")
    return text


def built_spices(root, cells):
    """The built schematic of each cell, refused when one is missing."""
    spices = [pathlib.Path(root) / "build" / "spice" / f"{cell}.spice" for cell in cells]
    for path in spices:
        if not path.is_file():
            raise FileNotFoundError(f"{path}: not built; run make first")
    return spices


# ngspice notes on stderr that a clean run may give: its operating point found by gmin
# stepping, which then completed
GMIN_NOTES = ("Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed")


def run_deck(text, workdir):
    """Run one deck in ngspice batch mode on one thread and return its stdout.

    A clean run writes nothing else to stderr, so any other text there fails the run. ngspice
    writes its errors there, and also its note on a source left without a value, after which
    it still prints a figure."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (workdir / "run.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, env=env,
                          capture_output=True, text=True, timeout=120)
    return judged(proc.returncode, proc.stdout, proc.stderr)


def judged(returncode, stdout, stderr):
    """The run's stdout, or RuntimeError for a non-zero exit, an error in stdout, or any
    stderr line other than the gmin-stepping notes, each matched whole."""
    unexpected = [line for line in stderr.splitlines() if line.strip() and line not in GMIN_NOTES]
    if returncode != 0 or unexpected or re.search(r"error", stdout, re.I):
        raise RuntimeError(f"ngspice failed (exit {returncode}):\n{stderr}{stdout[-2000:]}")
    return stdout


def figure(output, name):
    """The one `name = value` figure of a run; anything else is an error."""
    found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", output, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = ' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[0]!r} is not finite")
    return value
