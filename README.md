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

TBD: filled in from make bench
