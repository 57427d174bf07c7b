# resarray: res_xhigh_po unit array

## 1. Design

The resistor array is drawn by `brequa/primitives/resarray.py`: unit resistors of
`sky130_fd_pr__res_xhigh_po` at one of the kit's widths and one length, joined into two or more
outputs, each a whole number of units in series or, below one unit, units in parallel. The units of
every output are spread about one common centroid in one row or two, dummy units stand at both ends
of every row, and a p-tap ring from the ring generator (`doc/primitives/guardring.md`) surrounds the
array and is its body. A case TOML gives `primitive = "resarray"` and the parameters below.

| parameter | meaning | range |
|---|---|---|
| `device` | `res_xhigh_po` | this one |
| `w_um` | width of a unit | 0.35, 0.69, 1.41, 2.85 or 5.73 um, the widths that the kit models |
| `l_um` | length of a unit's body | 0.51 to 200 um |
| `units` | one entry per output: a count of units in series, or `"1/P"` for P units in parallel | 2 to 8 outputs, counts from 1, P from 2 to 8, 64 units in all |
| `dummies` | dummy units at each end of each row | 1 to 4 |
| `rows` | 1 or 2; may be left out, default 1 | 1 or 2 |
| `dummy_net` | the net of the dummies; may be left out, default `b` | a lower-case name that is not an output's port |

The resistance of a unit is set by its length, because the kit models the resistor only at the
five widths. The length is the length of the body that layer `polyres` (66/13) marks, which is the
`l` that Magic extracts and that the model reads. The least length, 0.51 um, comes from poly.1a:
Magic reads the body 0.08 um short at each end, and that piece must be 0.35 um long. An output
below one unit is drawn as P units in parallel, so `["1/2", 2]` is half a unit beside two units.

Bad input is refused with a message and no file is written: a width that the kit does not model, a
length outside the range or off the 5 nm grid, a count that is zero, negative or not an integer, a
single output, a device other than `res_xhigh_po` (for example `nokit_res`), a parallel output in two
rows, and a set of counts that cannot share a centroid in the rows asked for (section 3.1). The
tests in `tests/test_resarray.py` give one case just past each limit and one just inside it.

The cell name carries every parameter:
`resarray_w<W>_l<L>_u<units>_d<dummies>`, with the counts joined by `x` and a parallel output
written `p<P>`, then `_r2` for two rows and `_dn<net>` for a dummy net other than `b`, for example
`resarray_w1p41_l42p4_u8x8_d1`.

## 2. Ports

Outputs are lettered `a`, `b`, `c` ... in the order of the `units` list. The subcircuit's ports are
`a1`, `a2`, `b1`, `b2` ... (the two ends of each output), then `b`, then the dummy net when it is
not `b`. The metal that carries each of them is listed below.

| port | layer | function |
|---|---|---|
| `X1`, `X2` | one met2 track each, across the whole array, in the channel of the head that the output's chain starts or ends on | the ends of output X |
| `b` | met1 on all four sides of the tap ring | body; the dummies when `dummy_net` is left out |
| dummy net | one met2 track below the array | the dummies' two ends |

The netlist lists every unit as one device, `XRa1`, `XRa2` ... for output a and `XRdum1` ... for the
dummies, each `sky130_fd_pr__res_xhigh_po_<W>` with its `l`, its two ends and its body on `b`. Inner
joints of a series output are named `X_j1`, `X_j2` ... and carry no label in the layout.

## 3. Structure

### 3.1 Patterns

The models of this resistor draw one random value per unit and have no gradient term, so no
simulation can see where the units are placed. The pattern is therefore built to share one
centroid by construction, and the centroid check (`doc/checks/centroid.md`) reads it back from the
layout.

- One row: the row is a palindrome, so every output's centroid is the middle of the row. Each
  output puts half its units in each half, and at most one output may have an odd count, whose
  last unit takes the middle. The 1:2 pair is `bab`, and two odd outputs such as `[1, 1]` are
  refused with the doubled counts named (`units = [2, 2] would`).
- Two rows: the second row is the first reversed, so every output's centroid is the middle of the
  array when each row holds half its units. Every count must then be even, and the message names
  the doubled counts that would do.
- Within the half of a palindrome, or across the first row, the k-th of an output's c units falls
  near (k + 1/2)/c of the way along, so every output is spread over the whole half. The 1:1:2:4
  array of counts `[2, 2, 4, 8]` is `dcdabdcd` + `dcdbadcd`, and the sensing pair of eight units each
  is `abababab` + `babababa`.

### 3.2 The unit

A unit is one vertical strip of poly, the body in the middle and a head at each end. Each head
holds resistor contacts of 0.19 by 2.0 um (licon.1b, licon.1c) at a pitch of 0.71 um (Magic's own
slot spacing of 0.52 um, above the 0.35 um of licon.2b), starting at the end of the body, with
0.08 um of poly around them. So every unit of one width has the same number of contacts: one at
0.35 and 0.69 um, two at 1.41 um, four at 2.85 um and eight at 5.73 um. li1, a field of mcons and a
met1 pad cover each head. Units stand 0.5 um apart, more than the 0.21 um of poly.2.

urpm (0.2 um past the poly, rpm.3), psdm (0.11 um) and npc (0.095 um) each cover the whole array
as one rectangle, as Magic writes them around a resistor. The ring's inner edge lies 0.3 um past
the urpm, so the poly is 0.5 um from the tap, more than the 0.48 um of poly.9, and psdm is drawn
from the array out to the ring as one piece, because the 0.27 um that would be left between the
array's psdm and the ring's is under psdm.1.

### 3.3 Routing

Every row has a channel of met2 tracks below it and one above it. A head reaches its channel by a
met1 stub at the middle of the unit that runs across the whole channel, and drops one via1 onto its
own net's track. Every track runs the whole width of the array. So every unit carries the same
contacts and the same metal whichever net its heads are on, and every joint of a series output is
one track of the same length, so two outputs of the same count carry the same metal and vias.
The outputs' tracks alternate in each channel (a1, b1, a_j1, b_j1 ...), so that no output's
heads lie nearer their tracks than another's (section 4.4 gives what this changed). The
tests compare the via1, met1 and met2 of equal outputs, and the contacts per unit of all outputs,
on every size they build. The metal is symmetric about the middle of the array; the place of a
via1 along a stub follows its net's track and is not.

A series output starts at the bottom head of its first unit and alternates, so its joints lie in
both channels. In two rows, the part of an output in the first row ends on a top head and the joint
to the second row's part is a track in each of the two middle channels, joined by a met1 column at
each side of the array that runs the height of both channels. Each output has one such joint, so
this too is alike for all outputs.

The dummies are joined end to end by a met1 strap over each dummy column. With `dummy_net = "b"`,
met1 over the dummies' bodies joins them to the ring's side. With another net, the straps reach one
met2 track below the array, which is that net's pin.

A parallel output is drawn in one row only, because in two rows its two ends would need tracks in
channels that the crossing columns cannot join.

## 4. The OTA's sensing pair and its ratio error

### 4.1 Cell

Each stage of the OTA senses its output common mode through two equal resistors, and a
level-shift current through them sets the sensed level. They must load the outputs little and
match well. The cell below is sized for that use and stands in for the OTA's own cell until its
instance list replaces it.

| cell | outputs | unit | cell area (um2) |
|---|---|---|---:|
| `resarray_w1p41_l42p4_u8x8_d1` | a and b, 8 units each in series, about 500 kohm | W 1.41 um, L 42.4 um | 2009.4 |

The unit length was chosen so that one output is 500 kohm at tt 27 C by the hand calculation of
section 4.3, and the area is the `area_um2` figure of `signoff run signoff/primitives.toml` at
commit 5219d59. The ratio sigma of two outputs follows from the body's mismatch term. The
model file under `libs.ref` gives 3.47 %·um / sqrt(W L) a unit, which with W L = 1.41 x 42.4 um2,
eight units in series and two outputs gives 0.224 %. The continuous model that the kit's
`combined` library runs, and that signoff and the tests load, takes 4.64 %·um
(`sw_mm_sky130_fd_pr__res_xhigh_po` in `models_global.spice`), which gives 0.300 %. The heads'
own mismatch adds about 0.008 % a unit, because a head is 68 ohm of a 62.7 kohm unit. Both
estimates are well under the 0.5 % of `res_ratio`.

### 4.2 The ratio bench

`benches/primitives/resarray.sp` puts 0.2 V across each output from an ideal bench source, with
the low end of both at VDD/2, near the OTA's sense node, and the body at ground. A 0 V source in
each output reads its current, and each resistance is 0.2 V over that current. The deck prints
`ratio_err_pct` and `ratio_sys_pct`, each the signed 100 (R_a / R_b - 1), and `r_a_kohm` and
`r_b_kohm` for this page. `signoff/primitives.toml` names it `[[bench]] resarray`. The locked row
`res_ratio` holds the sigma of `ratio_err_pct` over 40 samples at 0.5 % or less, and
`res_ratio_sys` holds `ratio_sys_pct` without mismatch within +/-0.1 % at each of the five corners.
The cell is extracted with wire resistance (`parasitics = "rc"`), because what wiring adds is the
systematic part of the ratio.

The measurement is checked by a second simulation in `tests/test_resarray_bench.py`, which runs
the deck directly in ngspice on the cell's schematic at tt 27 C with no mismatch. The deck holds a
bench-only series resistance in each output, drawn as a current-controlled voltage source on the
output's own current because ngspice raises a zero resistor to 1e-12 ohm. A planted 1 % of R_b in
series with output a reads +1.000 %, and in series with output b reads -0.990 % (1/1.01 - 1), each
within 0.05 %. A missing cell netlist, four garbled decks and six garbled figure lines fail.

### 4.3 Nominal resistance against a hand calculation

The hand calculation takes the continuous model's unit: a body of 2000 ohm a square over
leff/weff squares, with leff = l - 0.0592 um and weff = w - 0.056 um, and a head of
188.2 / (weff + 1.41) ohm at each end, each with its temperature coefficients from the model's
tnom of 25 C. For eight units of 1.41 by 42.4 um at 27 C it gives 498.96 kohm an output. It leaves
out the body's voltage term, below 1e-7 at 25 mV a unit, and its substrate term, about -0.03 %
with the units 0.5 to 0.7 V above the body.

| at tt 27 C | one output (kohm) | against the hand calculation |
|---|---:|---:|
| hand calculation | 498.96 | |
| schematic, `tests/test_resarray_bench.py` | 501.26 | +0.46 % |
| extraction, `signoff run signoff/primitives.toml` | 501.39 | +0.49 % |

Both agree within the 1 % that the test holds on the schematic. The 0.5 % that both lie above the
hand figure is the body's temperature coefficient, which ngspice does not apply. The model gives
the body its coefficients through `.model resbody r tc1 ... tnom = 25`, but the body's value is an
expression of its own voltages, and ngspice then leaves the coefficients out. A unit of the kit
read 62.673 kohm at 25 C and 62.650 kohm at 125 C in a direct ngspice run (only the heads moved),
where the model's coefficients call for 13.6 % less at 125 C. The same comparison at 125 C is kept
in the test as a listed miss (`test_hot_resistance_matches_model`, a strict xfail). So the
resistances printed at the hot and cold corners (section 4.4) follow the corner's sheet resistance
but not its temperature. The ratio is not affected, because both outputs share every term.

### 4.4 Results

The figures below are those of `signoff run signoff/primitives.toml` at commit 5219d59, on the
extraction with wire resistance. `res_ratio` was read at tt over 40 samples, and
`res_ratio_sys` and the resistances at each corner without mismatch.

| corner | ratio_sys_pct (%) | R_a (kohm) | R_b (kohm) |
|---|---:|---:|---:|
| tt 27 C | +0.000022 | 501.387 | 501.387 |
| ss 125 C | +0.000019 | 576.339 | 576.339 |
| ff -40 C | +0.000026 | 426.200 | 426.200 |
| sf -40 C | +0.000019 | 576.518 | 576.517 |
| fs 125 C | +0.000026 | 426.061 | 426.060 |

| row | limit | measured | where |
|---|---|---:|---|
| `res_ratio` | sigma at most 0.5 % | 0.263 % | tt, 40 samples |
| `res_ratio_sys` | -0.1 to +0.1 % | +0.000026 % | worst of the five corners (fs 125 C) |

A first build of this cell put all the tracks of output a nearer the row than those of output b.
It read `ratio_sys_pct` = -0.0023 % at fs 125 C (`signoff run` at commit 5bf123c with the working
tree of this change): about 10 ohm more stub metal on output b, because each head's current runs
along its stub to its own track. The tracks of the outputs now alternate (a1, b1, a_j1, b_j1 ...)
and the same bench reads the figure above. A 400-sample run of the first build at tt
(`signoff sim` with a scratch configuration at commit 5bf123c) read 0.284 % sigma, in line with
the 0.300 % of the continuous model.

## 5. Cases

The cases in `tests/cases/` are listed below, with each row's pattern written with `D` for a
dummy. They cover all five widths, one and two rows, a parallel output, one to four
dummies, and the body or a named net for the dummies. Each is clean in drc, lvs, pex and lef in
`signoff run signoff/primitives.toml` and passes the centroid and ring checks in `make test`; the
areas are that run's `area_um2` figures at commit 5219d59.

| cell | units | pattern | area (um2) |
|---|---|---|---:|
| `resarray_w0p35_l0p51_u3x2x2_d3` | 3:2:2, W 0.35 um, L 0.51 um, three dummies | `DDDabcacbaDDD` | 132.47 |
| `resarray_w0p35_l20p0_up2x2_d2` | half a unit (2 in parallel) and 2 in series, two dummies | `DDabbaDD` | 226.75 |
| `resarray_w0p69_l3p0_up3xp2x2_d1_dndn` | a third (3 in parallel), a half (2 in parallel) and 2 in series, dummies on `dn` | `DabcacbaD` | 147.73 |
| `resarray_w0p69_l8p0_u2x2x4x8_d1` | 1:1:2:4 as 2:2:4:8, W 0.69 um | `DdcdabdcddcdbadcdD` | 518.47 |
| `resarray_w1p41_l42p4_u8x8_d1` | the sensing pair, 8 and 8, W 1.41 um, L 42.4 um | `DababababbabababaD` | 2009.4 |
| `resarray_w1p41_l5p0_u2x2_d1_r2_dndum` | 2 and 2 in two rows, dummies on `dum` | `DabD` over `DbaD` | 267.45 |
| `resarray_w2p85_l10p0_u1x2_d1` | 1:2, W 2.85 um | `DbabD` | 323.45 |
| `resarray_w2p85_l1p0_u2x6x4_d4_r2_dnsub_dummy` | 2:6:4 in two rows, four dummies on `sub_dummy` | `DDDDbcabcbDDDD` over `DDDDbcbacbDDDD` | 1058.5 |
| `resarray_w5p73_l5p0_u4x4_d1_r2` | 4 and 4 in two rows, W 5.73 um | `DababD` over `DbabaD` | 1038.5 |

## 6. Pictures

The pictures below show the 1:1:2:4 array and the two-row array with its dummies on their own net,
in the kit's KLayout colours. They were drawn by `python scripts/picture.py build/gds/CELL.gds
doc/primitives/PNG` at commit 5219d59. In the first, output d's eight units spread over the whole
row and the met2 tracks run above and below it. In the second, the middle channels hold the joint
between the rows, with its met1 columns at both sides.

![1:1:2:4 array](resarray_u2x2x4x8.png)

![two-row array](resarray_r2.png)
