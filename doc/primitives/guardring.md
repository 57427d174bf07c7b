# guardring: p-tap, n-well and deep n-well rings

## 1. Design

Every Brequa primitive sits in a closed tap ring. The rings are drawn by
`brequa/primitives/guardring.py`, which other generators call through `enclose()` and which builds
cases of its own. Three kinds are drawn:

| kind | ring | drawn around |
|---|---|---|
| `ptap` | p+ tap under psdm, on the substrate | `nfet_01v8_lvt` or `nfet_03v3_nvt` |
| `nwell` | n+ tap under nsdm, with one n-well over the ring and all it encloses | `pfet_01v8_lvt` |
| `dnw` | a p-tap ring in a p-well isolated by deep n-well, closed by an n-well ring with an n+ tap ring in it | `nfet_01v8_lvt` |

A ring on its own is a set of wires to LVS, and signoff refuses a cell whose schematic holds no
device. Every ring case therefore holds one multi-finger device wired to pins, whose body is the
ring, which also proves the body tie. A case TOML gives `primitive = "guardring"` and the
parameters below.

| parameter | meaning | range |
|---|---|---|
| `kind` | `ptap`, `nwell` or `dnw` | these three |
| `device` | the device inside, as the table above allows | |
| `w_um`, `l_um` | W and L of one finger | the device's model range, as for the pair |
| `fingers` | fingers of the device | 1 to 64 |
| `contact_rows` | rows of licons and mcons across the ring; may be left out, default 1 | 1 to 4 |
| `ring_w_um` | width of the ring's tap, li1 and met1; may be left out, default the least width that holds the contact rows | that least width to 5.0 um |

The least width is the rows of mcons with met1.5 (0.06 um) on both sides. The licon rows, at a
smaller pitch, fit in the same width. One row gives 0.29 um, two 0.65 um, three 1.01 um and four
1.37 um. A ring wider than that keeps its rows in the middle.

The cell name carries every parameter:
`guardring_<kind>_<tag>_w<W>_l<L>_nf<fingers>`, with `_c<rows>` added for more than one contact
row and `_rw<width>` when `ring_w_um` is given, for example
`guardring_dnw_nlvt_w2p0_l0p5_nf4_c2_rw1p0`.

## 2. Ports

The ports of the ring cases and the metal that carries each of them are listed below. The
subcircuit's port order is `d g s b`, and `d g s b nw` for the deep n-well kind.

| port | layer | function |
|---|---|---|
| `d` | met3 track below the device | drain |
| `g` | met1 bar above the device | gate, every finger contacted on one poly bar |
| `s` | met3 track below the drain track | source |
| `b` | met1 on all four sides of the body ring | body: the substrate (`ptap`), the n-well (`nwell`), or the isolated p-well (`dnw`) |
| `nw` | met1 on all four sides of the n-tap ring | the n-well ring and the deep n-well (`dnw` only) |

In the deep n-well kind `b` belongs to the enclosed nfet alone. Magic's extraction of
`guardring_dnw_nlvt_w1p0_l0p5_nf2` (`signoff extract` with a scratch configuration, work tree on
top of commit 4f8a266) gives `b` and `nw` as two nets, with both device bodies on `b`. The two are
joined only by a capacitance. Neither touches the substrate, which is a node of its own in the
netlist (`untied_substrate`, tied to node 0 through 1 mOhm). The n-well
kind has that node too, while the p-tap kind has none, because there `b` is the substrate
(`tests/test_guardring.py` reads this from the extraction of every ring case). A user ties `nw` to a
supply at least as high as `b` and the substrate, so that both junctions of the deep n-well stay
reverse biased.

## 3. Structure

### 3.1 The ring

- Tap, li1 and met1 are drawn as the same four rectangles: the top and bottom sides span the full
  outer width, and the left and right sides lie between them.
- The implant covers the ring 0.125 um past both of its edges (nsd.5b, psd.5b).
- Along the top and bottom sides the licons sit at their least pitch with licon.7 (0.12 um) at the
  corners, and the mcons with met1.5. The side columns stop one cut space short of the corner
  rows. Across the ring the contact rows are centred.
- The inner edge lies 0.3 um clear of every shape of the core, implants included, and at least
  difftap.3 (0.27 um) from the core's diffusion, or difftap.15b (0.37 um) under hvi.
- For the native device, hvi covers the ring and all it holds, 0.18 um past the ring's outer edge
  (difftap.22).

### 3.2 The n-well kind

The n-well is one rectangle, 0.18 um past the n-tap's outer edge (difftap.10). It holds the pfet
and its p+ diffusion (difftap.8).

### 3.3 The deep n-well kind

From the device outward, the deep n-well kind is built as follows:

1. The nfet, and the p-tap ring (`b`) around it as in the p-tap kind.
2. The hole of the n-well ring, 0.13 um past the p-tap ring (difftap.11). Inside the hole,
   over the deep n-well, is the isolated p-well.
3. The deep n-well, 1.03 um past the hole's edge (nwell.6).
4. The n-well ring, from the hole's edge to 0.4 um past the deep n-well's edge (nwell.5). Its
   width is 1.43 um, or the ring's width plus 2 x 0.18 um where that is more (difftap.10).
5. The n+ tap ring (`nw`) in the middle of the n-well ring, of the same width and contact rows as
   the p-tap ring.

The picture below shows `guardring_dnw_nlvt_w1p0_l0p5_nf2` in the kit's KLayout colours. It was
drawn by `python scripts/picture.py build/gds/guardring_dnw_nlvt_w1p0_l0p5_nf2.gds
doc/primitives/guardring_dnw.png` from the work tree on top of commit 4f8a266. From the outside in
it shows the n-well ring with the `nw` tap ring in it, the deep n-well's edge under the n-well
ring, the `b` p-tap ring and the two-finger nfet with its gate bar above and its `d` and `s`
tracks below.

![guardring_dnw_nlvt_w1p0_l0p5_nf2](guardring_dnw.png)

The rules that the generator takes from the kit's rule deck are listed below. Each one is named at
its value in `brequa/tech.py`.

| rule | value | where it applies |
|---|---:|---|
| nwell.1 | 0.84 um | least width of the n-well ring |
| nwell.5 | 0.4 um | n-well past the deep n-well's outer edge |
| nwell.6 | 1.03 um | deep n-well past the inner edge of the n-well ring |
| dnwell.2 | 3.0 um | least width of the deep n-well |
| difftap.10 | 0.18 um | n-well past the n+ tap |
| difftap.11 | 0.13 um | p+ tap to n-well |

difftap.9 (n+ diffusion to n-well, 0.34 um) needs no value of its own, because the p-tap ring lies
between the nfet and the n-well: the gap is at least 0.27 + 0.29 + 0.13 = 0.69 um.

The two deep n-well cases measure as below, read from their GDS with klayout.db (work tree on top
of commit 4f8a266).

| cell | outline (um) | deep n-well (um) |
|---|---|---|
| `guardring_dnw_nlvt_w1p0_l0p5_nf2` | 6.47 x 7.49 | 5.67 x 6.69 |
| `guardring_dnw_nlvt_w2p0_l0p5_nf4_c2_rw1p0` | 9.45 x 9.91 | 8.65 x 9.11 |

### 3.4 The device in a ring case

The device is one row of fingers on shared diffusion, with the source on both outer regions when
the finger count is even. Its gate bar lies above the row, 0.34 um from the diffusion (poly.8,
poly.2, licon.14, licon.9), and a bar over a single finger under 0.33 um long is widened to
0.33 um for its contact (licon.8a). The drain and source reach their met3 tracks below the row
through met1 straps, via1, met2 straps and via2, as in the pair.

### 3.5 Rings around other primitives

`enclose(cell, kind, net, well_net, width, contact_rows, hvi)` draws a ring of any kind around all
that a cell holds so far, pins its met1 sides and returns the ring's inner edge, up to which a
core's li1 may be carried onto the ring. The pair calls it with the p-tap kind for the nfets and
the n-well kind for the pfet, and carries its dummies' gate bars onto the ring in li1. Moving the
pair onto `enclose()` left every pair cell exactly as it was: the shapes, pins, devices and
netlist comments of all 17 pair cases were compared before and after (work tree on top of
4f8a266).

### 3.6 Tap reach

Before it draws a ring, `enclose()` checks that every diffusion of the core lies within 14.915 um
of the ring's innermost licon row, which is how far Magic's latch-up rules LU.2, LU.2.1 and LU.3
grow a tap's licons. A core that breaks it is refused with the distance. The tests hold a
diffusion exactly at the limit (pass) and one grid step past it (fail), for one and two contact
rows, and a deep and a shallow diffusion in both orders. The edge was confirmed with Magic's DRC
on built cells, as section 3.3 of `doc/primitives/mirror.md` describes. No case of this page
comes near it: the deepest diffusion of any case before the mirror was 7.31 um from the ring's
inner edge, in the native input pair.

## 4. Checks

The ring check (`brequa ring`, `doc/checks/ring.md`) reads every built layout and proves each
ring closed in tap, li1 and met1, contacted on every side, around every diffusion, and for the
well kinds, the n-well over the tap and over the deep n-well's edge all round.

The `[[fault]]` entry `ring_cut` (`tests/faults/ring_cut.patch`) leaves out the right side of every
tap ring, with its contacts. On a patched copy of the work tree on top of 4f8a266,
`signoff run signoff/primitives.toml --only drc,lvs` gave:

- drc: all 24 cells pass, so the open ring is legal to both rule decks.
- lvs: the 7 ring cases pass, because the three remaining sides are still one net. The 17 pair
  cells fail, because the li1 of each pair's right-hand dummies reached the ring only on its
  right side, so those dummies' gates are left floating.

Only the ring check catches the open ring in every cell.

## 5. Special cases

### 5.1 One finger

A single finger has the source on its left and the drain on its right. Its gate bar is widened as
section 3.4 says. The case `guardring_ptap_nlvt_w0p42_l0p15_nf1` is the smallest cell that the
generator draws.

### 5.2 Bad input

An unknown kind, a device that the kind is not drawn around, a size with no model, a finger count
or contact row count out of range, a ring width under the least width for its contact rows, over
5.0 um or off the 5 nm grid, and a value of the wrong type are refused before anything is drawn.
`tests/test_guardring.py` and `tests/test_cli.py` hold a case on each side of each limit.

## 6. Cases and sign-off state

The cases are the seven `tests/cases/guardring_*.toml`: three p-tap rings (one of them around the
native device under hvi), two n-well rings and two deep n-well rings. `signoff run
signoff/primitives.toml` (signoff 1.6c), run by `.ci/run` on a clean clone of commit 2bd5f2b,
passed drc (the KLayout deck and Magic), lvs, pex and lef on all seven, and its faults check caught
`ring_cut`. `make ring` in the same run passed every ring of every cell. The area (signoff's
`CELL.area_um2`, the bounding box including implants and wells) and the wiring capacitance
(`CELL.wiring_fF`) from that run are listed below.

| cell | device | W x L (um), fingers | ring width (um), contact rows | area (um2) | wiring (fF) |
|---|---|---|---|---:|---:|
| guardring_ptap_nlvt_w1p0_l0p5_nf2 | nfet_01v8_lvt | 1 x 0.5, 2 | 0.29, 1 | 16.6 | 2.5 |
| guardring_ptap_nlvt_w0p42_l0p15_nf1 | nfet_01v8_lvt | 0.42 x 0.15, 1 | 0.29, 1 | 10.0 | 1.2 |
| guardring_ptap_nnvt_w1p0_l0p5_nf2_c2 | nfet_03v3_nvt | 1 x 0.5, 2 | 0.65, 2 | 24.1 | 2.6 |
| guardring_nwell_plvt_w1p0_l0p35_nf2 | pfet_01v8_lvt | 1 x 0.35, 2 | 0.29, 1 | 16.1 | 5.5 |
| guardring_nwell_plvt_w2p0_l0p5_nf4_c2 | pfet_01v8_lvt | 2 x 0.5, 4 | 0.65, 2 | 38.6 | 12.2 |
| guardring_dnw_nlvt_w1p0_l0p5_nf2 | nfet_01v8_lvt | 1 x 0.5, 2 | 0.29, 1 | 48.5 | 13.6 |
| guardring_dnw_nlvt_w2p0_l0p5_nf4_c2_rw1p0 | nfet_01v8_lvt | 2 x 0.5, 4 | 1.0, 2 | 93.6 | 29.9 |

The deep n-well kind costs about three times the area of the p-tap kind around the same device,
because nwell.5 and nwell.6 set an n-well ring 1.43 um wide outside the p-tap ring.

`signoff run signoff/primitives.toml` in `.ci/run` on a clean clone of commit ed783b1 (signoff
1.6c) passed drc, lvs, pex and lef on all seven cases, caught `ring_cut` and ended `SIGNOFF PASS`.
Its area and wiring figures agree with the table above to the digits printed, and the ring check
in its `make test` passed every ring of all 55 cells.
