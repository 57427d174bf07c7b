# Brequa

Brequa is a Python library of SKY130 analog layout primitives for a 1.0 V supply, built from
`nfet_01v8_lvt`, `pfet_01v8_lvt` (L >= 0.35 um) and the native `nfet_03v3_nvt`. Layouts are
drawn with gdstk and read back with klayout.db.

Release 1 so far holds one primitive: the ABBA differential pair in `nfet_01v8_lvt` inside a
closed p-tap ring. Each primitive writes three files:

| file | what it is |
| --- | --- |
| `CELL.gds` | the layout |
| `CELL.spice` | the subcircuit that LVS compares the layout against |
| `CELL.lef` | the abstract view for placement and routing |

## Set-up and use

    make
    make test

`make` creates `.venv` from `pyproject.toml` and builds every case in `tests/cases/` into
`build/` (`build/gds/`, `build/spice/`, `build/lef/`). `make test` runs pytest, then the
sign-off, then prints the pending list.

## Sign-off

The project needs the machine's tested command `signoff` on the PATH (`signoff help` tells
how it works). `make test` runs `signoff run signoff/primitives.toml` and fails when it exits
non-zero. Only a last line `SIGNOFF PASS` is signed off. What is not met or not built yet
stands in `signoff/pending`, one row each, and `make test` prints those rows.

State now: drc, lvs, pex and lef pass on every case, and the run ends `SIGNOFF OPEN`, not
`SIGNOFF PASS`: signoff's spec check errors on an analog configuration with no `[[spec]]` row,
and the specification gives the primitives none. That item stands in `signoff/pending` as
`primitives:spec`, a row whose reason starts with `tool:`. Nothing is signed off yet.

Also needed: python3 >= 3.11 with venv, and ngspice, Magic, netgen and KLayout as `signoff`
uses them, and `$PDK_ROOT` holding `sky130A`.

## Build speed

Expected: well under a second a cell. `make bench` (scripts/bench_build.py) printed, on this
project's 8-core development machine:

Build time, 5 builds per case: `make bench`, commit b8e1863, Python 3.11.7, 8 cores.

| case | cell | best (ms) | median (ms) |
| --- | --- | ---: | ---: |
| diffpair_nlvt_w0p42_l0p15_nf2 | diffpair_nlvt_w0p42_l0p15_nf2_d1 | 4.9 | 5.2 |
| diffpair_nlvt_w1_l0p5_nf2 | diffpair_nlvt_w1p0_l0p5_nf2_d1 | 6.5 | 7.9 |
| diffpair_nlvt_w2_l0p35_nf4 | diffpair_nlvt_w2p0_l0p35_nf4_d2 | 15.6 | 15.7 |
| diffpair_nlvt_w5_l1_nf8 | diffpair_nlvt_w5p0_l1p0_nf8_d1 | 37.2 | 37.9 |

`.ci/run` prints each step's wall time on every landing; on a clean clone of commit 3f2d37a with an
empty HOME (8 cores) it printed build 27 s (the venv's install included) and test 12 s.
