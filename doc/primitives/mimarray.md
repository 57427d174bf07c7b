# mimarray: cap_mim_m3_1 unit array

## 1. Design

The capacitor array is drawn by `brequa/primitives/mimarray.py`: square unit capacitors of
`sky130_fd_pr__cap_mim_m3_1` in a two-dimensional array, joined into two or more capacitors of
whole units. The units of every capacitor are placed about one common centroid, a ring of dummy
units surrounds them, and a p-tap ring from the ring generator (`doc/primitives/guardring.md`)
surrounds the whole. All capacitors may share one top plate, as the summing node of the 1.5-bit
stage needs, or each may have its own. A case TOML gives `primitive = "mimarray"` and the
parameters below.

| parameter | meaning | range |
|---|---|---|
| `device` | `cap_mim_m3_1` | this one |
| `unit_um` | side of a unit's capm square | 2.0 to 30.0 um, on the 5 nm grid |
| `units` | one entry per capacitor: its count of units | 2 to 8 capacitors, counts from 1, 64 units in all |
| `columns` | units in each row of the active array; the rows follow from the total | a divisor of the total, at most 16 rows and 16 columns |
| `shared_top` | one top plate for all capacitors; may be left out, default false | true or false |
| `dummy_net` | the net of both plates of every dummy unit; may be left out, default `b` | a lower-case name that is not a capacitor's port |

The unit range is that of the kit's own device generator for this capacitor (2 to 30 um a side,
in `sky130A.tcl`); capm.1 alone would allow 1 um. A unit is square, so `w` and `l` are equal in
the netlist and in Magic's extraction.

Bad input is refused with a message and no file is written: a unit outside the range or off the
grid, a count that is zero, negative or not an integer, a single capacitor, a device other than
`cap_mim_m3_1` (for example `nokit_cap`), a column count that does not divide the total (the
message names the column counts that would), a set of counts that cannot share a centroid (section
3.1), and separate top plates on a unit too small to carry their tracks (section 3.3). The tests
in `tests/test_mimarray.py` give one case just past each limit and one just inside it.

The cell name carries every parameter:
`mimarray_w<unit>_u<counts>_c<columns>`, with the counts joined by `x`, then `_top` for a shared
top plate and `_dn<net>` for a dummy net other than `b`, for example
`mimarray_w7p755_u4x4_c4_top`.

## 2. Ports

Capacitors are lettered `a`, `b`, `c` ... in the order of the `units` list. The subcircuit's ports
are `a_bot`, `b_bot` ... (the bottom plates), then `top` or `a_top`, `b_top` ... (the top plates),
then `b`, then the dummy net when it is not `b`. The metal that carries each of them is listed
below.

| port | layer | function |
|---|---|---|
| `X_bot` | one met2 spine at the left of the array | bottom plate (met3) of capacitor X |
| `top` or `X_top` | one met4 spine at the right of the array | top plate (capm) of all capacitors, or of capacitor X |
| `b` | met1 on all four sides of the tap ring | the ring; the dummies when `dummy_net` is left out |
| dummy net | one met2 strip under the bottom row of dummies | both plates of every dummy |

The netlist lists every unit as one device, `XCa1`, `XCa2` ... for capacitor a and `XCdum1` ... for
the dummies, each `sky130_fd_pr__cap_mim_m3_1` with its `w` and `l`, the top plate first and the
bottom plate second, in the order that Magic extracts them.

## 3. Structure

### 3.1 Pattern

The model of this capacitor draws one random value per unit and has no gradient term, so no
simulation can see where the units are placed. The pattern is therefore built to share one
centroid by construction, and the centroid check (`doc/checks/centroid.md`) reads it back from the
layout.

The active array is point-symmetric about its centre: the unit in row r and column c and the unit
in row R - 1 - r and column C - 1 - c belong to the same capacitor, so every capacitor's centroid is
the centre of the array in x and in y. Half of each capacitor's units fill the first half of the
array in row order, each capacitor's k-th of c units near (k + 1/2)/c of the way along, and the
second half is the first half turned about the centre. A capacitor with an odd count takes the
centre unit, which only an array with an odd number of units has. So at most one count may be
odd, and two odd counts such as `[1, 1]` are refused with the doubled counts named
(`units = [2, 2] would`). Any number of columns that divides the total gives a point-symmetric
array. The patterns of the cases, rows listed from the bottom, are given below.

| units | columns | rows, from the bottom |
|---|---:|---|
| 4 and 4 | 4 | `abab`, `baba` |
| 1 and 2 | 3 | `bab` |
| 1, 1, 2 and 4 as 2, 2, 4 and 8 | 4 | `dcda`, `bdcd`, `dcdb`, `adcd` |
| 1, 4 and 4 | 3 | `bcb`, `cac`, `bcb` |
| 2 and 2 | 2 | `ab`, `ba` |

### 3.2 The unit

A unit is a met3 bottom plate with a square of capm on it. The capm, a field of via3 on it and a
met4 pad over it are the top plate. The plate reaches 0.14 um past the capm on three
sides (capm.3) and 0.43 um below it. That strip, the tab, holds the bottom plate's via2 row 0.14 um
from the capm (capm.8, held at the distance of capm.5) with 0.09 um of met3 below it. A dummy holds
a via3 row in the same place, which ties its top plate to its own bottom plate. The via3 field
stands 0.14 um inside the capm (capm.4) at the least via3 pitch, 0.4 um.

Units stand 1.48 um apart in x, because Magic keeps the met3 of another plate 1.34 um from a capm
(its capm.11), which with the plate's own 0.14 um also keeps the plates 1.2 um apart (capm.2b). In
y, the gap between the rows is a channel that holds the bottom-plate tracks (section 3.3). Every
unit of a cell has the same plate, tab and capm, and the units stand on a regular grid.

### 3.3 Routing

The two plates are routed on opposite sides of the units: the bottom plates below them, on met2 and
met1 in the channels between the rows, and the top plates above them, on met5 over the rows.

- Bottom plates. The via2 row in each tab lands on a met2 bar, and a met2 stub at the middle of the
  unit runs down across the whole channel below the row. The channel holds one met1 track for each
  bottom net of that row, and the stub drops one via1 onto its own net's track. Every stub has the
  same length whatever tracks its channel holds. The tracks run the whole width of the array and
  end on the met2 spines at the left, one for each capacitor, which are the `X_bot` pins. No
  bottom-plate wire lies under a capm, so no met1 crosses a capm's edge (capm.10). Neither the
  KLayout deck nor Magic's rules hold capm.10, so `tests/test_mimarray.py` checks that no li1 or
  met1 lies under a capm on every case it builds.
- Top plates. A met5 track of 1.6 um (m5.1) runs over each row of active units, and each unit
  drops a row of via4 onto its met4. With separate top plates each row carries one track for
  each top net of that row, 3.2 um apart (m5.2), and a unit must be wide enough to hold them all
  with its via4 inside its met4 (via4.4). Two tracks need 4.52 um, three 7.72 um. The tracks are
  held inside the plate and not inside the capm, so with separate top plates an outer track may
  reach over the tab and its met2 bar. The tracks end on met4 spines at the right, which are the
  top pins.
- The via3 field of an active unit leaves a band 0.26 um clear on both sides of its via4 row.
  Magic reads a via4 as a contact reaching 0.19 um past its cut, and a via3 on a capm as a contact
  reaching 0.06 um past its cut. Where the two touch, it splits the capm contact into slivers that
  fail its width rule (0.32 um). A first build with a clearance of 0.2 um failed that rule on the
  2 um and 5 um units.

So every active unit of a capacitor carries the same vias and the same metal on both plates, and
the tests in `tests/test_mimarray.py` compare them unit by unit on every case they build. The
place of a via1 along a stub follows its net's track, and with separate top plates the place of
the via4 row follows the unit's own track.

### 3.4 Dummies and ring

The dummy units surround the active array on all four sides. Their plates are joined by met3
across every gap between neighbouring dummies, so that they form one closed frame, and each
dummy's via3 row in its tab ties its top plate to the frame. A met2 strip under the bottom row of
dummies, reached by a via2 row in each of their tabs, is the dummy net's pin, or with
`dummy_net = "b"` drops a via1 row onto met1 that runs down to the ring.

A p-tap ring surrounds the array 0.3 um past its outermost shape. Its net `b` ties the substrate
under the array, which the extraction's capacitance to substrate refers to.

## 4. The stage's capacitors and their ratio error

### 4.1 Cell

The 1.5-bit stage of release 3 samples on C_S and C_F of 0.5 pF each, on one top plate that is
the OTA's summing node, and their ratio sets the stage's gain. The cell below is sized for that use
and stands in for the stage's own cell until its instance list replaces it.

| cell | capacitors | unit | pattern | cell area (um2) |
|---|---|---|---|---:|
| `mimarray_w7p755_u4x4_c4_top` | C_S on a, C_F on b, 4 units each, shared top | 7.755 um square | `abab` over `baba` in a ring of 16 dummies | 2352.9 |

The unit side was chosen so that one capacitor is 0.5 pF at tt by the hand calculation of section
4.3. Four units a side in two rows of four keep the array near square with two rows of channels.

### 4.2 The ratio bench

`benches/primitives/mimarray.sp` holds the shared top plate at 0.25 V DC and at AC ground through
an ideal bench source, and reads the 1 MHz current through that source. With 1 V AC on C_S's bottom
plate and C_F's at AC ground, C_S is the imaginary part of that current over 2 pi f. The deck then
swaps the two sources and reads C_F the same way. It prints `ratio_err_pct` and `ratio_sys_pct`,
each the signed 100 (C_S / C_F - 1), and `c_s_ff` and `c_f_ff` for this page. The dummies and the
ring are at ground. `signoff/primitives.toml` names it `[[bench]] mimarray`. The locked row
`mim_ratio` holds the sigma of `ratio_err_pct` over 400 samples at 0.3 % or less, and
`mim_ratio_sys` holds `ratio_sys_pct` without mismatch within +/-0.1 % at each of the five corners.
The bench is one AC point per capacitor on the array alone, so the 400 samples are cheap (section
4.4).

The measurement is checked by a second simulation in `tests/test_mimarray_bench.py`, which runs
the deck directly in ngspice on the cell's schematic at tt 27 C with no mismatch. The deck holds a
bench-only capacitor beside each of C_S and C_F. A planted
capacitor of 1 % of C_F beside C_S reads +1.000 %, and beside C_F reads -0.990 % (1/1.01 - 1),
each within 0.05 %. A missing cell netlist, five garbled decks, a deck without either plant
line and six garbled figure lines fail.

### 4.3 Nominal capacitance against a hand calculation

The continuous model that the kit's `combined` library runs, and that signoff and the tests load,
gives each unit c = ca (w + dw) (l + dw), with ca = 2.0 fF/um2 and dw = 0.15 um at the nominal
corner (`sw_cap_mim_ca` and `sw_cap_mim_dw` in `parameters_cap_nom.spice`). That is an area term
ca w l, an edge term ca dw (w + l) and a corner term ca dw^2. For a unit of 7.755 um it gives
124.978 fF, of which 120.280 fF is area, 4.653 fF edge and 0.045 fF corner, so one capacitor of four
units is 499.912 fF. The model has no temperature term, so the figure holds at every temperature
of a corner. The cap corners move ca to 2.23 fF/um2 (high) and 1.78 fF/um2 (low) and dw to 0.245 and
0.055 um.

| at tt 27 C | C_S (fF) | C_F (fF) | against the hand calculation |
|---|---:|---:|---:|
| hand calculation | 499.912 | 499.912 | |
| schematic, `signoff sim signoff/primitives.toml mimarray --corner tt --schematic` | 499.91 | 499.91 | 0.000 % |
| extraction, `signoff sim signoff/primitives.toml mimarray --corner tt` | 522.78 | 522.76 | +4.57 % |

The schematic agrees with the hand calculation to the digits printed, and the test in
`tests/test_mimarray_bench.py` holds both capacitors to it within 1 %. The extraction reads
22.87 fF more on each capacitor. It comes from Magic's parasitic rules, which count the met4 of
the top plate as coupling to the met3 of the bottom plate, because Magic keeps the capm on a plane
of its own outside the metal stack, so that the capm does not screen the met4 from the met3. The
parts of the coupling from `a_bot` to `top` are listed below. They were taken from
`signoff extract signoff/primitives.toml mimarray_w7p755_u4x4_c4_top`, from a hand calculation with
the coefficients of the kit's `sky130A.tech` (met4 over met3 84.03 aF/um2, and the met4 edge over
met3 70.52 aF/um with Magic's fringe fraction), and from copies of the layout with one part
removed and extracted again. These copies were scratch files and are not committed.

| part | fF | how it was found |
|---|---:|---|
| met4 over the capm, counted as met4 over met3 (4 x 60.14 um2) | 20.214 | hand calculation, and a lone unit extracted alone (5512.77 aF against 5512.78 aF from the hand calculation) |
| met4 edges over the plate's own rim and tab | 1.837 | hand, and the same lone unit |
| the met1 tracks of `a_bot` in the channels | 0.345 | the extraction without them |
| fringe to the neighbouring units of b | 0.231 | the extraction without their capm, met4 and vias |
| not attributed | 0.237 | |
| total | 22.867 | |

In silicon the capm lies between the met4 and the met3 and is on the met4's net, so the first two
parts, 22.05 fF of the 22.87 fF, most likely count again what the model's area and edge terms
already hold. This was read from the layer order and not measured. Nothing here changes the
ratio, because both capacitors carry the same parts: the extraction reads 22.867 fF on C_S and
22.851 fF on C_F, so 0.016 fF of difference, +0.003 %. A figure that rests on the absolute
capacitance of an extracted array (a settling time constant, a feedback factor) reads about
4.6 % high on this cell.

### 4.4 Results

The figures below are those of `signoff run signoff/primitives.toml` in `.ci/run` on a clean clone
of commit 91eb956, on the extraction. `mim_ratio` was read at tt over 400 samples, and `mim_ratio_sys` and the capacitances
at each corner without mismatch.

The table below gives the systematic ratio error and the two capacitances at each corner. The
extracted capacitances equal the model's own at each cap corner plus the same 22.867 fF and
22.851 fF of section 4.3: at cap high (ss, fs) the model gives 570.880 fF a capacitor and at cap
low (ff, sf) 434.292 fF.

| corner | ratio_sys_pct (%) | C_S (fF) | C_F (fF) |
|---|---:|---:|---:|
| tt 27 C | +0.0030 | 522.779 | 522.763 |
| ss 125 C | +0.0027 | 593.747 | 593.731 |
| ff -40 C | +0.0035 | 457.159 | 457.143 |
| sf -40 C | +0.0035 | 457.159 | 457.143 |
| fs 125 C | +0.0027 | 593.747 | 593.731 |

The rows read as follows.

| row | limit | measured | where |
|---|---|---:|---|
| `mim_ratio` | sigma at most 0.3 % | 0.0401 % | tt, 400 samples |
| `mim_ratio_sys` | -0.1 to +0.1 % | +0.0035 % | worst of the five corners (ff and sf -40 C) |

The systematic error is the 0.016 fF by which C_S's wiring couples more to the top plate than
C_F's, over a capacitance that moves with the cap corner, so it is largest at cap low. Which
shapes make those 0.016 fF was not isolated.

The 400 samples are cheap. `signoff sim signoff/primitives.toml mimarray --corner tt --samples 400`
(the cell's extraction, the nominal run and 400 samples at tt), timed as a whole process over
three runs after one warm-up with the package of commit af67940, took a median of 24.6 s of wall
time and 162 CPU-s on the project's 8-core development machine, about 0.4 CPU-s a run. In `.ci/run`
on two cores at commit 91eb956 the whole spec check, all five benches, took 221 s.

The specification's note on `mim_ratio` gives 2.8 %·um / sqrt(area) as the model's mismatch term
and about 0.26 % as the sigma of two 0.5 pF capacitors. That term is the one of the model file
under `libs.ref` (`sky130_fd_pr__cap_mim_m3_1.model.spice`, 0.01 x 2.8 on area and perimeter). The
continuous model that signoff and the tests run takes 0.47 %·um (`sw_mm_cmim` in
`models_global.spice`) on the area (w + dw)(l + dw) of each unit, which for four units of
62.49 um2 a capacitor and two capacitors gives 100 x 0.0047 x sqrt(2 / (4 x 62.49)) = 0.042 %.
The 400 samples read 0.040 %, in line with it, so the row is met by a factor of about seven under
the model that is run. A part that follows the `libs.ref` term would read about 0.25 % for this
array and still meet the row.

## 5. Cases

The cases in `tests/cases/` are listed below. They cover units of 2 to 12 um, two to four
capacitors, an odd capacitor at the centre, one row and several, shared and separate top plates,
and the ring or a named net for the dummies. Each is clean in drc, lvs, pex and lef in
`signoff run signoff/primitives.toml` and passes the centroid and ring checks in `make test`; the
areas are that run's `area_um2` figures at commit 91eb956.

The table below lists them with each pattern's rows from the bottom.

| cell | capacitors | top plate | dummies | pattern | area (um2) |
|---|---|---|---|---|---:|
| `mimarray_w2p0_u1x4x4_c3_top` | 1, 4 and 4 units of 2 um, a at the centre | shared | `b` | `bcb`, `cac`, `bcb` | 453.04 |
| `mimarray_w3p0_u2x2x4x8_c4_top_dndum` | 1:1:2:4 as 2, 2, 4 and 8 units of 3 um | shared | `dum` | `dcda`, `bdcd`, `dcdb`, `adcd` | 1059.3 |
| `mimarray_w4p6_u4x4_c4` | 4 and 4 units of 4.6 um | one each | `b` | `abab`, `baba` | 1132.9 |
| `mimarray_w5p0_u1x2_c3` | 1:2, units of 5 um in one row | one each | `b` | `bab` | 807.02 |
| `mimarray_w7p755_u4x4_c4_top` | the stage's C_S and C_F, 4 and 4 units of 7.755 um | shared | `b` | `abab`, `baba` | 2352.9 |
| `mimarray_w12p0_u2x2_c2_dnsub_dummy` | 2 and 2 units of 12 um | one each | `sub_dummy` | `ab`, `ba` | 3349.4 |

### 5.1 Centroid tables

The centroid check prints the table below for the six cases. It was printed by
`.venv/bin/python -m brequa.cli centroid build/gds/mimarray_*.gds` with the package of commit
af67940, whose cells are the same as those of 91eb956. The columns are those of
`doc/checks/centroid.md` section 3, and every capacitor of every case lies on its array's centre
to the nanometre printed.

```
mimarray_w12p0_u2x2_c2_dnsub_dummy: capm units 16, dummies 12
  capacitor                  units        x um        y um    dx nm    dy nm
  a (a_bot, a_top)               2     28.3550     28.6700      0.0      0.0
  b (b_bot, b_top)               2     28.3550     28.6700      0.0      0.0
  group {a,b} spread                                            0.0      0.0
centroid: pass mimarray_w12p0_u2x2_c2_dnsub_dummy group {a,b}: spread x 0.0 nm, y 0.0 nm < 5 nm
mimarray_w2p0_u1x4x4_c3_top: capm units 25, dummies 16
  capacitor                  units        x um        y um    dx nm    dy nm
  a (a_bot, top)                 1     10.5550     10.8450      0.0      0.0
  b (b_bot, top)                 4     10.5550     10.8450      0.0      0.0
  c (c_bot, top)                 4     10.5550     10.8450      0.0      0.0
  group {a,b,c} spread                                          0.0      0.0
centroid: pass mimarray_w2p0_u1x4x4_c3_top group {a,b,c}: spread x 0.0 nm, y 0.0 nm < 5 nm
mimarray_w3p0_u2x2x4x8_c4_top_dndum: capm units 36, dummies 20
  capacitor                  units        x um        y um    dx nm    dy nm
  a (a_bot, top)                 2     15.7550     17.1700      0.0      0.0
  b (b_bot, top)                 2     15.7550     17.1700      0.0      0.0
  c (c_bot, top)                 4     15.7550     17.1700      0.0      0.0
  d (d_bot, top)                 8     15.7550     17.1700      0.0      0.0
  group {a,b,c,d} spread                                        0.0      0.0
centroid: pass mimarray_w3p0_u2x2x4x8_c4_top_dndum group {a,b,c,d}: spread x 0.0 nm, y 0.0 nm < 5 nm
mimarray_w4p6_u4x4_c4: capm units 24, dummies 16
  capacitor                  units        x um        y um    dx nm    dy nm
  a (a_bot, a_top)               4     19.6350     13.8700      0.0      0.0
  b (b_bot, b_top)               4     19.6350     13.8700      0.0      0.0
  group {a,b} spread                                            0.0      0.0
centroid: pass mimarray_w4p6_u4x4_c4 group {a,b}: spread x 0.0 nm, y 0.0 nm < 5 nm
mimarray_w5p0_u1x2_c3: capm units 15, dummies 12
  capacitor                  units        x um        y um    dx nm    dy nm
  a (a_bot, a_top)               1     17.5950     10.9950      0.0      0.0
  b (b_bot, b_top)               2     17.5950     10.9950      0.0      0.0
  group {a,b} spread                                            0.0      0.0
centroid: pass mimarray_w5p0_u1x2_c3 group {a,b}: spread x 0.0 nm, y 0.0 nm < 5 nm
mimarray_w7p755_u4x4_c4_top: capm units 24, dummies 16
  capacitor                  units        x um        y um    dx nm    dy nm
  a (a_bot, top)                 4     29.1000     20.1800      0.0      0.0
  b (b_bot, top)                 4     29.1000     20.1800      0.0      0.0
  group {a,b} spread                                            0.0      0.0
centroid: pass mimarray_w7p755_u4x4_c4_top group {a,b}: spread x 0.0 nm, y 0.0 nm < 5 nm
centroid: PASS (6 cells)
```

## 6. Picture

The picture below shows the stage's array, in the kit's KLayout colours. It was drawn by
`python scripts/picture.py build/gds/mimarray_w7p755_u4x4_c4_top.gds doc/primitives/mimarray_stage.png
--width 900 --height 700` at commit 91eb956. The two rows of active units carry their met5 tracks
with the via4 rows. Below each row lies its channel of two met1 tracks, which end on the two met2
spines at the left. The met4 spine of the top plate stands at the right, and the dummies' met3
frame runs round the array inside the tap ring.

![the stage's capacitor array](mimarray_stage.png)
