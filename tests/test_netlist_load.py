# ==============================================================================
# test_netlist_load.py
# Every case's generated netlist loads in ngspice with the kit's models
# ==============================================================================
"""A chip's deck includes a cell's netlist as the build writes it and instances it. Here each
built netlist is included with the kit's fet, resistor and capacitor models at tt 27 C and
instanced once, every port on a net of its own name, and ngspice must read it without an error.
SPICE instance names are not case-sensitive, so two devices of one cell whose names differ only
in case stop the read with "device already exists"."""
import pathlib
import re

import pytest

from brequa import cli, spice
from deckrun import built_spices, kit_header, run_deck

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests" / "cases").glob("*.toml"))
LOADED = "netlist loaded"


def load_deck(spice_path):
    """The deck that instances the one subcircuit of `spice_path` and, once ngspice has read
    it, prints LOADED and quits with status 0. ngspice runs no .control block of a circuit it
    could not read."""
    name, ports, _ = spice.read(pathlib.Path(spice_path).read_text())
    return ("* load " + name + "\n"
            + kit_header(spice_path, resistors=True, capacitors=True)
            + f"Xdut {' '.join(ports)} {name}\n"
            + f".control\necho {LOADED}\nquit 0\n.endc\n.end\n")


def load(spice_path, workdir):
    """ngspice's output for the deck; an error, or a run that never reached the control block,
    fails."""
    output = run_deck(load_deck(spice_path), workdir)
    found = re.findall(rf"^{LOADED}$", output, re.M)
    if len(found) != 1:
        raise RuntimeError(f"expected one '{LOADED}' line, found {len(found)}:\n{output[-2000:]}")
    return output


def case_cell(case):
    gen, kwargs = cli.load_case(str(case))
    return gen(**kwargs)


# ------------------------------------------------------------------------------
# Every case
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_case_netlist_loads(case, tmp_path):
    """The built netlist is the one the generator writes now, and ngspice reads it."""
    cell = case_cell(case)
    path, = built_spices(ROOT, [cell.name])
    assert path.read_text() == cell.spice_text(), f"{path}: stale; run make"
    load(path, tmp_path)


# ------------------------------------------------------------------------------
# Arrays of more outputs than any case has
# ------------------------------------------------------------------------------
# The generators allow up to eight outputs; the cases reach four at most, and no case has a
# mirror of four outputs, whose fourth output D once shared its names with the dummies.
WIDE = {
    "mirror_4_outputs": dict(primitive="mirror", device="nfet_01v8_lvt", w_um=1.0, l_um=1.0,
                             ratios=[1, 1, 1, 1, 1], fingers=4, dummies=1),
    "mirror_8_outputs": dict(primitive="mirror", device="pfet_01v8_lvt", w_um=1.0, l_um=0.5,
                             ratios=[1] * 9, fingers=4, dummies=1),
    "cascoded_4_outputs": dict(primitive="mirror", device="nfet_01v8_lvt", w_um=1.0, l_um=1.0,
                               ratios=[1, 1, 1, 1, 1], fingers=4, dummies=1, cascode_w_um=1.0,
                               cascode_l_um=0.5, bias="device", bias_w_um=1.0, bias_l_um=2.0,
                               bias_fingers=2),
    "resarray_8_outputs": dict(primitive="resarray", device="res_xhigh_po", w_um=0.69,
                               l_um=3.0, units=[2] * 8, dummies=1),
    "mimarray_8_capacitors": dict(primitive="mimarray", device="cap_mim_m3_1", unit_um=3.0,
                                  units=[2] * 8, columns=4, shared_top=True, dummy_net="dum"),
}


@pytest.mark.parametrize("name", WIDE)
def test_wide_array_netlist_loads(name, tmp_path):
    gen, kwargs = cli.case_arguments(WIDE[name])
    cell = gen(**kwargs)
    path = tmp_path / f"{cell.name}.spice"
    path.write_text(cell.spice_text())
    load(path, tmp_path / "run")


# ------------------------------------------------------------------------------
# The loader
# ------------------------------------------------------------------------------

RES = "sky130_fd_pr__res_xhigh_po_0p69"


def netlist(tmp_path, *names):
    """A resistor netlist whose devices bear `names`, each between ports p and q."""
    lines = [".subckt t_load p q b"] + [f"X{n} p q b {RES} l=8" for n in names] + [".ends t_load"]
    path = tmp_path / "t_load.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_distinct_names_load(tmp_path):
    assert LOADED in load(netlist(tmp_path, "Rd1", "Rdum1"), tmp_path / "run")


@pytest.mark.parametrize("names", [("Rd1", "RD1"), ("RD1", "Rd1"), ("Rd1", "Rd1")])
def test_names_equal_but_for_case_fail(names, tmp_path):
    with pytest.raises(RuntimeError, match="device already exists"):
        load(netlist(tmp_path, *names), tmp_path / "run")


def test_unknown_model_fails(tmp_path):
    path = tmp_path / "t_load.spice"
    path.write_text(".subckt t_load p q b\nXa1 p q b b nokit_nfet w=1 l=1\n.ends t_load\n")
    with pytest.raises(RuntimeError):
        load(path, tmp_path / "run")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "t_load.spice"
    path.write_text(".subckt t_load p q\nXa1 p q\n")
    with pytest.raises(ValueError):
        load(path, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        built_spices(tmp_path, ["nokit_cell"])
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "nokit_cell.spice", tmp_path / "run")
