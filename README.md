# Brequa

Brequa is a Python library of SKY130 analog layout primitives for a 1.0 V supply, built from
`nfet_01v8_lvt`, `pfet_01v8_lvt` (L >= 0.35 um) and the native `nfet_03v3_nvt`. Layouts are
drawn with gdstk and read back with klayout.db.

## 1. Primitives

Release 1 holds six primitives: the common-centroid differential pair, the ratioed current mirror
with its low-voltage cascoded form, the resistor array, the capacitor array, the transmission gate
and the guard ring. `doc/primitives/index.md` lists them with their pages, generators, cases,
locked rows and measured figures, and each page under `doc/primitives/` is the datasheet of one
primitive.

Release 2, the residue amplifier, has begun: the gm/ID tables and their reader (`doc/gmid.md`),
the budget (`doc/ota/budget.md`) and the device sizing at the 15 conditions
(`blocks/ota/size.py`, `blocks/ota/sizing.toml`, `doc/ota/sizing.md`), which names the primitive
cell that holds each device and passive, and the input noise estimate (`blocks/ota/noise.py`).
No amplifier netlist or layout exists yet.

Each primitive writes the three files listed below.

| file | what it is |
| --- | --- |
| `CELL.gds` | the layout |
| `CELL.spice` | the subcircuit that LVS compares the layout against, and that a chip's deck includes |
| `CELL.lef` | the abstract view for placement and routing |

No two instance names of one cell differ only in case, since SPICE reads them as one name:
`brequa/cell.py` refuses a device so named. `tests/test_netlist_load.py` loads the netlist of every
case in ngspice with the kit's models at tt 27 C.

## 2. Set-up and use

    make
    make test

`make` creates `.venv` from `pyproject.toml` and builds every case in `tests/cases/` into `build/`
(`build/gds/`, `build/spice/`, `build/lef/`). The build times of the whole suite and of each case
are given in section 4 of `doc/primitives/index.md`. `make` also sweeps the gm/ID tables of the
three devices at the 15 conditions into `build/gmid/`, at most `GMID_JOBS` ngspice runs at once
(default 2), and sweeps again only a table that is missing or stale. On two cores the whole set
takes about two minutes. `doc/gmid.md` describes the tables and their reader, `brequa.gmid`. `make test` runs pytest, then the centroid
check on every pair, mirror, resistor array and capacitor array layout (the transmission gate has no
matched devices) and the ring check on every built layout, then the sign-off, then prints the
pending list. The build and the checks run the package from this folder's own source (`python -m
brequa.cli`), so that a copy of the project, as signoff makes for a `[[fault]]`, builds and checks
its own code. `make score` draws seeded random parameter sets over the six families, builds them,
checks them with signoff's drc, lvs, pex and lef and the own checks, and prints a score. It is not a
gate and CI does not run it (section 3 of `doc/primitives/index.md`). A drawn set that fails and is
left open stands in `tests/misses/`, and `make test` prints that list without failing on it.

The project's own checks read each layout with klayout.db alone:

- the centroid check (`doc/checks/centroid.md`), run alone by `make centroid` or as
  `brequa centroid GDS...`, fails any group of matched devices whose centroids are one grid step
  (5 nm) or more apart;
- the ring check (`doc/checks/ring.md`), run alone by `make ring` or as `brequa ring GDS...`,
  fails any cell whose tap rings are not closed loops of tap, li1 and met1 around its devices.

## 3. Sign-off

The project needs the machine's command `signoff` on the PATH (`signoff help` tells how it works).
`make test` runs `signoff run signoff/primitives.toml` and fails when it exits non-zero. Only a run
whose last line is `SIGNOFF PASS` is signed off. What is not met or not built yet stands in
`signoff/pending`, one row each, and `make test` prints those rows.

The locked `signoff/primitives.limits.toml` gives `pair_offset` for the pair, `nmirror_ratio`,
`pmirror_ratio` and `cascode_headroom` for the mirrors, `res_ratio` and `res_ratio_sys` for the
resistor array, `mim_ratio` and `mim_ratio_sys` for the capacitor array, and `tgate_ron` and
`tgate_pedestal` for the switch. The project's own row `pair_dummy_offset` in
`signoff/primitives.toml` holds the nominal offset of a native one-gate pair, whose end dummies
lie next to its drains (`doc/primitives/diffpair.md` section 5.2).

State at commit ed783b1, from `signoff run signoff/primitives.toml` (signoff 1.6c) in `.ci/run`
on a clean clone: drc, lvs, pex and lef pass on all fifty-five cases, all four `[[fault]]` entries
are caught, and every row is met. The run ends `SIGNOFF PASS`. In that clone there is no
`../shared/lock`, so its lock item is not applicable. `signoff/pending` still holds the rows of
release 2 and the project's own `todo:` rows, so no release is cut. Section 1 of
`doc/primitives/index.md` gives each row's measured figure with its worst condition and its cell,
and section 2 the cases and the faults.

signoff's drc runs the kit's `sky130A_mr.drc` and Magic's full rule style. Neither holds licon.15
(npc past a poly contact by 0.1 um): `sky130A_mr.drc` checks npc around poly contacts only inside
areaid.core, and Magic ignores npc when it reads a GDS. The kit's `sky130A.lydrc` holds the rule.
`tests/test_npc.py` checks it on every case's built layout with klayout.db.

Also needed: python3 >= 3.11 with venv, and ngspice, Magic, netgen and KLayout as `signoff` uses
them, and `$PDK_ROOT` holding `sky130A`.
