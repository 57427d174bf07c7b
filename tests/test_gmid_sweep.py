# ==============================================================================
# test_gmid_sweep.py
# gm/ID sweep: raw files, staleness, failed runs
# ==============================================================================
import json
import os
import shutil

import numpy as np
import pytest

from brequa.gmid import raw, sweep, table
from brequa.gmid.raw import RawError
from brequa.gmid.sweep import SweepError

NFET = "nfet_01v8_lvt"


def write_raw(path, vectors, flags="real", points=None, count=None, extra=b""):
    """A binary raw file as ngspice writes one."""
    names = list(vectors)
    length = len(next(iter(vectors.values())))
    head = ["Title: test", "Date: today", "Plotname: DC transfer characteristic",
            f"Flags: {flags}", f"No. Variables: {len(names) if count is None else count}",
            f"No. Points: {length if points is None else points}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body + extra)
    return path


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def test_a_raw_file_reads_back(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"v(g)": [0.0, 0.5, 1.0], "i(vd)": [1e-9, 2e-6, 3e-5]})
    vectors = raw.read(path, points=3)
    assert list(vectors) == ["v(g)", "i(vd)"]
    assert vectors["i(vd)"].tolist() == [1e-9, 2e-6, 3e-5]


@pytest.mark.parametrize("kind, message", [
    ("complex", "expected real data"),
    ("short", "data bytes, expected"),
    ("long", "data bytes, expected"),
    ("wrong_count", "variables listed, header says 3"),
    ("points", "2 points, expected 5"),
    ("no_binary", "no 'Binary:' section"),
    ("garbled_variable", "cannot parse variable line"),
    ("no_flags", "no 'Flags:' line")])
def test_a_garbled_raw_file_fails(tmp_path, kind, message):
    vectors = {"v(g)": [0.0, 1.0], "v(d)": [0.5, 0.5]}
    path = tmp_path / "a.raw"
    if kind == "complex":
        write_raw(path, vectors, flags="complex")
    elif kind == "short":
        write_raw(path, vectors, points=3)
    elif kind == "long":
        write_raw(path, vectors, extra=b"\0" * 8)
    elif kind == "wrong_count":
        write_raw(path, vectors, count=3)
    elif kind == "points":
        write_raw(path, vectors)
    elif kind == "no_binary":
        path.write_bytes(b"Title: test\nFlags: real\n")
    elif kind == "garbled_variable":
        write_raw(path, vectors)
        path.write_bytes(path.read_bytes().replace(b"\t1\tv(d)", b"\tx\tv(d)"))
    elif kind == "no_flags":
        write_raw(path, vectors)
        path.write_bytes(path.read_bytes().replace(b"Flags: real\n", b""))
    with pytest.raises(RawError, match=message):
        raw.read(path, points=5 if kind == "points" else None)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        raw.read(tmp_path / "none.raw")


# ------------------------------------------------------------------------------
# Collecting a run
# ------------------------------------------------------------------------------

def fake_run(workdir, device=NFET, shift_g=0.0, drop=None):
    """Raw files as the sweep's deck writes them, every instance value set to 1."""
    spec = sweep.DEVICES[device]
    axes = sweep.grid(spec)
    vgs, vds = np.meshgrid(axes["vgs"], axes["vds"])
    for k, vsb in enumerate(axes["vsb"]):
        vectors = {"v(v-sweep)": spec.polarity * vgs.ravel(),
                   "v(g)": spec.polarity * (vgs.ravel() + shift_g),
                   "v(d)": spec.polarity * vds.ravel(),
                   "v(b)": np.full(vgs.size, -spec.polarity * vsb)}
        for m in range(len(spec.geometries)):
            for name in sweep.SAVED:
                key = f"@{sweep.instance(spec, m)}[{name}]"
                if name == "vgs":
                    vectors[key] = vgs.ravel()
                elif name == "vds":
                    vectors[key] = vds.ravel()
                else:
                    vectors[key] = np.ones(vgs.size)
        if drop:
            del vectors[drop]
        write_raw(workdir / f"vsb{k}.raw", vectors)


def test_a_run_is_collected_in_grid_order(tmp_path):
    fake_run(tmp_path)
    data = sweep.collect(NFET, tmp_path)
    axes = sweep.grid(sweep.DEVICES[NFET])
    assert data.shape == (10, len(axes["vsb"]), len(axes["vds"]), len(axes["vgs"]),
                          len(sweep.QUANTITIES))
    q = sweep.QUANTITIES
    # cgg adds cgso, cgdo and cgbo; cgs and cgd flip the intrinsic sign
    assert data[0, 0, 0, 0, q.index("cgg")] == 4
    assert data[0, 0, 0, 0, q.index("cgs")] == 0
    assert data[0, 0, 0, 0, q.index("cdd")] == 3


def test_a_run_off_the_grid_fails(tmp_path):
    fake_run(tmp_path, shift_g=0.001)
    with pytest.raises(SweepError, match=r"v\(g\) does not follow the grid"):
        sweep.collect(NFET, tmp_path)


def test_a_run_without_a_vector_fails(tmp_path):
    spec = sweep.DEVICES[NFET]
    fake_run(tmp_path, drop=f"@{sweep.instance(spec, 3)}[gm]")
    with pytest.raises(SweepError, match=r"no vector @m.xm3.*\[gm\]"):
        sweep.collect(NFET, tmp_path)


def test_a_run_without_its_raw_file_fails(tmp_path):
    fake_run(tmp_path)
    (tmp_path / "vsb2.raw").unlink()
    with pytest.raises(RawError, match="vsb2.raw: cannot read"):
        sweep.collect(NFET, tmp_path)


# ------------------------------------------------------------------------------
# Sweeping
# ------------------------------------------------------------------------------

def test_one_table_sweeps_and_is_then_up_to_date(tmp_path):
    path = sweep.sweep(NFET, "tt", 27, tmp_path)
    assert not sweep.stale(NFET, "tt", 27, tmp_path)
    assert sweep.stale(NFET, "tt", -40, tmp_path)
    assert not list((tmp_path / "run" / path.stem).glob("*.raw"))
    meta = table.Table(path).meta
    assert meta["kit"]["sky130_fd_pr"] and meta["model_files"]["models_fet.spice"]
    assert meta["vgs_v"] == [-0.25, 1.0, 0.025]


def test_a_table_of_other_settings_is_stale(tmp_path):
    source = table.ROOT / "nfet_01v8_lvt_tt_27.npz"
    if not source.is_file():
        pytest.fail("gm/ID tables not built (run make)")
    shutil.copy(source, tmp_path)
    assert not sweep.stale(NFET, "tt", 27, tmp_path)
    with np.load(tmp_path / source.name) as npz:
        arrays = {key: npz[key] for key in npz.files}
    meta = json.loads(str(arrays["meta"]))
    meta["kit"]["sky130_fd_pr"] = "0" * 40
    arrays["meta"] = json.dumps(meta)
    np.savez(tmp_path / source.name, **arrays)
    assert sweep.stale(NFET, "tt", 27, tmp_path)
    (tmp_path / source.name).write_bytes(b"garbled")
    assert sweep.stale(NFET, "tt", 27, tmp_path)


@pytest.mark.parametrize("jobs", [0, (os.cpu_count() or 1) + 1])
def test_more_runs_than_cores_or_none_fail(tmp_path, jobs):
    with pytest.raises(SweepError, match=f"jobs = {jobs}: must be 1 to"):
        sweep.sweep_all(tmp_path, jobs)


def test_an_unknown_condition_fails_before_any_run(tmp_path):
    with pytest.raises(SweepError, match="corner 'xx' is not swept"):
        sweep.sweep_all(tmp_path, 1, corners=["tt", "xx"])
    assert not list(tmp_path.glob("*.npz"))


def test_a_failed_run_writes_no_table(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "deck", lambda *args: "garbled\nxm1 d g\n.end\n")
    lines = []
    with pytest.raises(SweepError, match="1 of 1 sweeps failed"):
        sweep.sweep_all(tmp_path, 1, devices=[NFET], corners=["tt"], temps_c=[27],
                        log=lines.append)
    assert any("error: nfet_01v8_lvt_tt_27" in line for line in lines)
    assert not list(tmp_path.glob("*.npz"))


def test_a_kit_that_is_not_there_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SweepError, match="kit model files not found"):
        sweep.settings(NFET, "tt", 27)
    with pytest.raises(SweepError, match="cannot read the kit's version"):
        sweep.kit_version()


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SweepError, match="ngspice is not on the PATH"):
        sweep.run_ngspice("title\n.end\n", tmp_path / "run")
