# ring: every guard ring is a closed loop

## 1. Function

`brequa ring GDS...` reads each layout with klayout.db and confirms that every tap ring in it is a
closed rectangular loop of tap, li1 and met1, tied down by licons and mcons along all four sides,
of a known kind, and drawn around the cell's devices. It takes nothing from the generator. The
rings, their kinds and their contacts are found from the drawn layers alone, so a ring cut by one
grid step fails here even where DRC and LVS see nothing wrong. The code is `brequa/verify/ring.py`.

## 2. Method

### 2.1 Rings

The single top cell is flattened and the tap layer is merged. Every merged tap polygon must be a
ring, which here means exactly one polygon with exactly one hole. The check reads rectangular
frames only, so the hull and the hole must both be rectangles. A tap polygon with no hole (a ring
cut anywhere, even by one 5 nm grid step), with two or more holes, or of any other shape fails and
is named by its outer corners. A cell with no tap at all fails as having no ring.

The rings are numbered from the outermost to the innermost, by hull area and then by position
(lowest, then leftmost). The order of the shapes in the file therefore never changes the report.

### 2.2 Kinds

The kind of a ring is taken from its implant and its wells, as listed below. A ring that is not
wholly under exactly one of psdm and nsdm fails.

| kind | drawn as |
|---|---|
| `p-tap` | wholly under psdm, outside deep n-well |
| `p-tap (in deep n-well)` | wholly under psdm and wholly inside deep n-well, so it ties the isolated p-well |
| `n-well` | wholly under nsdm and wholly inside nwell |
| `deep n-well` | an n-tap ring whose n-well (the merged nwell polygon that holds it) overlaps dnwell |

An n-tap ring that is not wholly inside nwell fails, because the n-well must enclose the tap. A
p-tap ring that lies partly over deep n-well fails, because it is neither kind.

The n-well of a deep n-well ring must cover the edge of every dnwell polygon that it overlaps all
round. A band of one database unit on either side of every dnwell edge must lie inside that n-well.
A dnwell polygon that no n-tap ring's n-well overlaps fails as a deep n-well with no n-well ring
over its edge.

### 2.3 Metal

li1 restricted to the ring (li1 AND tap) must itself be one polygon with one hole, and so must met1
restricted to the ring. A ring whose met1 or li1 is cut while its tap is whole fails, and a ring
with no li1 or no met1 over it fails with the layer named.

### 2.4 Contacts along the sides

A ring has four sides. The bottom and top sides run across the full outer width, and the left and
right sides run between them. The cuts of a side are counted as follows:

- a licon counts when it lies inside the ring's tap and li1;
- an mcon counts when it lies inside the ring's li1 and met1;
- a cut belongs to every side that it overlaps, clipped to that side's length.

Every side must hold at least one licon and at least one mcon. Along the side's long axis, no
stretch may be left without a licon, nor without an mcon, for more than 1.0 um. The stretches from
each end of the side to its first and last cut count as well. The limit is the constant
`SIDE_GAP_MAX_UM`. It is about three licon pitches (0.34 um each), so that no part of a side hangs on
one distant contact. A stretch of exactly 1.0 um passes and 1.005 um fails.

### 2.5 Enclosure

The rings of a cell fall into groups. A ring whose outer edge lies inside another ring's hole
belongs to the group of the outermost such ring, and every other ring starts a group of its own.
Nested rings, such as the deep n-well ring and its p-tap ring, are one group, and the two rings of
a transmission gate, drawn side by side, are two groups. A device must lie inside the hole of every
ring of each group whose outermost ring's outer edge it overlaps. A device that overlaps no group
must lie inside the hole of every ring, so it is named by every ring. In a cell of one group, every
device must therefore lie inside the hole of every ring. Two other layers count as devices in the
same way as diff. They are listed below.

| device | drawn as |
|---|---|
| transistor | diff |
| resistor body | poly AND polyres |
| MIM capacitor | capm (89/44), the top plate of a `cap_mim_m3_1` unit |

A diff polygon, a body or a capm that lies partly outside the hole fails by its part outside. A
ring is always drawn around a device, so a cell with no diff, no resistor body and no capm fails.
Polyres over no poly, poly outside polyres and diff, and met3 with no capm over it are no device.

All lengths and areas are kept as integers in database units and printed as exact decimals.

## 3. Output

Each ring gets one line, then each miss gets one line that names its cause. The lines below were
printed by `make ring` (work tree on top of 4f8a266, with the ring cases built). They show the two
deep n-well cases, the pfet pair `tests/cases/diffpair_plvt_w2_l0p5_nf4.toml` and the native
cross-quad `tests/cases/diffpair_nnvt_w4_l0p5_nf8_r2.toml`.

```
guardring_dnw_nlvt_w1p0_l0p5_nf2 ring 1 deep n-well            outer 5.330 x 6.350 um  width 0.290 um  enclosed area 27.4075 um2  licon 15/15/16/16  mcon 15/15/15/15 -> pass
guardring_dnw_nlvt_w1p0_l0p5_nf2 ring 2 p-tap (in deep n-well) outer 3.350 x 4.370 um  width 0.290 um  enclosed area 10.4983 um2  licon 9/9/10/10  mcon 9/9/10/10 -> pass
guardring_dnw_nlvt_w2p0_l0p5_nf4_c2_rw1p0 ring 1 deep n-well            outer 9.020 x 9.480 um  width 1.000 um  enclosed area 52.5096 um2  licon 52/52/42/42  mcon 50/50/40/40 -> pass
guardring_dnw_nlvt_w2p0_l0p5_nf4_c2_rw1p0 ring 2 p-tap (in deep n-well) outer 6.330 x 6.790 um  width 1.000 um  enclosed area 20.7407 um2  licon 36/36/26/26  mcon 34/34/24/24 -> pass
diffpair_nnvt_w4p0_l0p5_nf8_d2_r2 ring 1 p-tap                  outer 12.540 x 15.520 um  width 0.290 um  enclosed area 178.6824 um2  licon 36/36/43/43  mcon 35/35/40/40 -> pass
diffpair_plvt_w2p0_l0p5_nf4_d1 ring 1 n-well                 outer 9.590 x 7.200 um  width 0.290 um  enclosed area 59.6462 um2  licon 28/28/18/18  mcon 26/26/17/17 -> pass
```

The fields of a ring's line are listed below.

| field | meaning |
|---|---|
| `ring N` | the ring's number, outermost first |
| kind | one of the four kinds of section 2.2, or `unknown` when the implant or the wells fail |
| `outer X x Y um` | the ring's outer width and height |
| `width W um` | the narrowest of the four sides |
| `enclosed area A um2` | the area of the hole, exact, with at least two decimals |
| `licon b/t/l/r`, `mcon b/t/l/r` | the cuts counted on the bottom, top, left and right sides |
| `-> pass`, `-> FAIL` | the ring's verdict |

A miss prints `ring: FAIL CELL ring N (x0, y0) to (x1, y1) um: CAUSE` for a ring, or
`ring: FAIL CELL: CAUSE` for a tap shape, a deep n-well or the cell. The last line is
`ring: PASS (N cells)`, or `ring: FAIL (K of N cells)` with exit status 1.

In that run all 24 built cells passed (`ring: PASS (24 cells)`). The pairs each drew one ring
0.29 um wide, a `p-tap` ring around the nfet and native pairs and an `n-well` ring around the
pfet pairs, and the ring cases drew the kinds that their cases name. On the 17 pair cells (work
tree on top of 4f8a266, before the ring cases were built), with the check's `longest_gap` read
from a separate Python session, the longest stretch without a cut on any side of any ring was
0.365 um.

The resistor arrays hold no diff, and before their bodies counted as devices each of them failed
with `no device diffusion (no diff drawn)`. In `make ring` on the work tree on top of commit
5bf123c, all 44 built cells passed (`ring: PASS (44 cells)`), and each of the nine resistor arrays
drew one `p-tap` ring 0.29 um wide around its bodies. The lines of the pairs, mirrors and ring
cases were the same as the check printed before the change on the same layouts.

The MIM arrays hold neither diff nor a resistor body, and before capm counted as a device each
of them failed with `no device (no diff, and no resistor body of poly under polyres)`. In
`make ring` on the work tree on top of commit 2bb0e97, all 50 built cells passed
(`ring: PASS (50 cells)`), and each of the six MIM arrays drew one `p-tap` ring 0.29 um wide
around its units. The lines of the other 44 cells were the same as the check printed before the
change on the same layouts.

The enclosed area of the inner ring of `guardring_dnw_nlvt_w1p0_l0p5_nf2` can be read from the
drawing. The p-tap ring's inner edge is its outer edge less the ring's width on each side, so the
hole measures (3.350 - 2 x 0.290) x (4.370 - 2 x 0.290) = 2.770 x 3.790 um = 10.4983 um2, as
printed.

## 4. Misses and inputs that stop the check

A check that cannot run fails the file, with the line `ring: FAIL FILE-OR-CELL: CAUSE`. The causes
of a miss and of a stopped check are listed below.

| cause | printed |
|---|---|
| the file is missing | `no such file` |
| KLayout cannot read it | `not a readable GDS (...)` |
| no top cell, or more than one | `no top cell`, `2 top cells (one, two)` |
| no tap in the cell | `no ring (no tap)` |
| a cut ring | `tap (x0, y0) to (x1, y1) um is open (no hole)` |
| two or more holes | `tap ... has 2 holes, not one` |
| not a rectangular frame | `tap ... is not a rectangular frame, which the check cannot judge` |
| a ring under both implants, or under neither | `tap under both psdm and nsdm`, `tap under neither psdm nor nsdm` |
| a ring partly outside its implant | `tap partly outside psdm` |
| an n-tap ring outside nwell | `n-tap ring not wholly inside nwell (the n-well must enclose the tap)` |
| a p-tap ring across a dnwell edge | `p-tap ring partly over deep n-well` |
| an n-well that leaves a dnwell edge open | `its n-well leaves the edge of deep n-well ... uncovered at ...` |
| a dnwell under no ring's n-well | `deep n-well ... has no n-well ring over its edge` |
| no li1 or met1 over the ring | `no li1 over the ring`, `no met1 over the ring` |
| a cut li1 or met1 loop | `met1 over the ring is not a closed loop (1 piece, 0 holes)` |
| a side with no cut | `top side: no licon inside tap and li1`, `top side: no mcon inside li1 and met1` |
| a long stretch without a cut | `bottom side: 1.005 um without licon (x = 0.000 to 1.005 um) > 1.0 um` |
| diff outside a ring | `diff (x0, y0) to (x1, y1) um lies outside the ring's hole` |
| a resistor body outside a ring | `resistor body (x0, y0) to (x1, y1) um lies outside the ring's hole` |
| a capm outside a ring | `capm (x0, y0) to (x1, y1) um lies outside the ring's hole` |
| no diff, no resistor body and no capm in the cell | `no device (no diff, no resistor body of poly under polyres, and no capm)` |

## 5. Tests

`tests/test_ring.py` draws small rings with klayout.db on the kit's layer numbers. The standard ring
has a 4.5 x 3.2 um hole, sides 0.29 um wide of tap, li1 and met1, its implant, a diff box inside
and a row of 0.17 um licons and mcons at a 0.34 um pitch on the centre line of each side. It holds
the cases below. The file runs in about 6 s.

| test | case | expected |
|---|---|---|
| `test_closed_ring_passes` | the standard ring | pass, the whole line compared |
| `test_tap_cut_by_one_grid_step` | a 5 nm gap in the tap of each side in turn | fail, open tap named |
| `test_metal_cut_over_whole_tap` | a 5 nm gap in met1, then in li1, tap whole | fail, layer named |
| `test_ring_with_no_metal` | no li1, then no met1, on the ring | fail, layer named |
| `test_met1_beside_the_mcons` | closed li1 and met1 loops that do not overlap | fail, no mcon on each of the four sides |
| `test_two_tap_holes`, `test_frame_that_is_not_rectangular` | a bar across the hole; a notch on the hull | fail, cause named |
| `test_two_rings_in_both_orders` | two nested rings written inner first and outer first, none, the inner or the outer cut | the same lines in both orders, the same ring named |
| `test_width_is_the_narrowest_side` | one side 0.25 um wide, on each side in turn | width 0.250 um |
| `test_side_with_no_cut` | no licon, then no mcon, on the top side | fail, side and cut named |
| `test_longest_stretch_without_a_cut` | a stretch of 1.0 and 1.005 um between cuts and at a side's end, at both ends of the side, for licon and mcon | 1.0 um passes, 1.005 um fails with its place |
| `test_diffusion_outside_the_ring`, `test_no_diffusion` | a second diff outside; no diff | fail, cause named |
| `test_rings_side_by_side_each_holding_a_device` | two rings side by side with a diff in each, written in both orders | pass |
| `test_device_between_rings_side_by_side` | a third diff between the two rings, in both orders | fail, named by both rings |
| `test_device_across_one_of_rings_side_by_side` | the left ring's diff reaching out over its right side, in both orders | fail, named by the left ring alone |
| `test_resistor_body_inside_the_ring` | a resistor's poly with its body under polyres in the hole, no diff | pass |
| `test_resistor_body_outside_the_ring` | a second body wholly outside the ring; one across the hole's right edge | fail, the body's part outside named |
| `test_no_resistor_body` | polyres alone, then poly alone, no diff | fail, no device |
| `test_capm_inside_the_ring` | a capm 2 x 1.2 um over its met3 plate in the hole, no diff | pass |
| `test_capm_outside_the_ring` | a second capm wholly outside the ring; one across the hole's right edge | fail, the capm's part outside named |
| `test_met3_alone_is_no_device` | a met3 plate with no capm, no diff | fail, no device |
| `test_no_tap` | diff and li1 only | fail, no ring |
| `test_ntap_ring_passes`, `test_ntap_ring_outside_nwell` | n-tap ring in nwell; nwell over half the ring | pass; fail |
| `test_ring_implant` | psdm and nsdm both over the ring; neither | fail, cause named |
| `test_deep_nwell_covered_all_round` | p-tap ring in dnwell inside an n-tap ring whose n-well frame covers the dnwell edge | pass, kinds `deep n-well` and `p-tap (in deep n-well)` |
| `test_deep_nwell_edge_uncovered` | the dnwell's right edge moved into the n-well frame's hole | fail, the open edge named |
| `test_deep_nwell_with_no_ring`, `test_ptap_ring_partly_over_deep_nwell` | dnwell with no n-tap ring; dnwell over part of a p-tap ring | fail, cause named |
| `test_enclosed_area_by_hand` | holes of 4.5 x 3.2 um and 4.505 x 3.195 um | 14.40 and 14.393475 um2, exact |
| `test_built_cases` | every case in `tests/cases` built into a temporary folder, the resistor and MIM arrays among them | pass, with each cell's rings of the kinds its case names, outermost first |
| `test_cli` | a good and a cut file | exit 1 naming the cut ring; exit 0 on the good one alone |

The files that stop the check (no file, 4096 random bytes, an empty layout, two top cells, and
the command without a file) are tested for both own checks in `tests/test_gds.py`, because they
share one reader, `brequa/verify/gds.py`.

The enclosed area is the second method for the check's figure. The hand count multiplies the
drawn hole's sides, 4.5 x 3.2 um = 14.40 um2 and 4.505 x 3.195 um = 14.393475 um2, and the check
must give the same value to the square database unit. A factor of 2, or the outer box taken for
the hole, would show.

`make test` runs the check on every built layout. The `[[fault]]` entry `ring_cut`
(`tests/faults/ring_cut.patch`) leaves out the right side of every tap ring, with its contacts.
In `signoff run signoff/primitives.toml`, run by `.ci/run` on a clean clone of commit 2bd5f2b, the
patched copy printed `ring: FAIL (24 of 24 cells)`, naming 26 open taps (the deep n-well cases
lose both of their rings), and the faults check passed. What DRC and LVS make of the same patch
is written in `doc/primitives/guardring.md`, section 4.

## 6. Limits of the method

- DRC spacings and widths are not re-checked. A licon that breaks licon.7 still counts when it lies
  inside tap and li1.
- Only rectangular rings are read. Any other tap shape fails rather than being judged.
- A cut at a corner counts for each side that it overlaps.
- Every diff of the cell must lie inside every ring, so a cell holding two rings side by side, each
  around its own device, fails.
- Nets and labels are not read. Whether the ring reaches the body pin is left to LVS.
- A resistor is known only as poly under polyres. A resistor drawn in another layer, such as
  diffusion or metal, is not seen as a device.
- A MIM capacitor is known only by its capm. Its met3 bottom plate and its met4 are not held to
  the hole, so a plate that reaches past the ring while its capm lies inside is not flagged.
- A p-tap ring over nwell is not flagged as long as it is outside dnwell.
- The layout is flattened, so a large block is read whole. Its time on a block has not been
  measured.
