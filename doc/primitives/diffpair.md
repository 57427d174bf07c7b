# diffpair: common-centroid pair

## 1. Design

The pair is drawn by `brequa/primitives/diffpair.py` as one row of fingers on shared diffusion, or
as two rows (the cross-quad), with dummies at both ends of each row and a closed tap ring around
it. A case TOML gives `primitive = "diffpair"` and the parameters below.

| parameter | meaning | range |
|---|---|---|
| `device` | `nfet_01v8_lvt`, `pfet_01v8_lvt` or `nfet_03v3_nvt` | these three |
| `w_um` | W of one finger | lvt devices: at least 0.42 um; native: one of the nine model sizes below |
| `l_um` | L of one finger | nfet_01v8_lvt 0.15 to 20 um; pfet_01v8_lvt 0.35 to 20 um; native: one of the nine model sizes |
| `fingers` | fingers per device | even, 2 to 64 |
| `dummies` | dummy fingers per end of each row | 1 to 8 |
| `rows` | 1 for one row, 2 for the cross-quad; may be left out, default 1 | 1 or 2 |

The native `nfet_03v3_nvt` has a model only at these finger sizes (W, L) in um: (0.42, 0.5),
(0.42, 0.6), (0.42, 0.8), (0.7, 0.5), (0.7, 0.6), (1, 0.5), (1, 0.6), (4, 0.5) and (10, 0.5).
Any other size is refused before anything is drawn. The pfet is refused under L = 0.35 um, because
poly.1b sets that length for a pfet under lvtn.

The cell name carries every parameter: `diffpair_<tag>_w<W>_l<L>_nf<fingers>_d<dummies>`, with the
tags `nlvt`, `plvt` and `nnvt`, and `_r2` added for two rows, for example
`diffpair_nnvt_w10p0_l0p5_nf20_d2` and `diffpair_nnvt_w4p0_l0p5_nf8_d2_r2`.

## 2. Ports

The ports and the metal that carries each of them are listed below. The subcircuit's port order
is `da db ga gb s b`.

| port | layer, one row | layer, two rows | function |
|---|---|---|---|
| `da`, `db` | one met3 track each (A on top, B at the bottom) | two met3 tracks each between the rows, joined by a met2 column (A on the left, B on the right) | drains of A and B |
| `ga`, `gb` | met1 bar (A on top, B at the bottom) | two met1 bars each, joined by a met2 column on the side of the device's drain column | gates of A and B, every finger contacted on a poly bar |
| `s` | two met3 tracks, outermost top and bottom, joined by the met2 straps | one met3 track in the middle | common source |
| `b` | met1 on all four sides of the tap ring | the same | body, and the gates of the dummies |

The netlist lists every finger as one device (`XA1`, `XB1`, `Xdum1` and so on), dummies included.
Each end dummy has its drain and source on one net, which is `s` in the two-gate patterns and the
drain of the row's end on that side in the one-gate patterns (section 5.2).
For `nfet_01v8_lvt` and `nfet_03v3_nvt`, `b` is the p-tap ring and so the substrate. For
`pfet_01v8_lvt`, `b` is the n-tap ring and its n-well.

## 3. Structure

### 3.1 Patterns

Where the finger count allows it, each letter of the pattern is a two-gate unit: two fingers of one
device around their own drain, with the source on both outer sides. Each device then has the same
number of drain regions, every drain region lies between two of the device's own fingers, and the
outermost regions and the dummies sit on the source. Where it does not, each letter is one finger
(one-gate ABBA), and the drain regions alternate with the source across the row. The core's two
end regions are then drains, and every region outside the core, under the dummies, is on the same
drain as the end region next to it: `da` at both ends of one row, and `da` at one end and `db` at
the other in each row of the cross-quad. The patterns for each case are listed below, written left
to right with the dummies as `d`. Row 2 is always row 1
with A and B exchanged, so the cross-quad is common-centroid in x and in y.

| rows | fingers | letter | row 1 | row 2 |
|---:|---|---|---|---|
| 1 | divisible by 4 | two gates | `d AABBBBAA AABBBBAA .. d` | |
| 1 | 2, 6, 10 ... | one gate | `d ABBA ABBA .. d` | |
| 2 | divisible by 4 | two gates | `d AABB BBAA .. d` (half the fingers) | `d BBAA AABB .. d` |
| 2 | 2, 6, 10 ... | one gate | `d AB BA AB .. d` (half the fingers) | `d BA AB BA .. d` |

Row 1 repeats ABBA and is cut at its length, so a row of the two-gate cross-quad with 8 fingers a
device is `dAABBBBAAd` and one of the one-gate cross-quad with 6 fingers is `dABBAABd`. Only the
one-row pattern of one-gate fingers gives A more drain diffusion than B: one core region more, and
the regions under the dummies at both ends (section 5.1).

### 3.2 Row and routing

- The fingers sit at a pitch of L + 0.28 um (licon.11, licon.1, licon.11).
- Each row has a gate bar above it and one below, 0.34 um from the diffusion (poly.8 and poly.2).
  The same gap holds licon.14, and licon.9 for the pfet. npc covers the poly contacts (licon.15).
  A bar that joins a single finger of L under 0.33 um is widened to 0.33 um for its contact
  (licon.8a), toward the middle of the row and away from the dummies.
- Each diffusion region is contacted by licon, li1, mcon and a met1 strap, and reaches its met3
  track through via1, a met2 strap and via2.
- One row: A's gate bar and the dummies' bars are on top, B's bar at the bottom. Each drain track
  lies next to its own gate bar, and the source tracks are outermost.
- Two rows: in row 1 A's bar lies between the rows and B's bar outside, and in row 2 the other way
  round, so each device has one inner and one outer bar. The dummies of each row join a bar on the
  outer side. Five met3 tracks run between the rows, from row 1 up: `da` and `db` of row 1, `s`,
  `da` and `db` of row 2. A's drain straps are short in row 1 and long in row 2, and B's the other
  way round. Outside the outermost met2 straps, one met2 column on the left joins the two `da`
  tracks and one on the right the two `db` tracks. Further out, a column joins each device's two
  gate bars through via1, `ga` on the left and `gb` on the right.
- The ring's tap is 0.29 um wide, with licons, li1, mcons and met1 along its whole length. Its inner
  edge is 0.3 um clear of the core's outermost shape, implants included, and at least difftap.3
  (0.27 um) from the diffusion, or difftap.15b (0.37 um) for the native device.

### 3.3 Layers of each device

The layers that make each device, and the rules that place them, are listed below.

| device | over the row | ring | over the ring |
|---|---|---|---|
| `nfet_01v8_lvt` | nsdm 0.125 um past the diffusion (nsd.5a), lvtn 0.18 um (lvtn.4b) | p-tap with psdm 0.125 um (psd.5b) | nothing |
| `pfet_01v8_lvt` | psdm 0.125 um (psd.5a), lvtn 0.18 um (lvtn.4b) | n-tap with nsdm 0.125 um (nsd.5b) | one n-well, 0.18 um past the tap's outer edge (difftap.10) |
| `nfet_03v3_nvt` | nsdm 0.125 um, lvtn 0.18 um, LVID (81/60) 0.1 um past the diffusion | p-tap with psdm 0.125 um | hvi, 0.18 um past the tap's outer edge (difftap.22) |

Magic's tech file recognises the native device (`nnfet`) as diffusion and poly under nsdm, lvtn,
hvi and LVID, with no psdm. Neither rule deck holds a rule for LVID. It is drawn 0.1 um past the
diffusion, which is how far Magic grows each native gate when it writes LVID itself. HVNTM is not
drawn, because the kit's rule table gives it as a layer the foundry computes. Magic's full DRC
derives it for its own checks and found no error.

### 3.4 Pictures

The pictures below show a one-row pair of two-gate units and a cross-quad, in the kit's KLayout
colours. They were drawn by `.venv/bin/python scripts/picture.py build/gds/CELL.gds
doc/primitives/PNG` on a clean clone of commit ed783b1 after its `make`, the first with
`--width 800 --height 600`. The first is `diffpair_nlvt_w2p0_l0p35_nf4_d2`, the row
`ddAABBBBAAdd` in its p-tap ring, with A's gate bar on top between the dummies' short bars, which
run out onto the ring, and B's bar below. The `s` and `da` tracks lie above the row and the `db`
and `s` tracks below it. The second is the native `diffpair_nnvt_w4p0_l0p5_nf8_d2_r2`, the rows
`ddAABBBBAAdd` (row 1, at the bottom) and `ddBBAAAABBdd`, with the five met3 tracks between the
rows and the met2 columns of `da` and `ga` on the left and of `db` and `gb` on the right.

![diffpair_nlvt_w2p0_l0p35_nf4_d2](diffpair_row.png)

![diffpair_nnvt_w4p0_l0p5_nf8_d2_r2](diffpair_r2.png)

## 4. The OTA's input pair and its offset

### 4.1 Sizing

The OTA's input pair is the native `diffpair_nnvt_w10p0_l0p5_nf20_d2`: 20 fingers of
10 x 0.5 um a side in one row of two-gate units, with two dummies per end, 568 um2. The locked row
`pair_offset` holds its offset at 1.5 mV sigma or less over 40 fixed-seed samples on the
extraction.

The size was chosen from the first two rows of the table below, which were run while the pair was
still drawn in one-gate ABBA. The bench of section 4.2 was run with 40 samples per corner on the
extraction of each cell. The 16-finger figures come from `signoff sim` with a scratch
configuration that pointed the same deck at `diffpair_nnvt_w10p0_l0p5_nf16_d2` (work tree on top
of commit 310de69, not committed). The 20-finger figures come from
`signoff sim signoff/primitives.toml pair --corner C --samples 40` at commit 310de69, and for the
two-gate pattern at commit a292e84.

| fingers a side | pattern | gate area a side (um2) | sigma tt 27 C (mV) | sigma ss 125 C (mV) | sigma ff -40 C (mV) |
|---:|---|---:|---:|---:|---:|
| 16 | one-gate ABBA | 80 | 1.374 | 1.418 | 1.357 |
| 20 | one-gate ABBA | 100 | 1.311 | 1.354 | 1.292 |
| 20 | two-gate units | 100 | 1.226 | 1.268 | 1.207 |

Sixteen fingers meet the limit, but with only 5 % to spare at ss 125 C. Twenty fingers were chosen
to leave about 10 % at every corner. The kit's mismatch model draws its random terms for each
finger on its own and knows nothing of a finger's place, so the pattern by itself cannot change
the sigma. The two 20-finger rows differ by about 6.5 %. The new extraction lists the fingers in
another order, so each sample's draws fall on other fingers, and a 40-sample sigma has a spread of
about 11 % (one sigma). The two rows agree within that spread.

The cost of the size is input capacitance. While sizing, an ngspice operating point (tt 27 C, work
tree on top of 058607b, a netlist with the generator's device list, not committed) gave a gate
capacitance of side A of 72 fF at 16 fingers and 104 fF at 24 fingers, so about 90 fF is expected
at 20. The 20-finger cell itself was not simulated for it. That is part of the 0.163 pF per side
that the OTA's gain error row allows at its summing node, and the sizing of release 2 must account
for it.

For comparison, the kit's model of this device shifts its threshold by 1.37 times a random term of
6.0 mV um / sqrt(W L) (`models_fet.spice`, `delvto` of `sky130_fd_pr__nfet_03v3_nvt`), which is
3.68 mV per 10 x 0.5 um finger. That gives 3.68 / sqrt(20) = 0.82 mV per side and 1.16 mV for the
20-finger pair, and 1.30 mV for the 16-finger pair. The bench on the 16-finger schematic read
1.42 mV over 300 samples at tt 27 C (`signoff sim ... --schematic --samples 300` with a scratch
configuration, work tree on top of 058607b, not committed), about 9 % above this estimate from the
threshold term alone. A factor of 2 or a lost sqrt(2) would show.

The 20-finger pair in two-gate units was run with 300 samples at commit a292e84, and with 40 on
its schematic at each corner. The runs were `signoff sim signoff/primitives.toml pair --corner C
--samples N`, with `--schematic` where the table says so. The schematic's 300-sample figures at tt
and ss were run again at commit 8b5cf94, whose pair cell is the same, with `signoff sim
signoff/primitives.toml pair --corner tt --schematic --samples 300` and the same at `--corner ss`.

| view | samples | tt 27 C (mV) | ss 125 C (mV) | ff -40 C (mV) |
|---|---:|---:|---:|---:|
| extracted | 40 | 1.226 | 1.268 | 1.207 |
| extracted | 300 | 1.302 | 1.348 | not run |
| schematic | 40 | 1.475 | 1.531 | 1.446 |
| schematic | 300 | 1.222 | 1.264 | not run |

The 300-sample figures are 5 to 16 % above the estimate from the threshold term, as at 16
fingers. The sigma of N samples has a relative standard error of about 1 / sqrt(2 (N - 1)), which
is 11.3 % at 40 samples and 4.1 % at 300. The schematic's draws fall on the fingers in another
order than the extraction's, so the two views' figures are independent draws, and the difference
of two of them has a standard error of 16 % at 40 samples and 5.8 % at 300. The figures resolve
the following, and no more:

- The 40-sample gap between the views, 1.475 against 1.226 mV at tt (20 %), is 1.3 standard
  errors, within sampling spread. At 300 samples the schematic reads 6.1 % under the extraction
  at tt (1.222 against 1.302 mV) and 6.2 % under it at ss (1.264 against 1.348 mV), each about one
  standard error. No difference between the schematic and the extraction is resolved, and none is
  needed to explain the figures.
- A 40-sample figure places the true sigma only within about 23 % either way (two standard errors),
  so it cannot tell a pair at 1.30 mV, 13 % under the limit, from one at the limit. The schematic's
  40-sample figure at ss 125 C, 1.531 mV, is above the limit of 1.5 mV, while 300 samples of the
  same netlist read 1.264 mV.
- The 300-sample figures place the sigma at 1.22 to 1.30 mV at tt and 1.26 to 1.35 mV at ss, 13 to
  19 % and 10 to 16 % under the limit.

The row is judged by `signoff run` on the extraction at tt over 40 samples, which read 1.226 mV.
With 13 % of margin against an 11 % standard error, a change that reorders the extracted devices
can move the 40-sample figure over the limit without any change to the pair. Twenty-four fingers a
side would give about 1.19 mV at tt by the same ratio (an estimate, not run), with about 104 fF of
gate capacitance a side. That choice is left to the OTA's sizing in release 2, which owns the input
capacitance budget.

### 4.2 Offset bench

`benches/primitives/pair.sp` is a plain ngspice deck that signoff runs as `[[bench]] pair`. Its
conditions are listed below. Each is a deck parameter.

| quantity | value | reason |
|---|---|---|
| tail current `itail` | 20 uA, an ideal sink in the bench | the pair current until the OTA's sizing sets it |
| drains of A and B | both held at VDD - 0.2 V (`vdrain_drop`) by voltage sources that also read the drain currents | where the OTA's folding nodes sit, one pfet source's saturation voltage under VDD |
| input common mode `vcmi` | 0.25 V | keeps the pair saturated at every corner of the row, see below |

The differential input is swept from -25 mV to +25 mV in 0.1 mV steps, and `vos_mv` is the input at
which the two drain currents are equal, interpolated linearly between the two nearest points. The
sign convention is `vos_mv = v(ina) - v(inb)` at the bench's own inputs, so a higher threshold on
side A reads positive. A run whose currents never cross inside the sweep prints no figure, and
signoff then voids it. The deck also prints the pair's VDS and VGS at the crossing.

The operating point of the 20-finger pair at the crossing, from the nominal
`signoff sim signoff/primitives.toml pair --corner tt,ss,ff --samples 0` on the extraction, is
given below for the one-gate pattern (commit 310de69) and the two-gate units (commit a292e84).

| corner | VGS (mV) | VDS (mV) | nominal vos_mv, one-gate (mV) | nominal vos_mv, two-gate (mV) |
|---|---:|---:|---:|---:|
| tt 27 C | -244 | 306 | -0.005 | 0.000 |
| ss 125 C | -334 | 216 | -0.030 | 0.000 |
| ff -40 C | -189 | 361 | -0.001 | 0.000 |

VGS and VDS agree between the two patterns to the millivolt. The smallest VDS, 216 mV at ss 125 C,
is more than six times kT/q. In the two-gate pattern the dummies sit between source regions and
carry nothing (section 5.2), so a lower common mode for more VDS costs no offset through them.

### 4.3 Check of the measurement

`tests/test_pair_bench.py` runs the deck in ngspice directly, without signoff, with the kit's tt
models, mismatch off, and the cell's generated schematic. A 1 mV source planted in series with
gate A reads +1 mV within 2 %, and -1 mV when the source is reversed. With nothing planted the
reading stays within 20 uV of zero. A plant just inside the sweep reads back, and one just past it
gives no figure. A missing cell file, a garbled deck line and any text ngspice writes to stderr fail
the run.

## 5. Special cases

### 5.1 Unequal drains

Only the one-row pattern of one-gate fingers is unbalanced. Its core's two end regions are A
drains, so `da` has fingers/2 + 1 of the core's drain regions and `db` has fingers/2, and the
regions under the dummies at both ends are on `da` too (section 5.2). A region inside the row is
0.28 um wide (licon.11, licon.1, licon.11) and a region at the row's end 0.265 um (licon.11,
licon.1, licon.5a). With one dummy
an end, `da` of `dABBAd` holds two inner regions and both end regions, `db` one inner region:
(2 x 0.28 + 2 x 0.265) / 0.28 = 3.893 in area. Every other pattern gives both devices the same
drain diffusion, the cross-quad's dummies included, since each row's two ends sit on `da` and on
`db`.

`tests/test_drain_balance.py` extracts every pair case with `signoff extract
signoff/primitives.toml` and reads the drain area and perimeter on `da` and `db`. It derives the
expected ratio of each case from the generator's region nets and the region widths, with the
perimeter of a region all round it, 2 (W + width), and holds each case to it within 1 %. All 17
cases read their derived ratios to three decimals at commit 8e4e8ad:

| cells | pattern | `da` / `db` area | `da` / `db` perimeter |
|---|---|---:|---:|
| `diffpair_nlvt_w0p42_l0p15_nf2_d1`, `diffpair_plvt_w0p42_l0p35_nf2_d1`, `diffpair_nnvt_w0p42_l0p5_nf2_d1` (W 0.42 um) | one-gate, one row | 3.893 | 3.957 |
| `diffpair_nlvt_w1p0_l0p5_nf2_d1` (W 1 um) | one-gate, one row | 3.893 | 3.977 |
| the eight one-row cases with 4 to 20 fingers a side | two-gate units | 1.000 | 1.000 |
| the five cross-quad cases | one-gate or two-gate, two rows | 1.000 | 1.000 |

As a hand check, the 8-finger `diffpair_nlvt_w5p0_l1p0_nf8_d1` has four drain regions a device of
5 x 0.28 um, which is 5.6 um2 on each drain, and the extraction reads 5.6 um2 on each.

Magic's netlist lists a device whose drain and source are one net in its own way: the net's whole
diffusion on the source terminal (`as`, `ps`) of the first such device and 0 on the others, and a
share of one region again on the drain terminal. The test reads such a net's figure from that
whole. A simulation of the extraction sums every terminal, so it carries more junction on such a
net than is drawn: 0.7455 um2 on `da` of `diffpair_nnvt_w0p42_l0p5_nf2_d1` against the drawn
0.4578 um2, and likewise on both drains of each one-gate cross-quad (0.7455 against 0.4578 um2 on
each drain of `diffpair_nlvt_w0p42_l0p15_nf2_d1_r2`). In an extracted simulation this adds to the
imbalance of a one-row one-gate pair's drain capacitance, and through its junction leakage at
125 C moves its DC currents by a few parts per million (section 5.2).

Use the one-gate one-row pair where the drain nodes have a low impedance, as in the folded
cascode, or choose a finger count divisible by 4, or two rows.

### 5.2 End dummies

Every dummy gate is on `b`, and each end dummy has its drain and source on one net: on `s` in the
two-gate patterns, where the core's end regions are the source, and in the one-gate patterns on
the drain of the core's end region next to it. A dummy therefore carries no current whatever its
gate voltage. That matters for the native device, whose VGS at the pair's current is negative, so
a gate on `b` is not off once the common source sits a few hundred millivolts above `b`. LVS
compares these dummies like any device, because their terminals are not all on one net.

The project's own row `pair_dummy_offset` in `signoff/primitives.toml` holds this at the five
corners. Its bench, `benches/primitives/pair_dummies.sp` (`[[bench]] pair_dummies`), runs the
native one-gate `diffpair_nnvt_w0p42_l0p5_nf2_d1` where a conducting dummy would show most: an
input common mode of 0.1 V, an ideal 2 uA tail sink, both drains held at 0.8 V by sources that
read the drain currents, and `b` at ground. It prints `vos_mv`, the differential input at which
the drain currents are equal (swept from -25 to +25 mV in 0.1 mV steps), `imbalance_pct`,
100 (I(da) / I(db) - 1) at equal gates, and `vgs_mv` at the crossing. A matched pair has no nominal
offset, so the row asks for -0.01 to +0.01 mV. `tests/test_pair_dummies_bench.py` runs the deck in
ngspice at tt 27 C on the schematic: a planted +1 mV or -1 mV, split between the two gates so that
it leaves their common mode alone, moves the reading by itself within 2 %, the imbalance moves
against the plant's sign, a plant past the sweep gives no figure, and a missing cell,
garbled deck lines and a missing plant parameter fail.

The figures below come from `signoff sim signoff/primitives.toml pair_dummies --corner
tt,ss,ff,sf,fs` at commit 8e4e8ad, on the extraction and with `--schematic`.

| corner | `vos_mv`, extracted | `imbalance_pct`, extracted | `vos_mv`, schematic | `imbalance_pct`, schematic | `vgs_mv` |
|---|---:|---:|---:|---:|---:|
| tt 27 C | -0.00017 | 0.00032 | -0.00017 | 0.00032 | -145.7 |
| ss 125 C | -0.00064 | 0.00090 | -0.00023 | 0.00032 | -174.7 |
| ff -40 C | -0.00013 | 0.00032 | -0.00013 | 0.00032 | -134.2 |
| sf -40 C | -0.00013 | 0.00032 | -0.00013 | 0.00032 | -167.7 |
| fs 125 C | -0.00064 | 0.00090 | -0.00023 | 0.00032 | -150.3 |

The schematic's imbalance of 3.2 parts per million at every corner is ngspice's gmin of 1e-12 S at
0.8 V on the four junctions that `da` has more than `db` (six against two), 3.2 pA against about
1 uA a side: the same deck with `.option gmin=1e-13` added read 0.36 parts per million at tt 27 C
and ss 125 C. The extraction's further 5.8 parts per million at 125 C is the junction leakage of
the diffusion that its netlist lists on the two dummies (section 5.1): with their `ad`, `as`, `pd`
and `ps` set to 0, the ss 125 C run read the schematic's -0.00023 mV. The largest figure,
-0.00064 mV, is 6.4 % of the row's limit.

### 5.3 Bad input

A parameter outside its range raises a `ValueError` that names the parameter, its value and the
limit, and no file is written. This covers the pfet at L = 0.15 um, a native size off the nine
model sizes (W 5 um at L 0.5 um, or L 0.9 um), an unknown device such as `nokit_nfet`, and a
`rows` other than 1 or 2.

## 6. Cases and sign-off state

The cases are the seventeen `tests/cases/diffpair_*.toml`, one for each cell of the table below.
`signoff run signoff/primitives.toml` (signoff 1.6c) at commit 8e4e8ad passed drc (the KLayout
deck and Magic), lvs, pex and lef on every cell below, met `pair_offset` at 1.226 mV sigma (tt,
40 samples, extracted) and `pair_dummy_offset` at the five corners (section 5.2), caught all four
faults of the configuration, and ended `SIGNOFF PASS`. `make centroid` and `make ring` on the same
build passed every pair cell, the centroid check with a spread of 0.0 nm in x and in y. The area
(signoff's `CELL.area_um2`, the bounding box including the implant, n-well or hvi around the ring)
and the wiring capacitance (`CELL.wiring_fF`) from that run are listed below. The same command in
`.ci/run` on a clean clone of commit f0f06b9 printed the same area and wiring figures to the digits
printed here, and the same extracted `vos_mv` of `pair_dummy_offset` at the five corners as section
5.2 gives.

| cell | device | W x L (um), fingers, dummies | rows, letter | area (um2) | wiring (fF) |
|---|---|---|---|---:|---:|
| diffpair_nlvt_w0p42_l0p15_nf2_d1 | nfet_01v8_lvt | 0.42 x 0.15, 2, 1 | 1, one-gate | 27.1 | 4.8 |
| diffpair_nlvt_w1p0_l0p5_nf2_d1 | nfet_01v8_lvt | 1 x 0.5, 2, 1 | 1, one-gate | 43.3 | 7.1 |
| diffpair_nlvt_w2p0_l0p35_nf4_d2 | nfet_01v8_lvt | 2 x 0.35, 4, 2 | 1, two-gate | 71.5 | 15.4 |
| diffpair_nlvt_w5p0_l1p0_nf8_d1 | nfet_01v8_lvt | 5 x 1, 8, 1 | 1, two-gate | 262.1 | 47.5 |
| diffpair_nlvt_w0p42_l0p15_nf2_d1_r2 | nfet_01v8_lvt | 0.42 x 0.15, 2, 1 | 2, one-gate | 44.3 | 8.1 |
| diffpair_nlvt_w1p0_l0p5_nf4_d1_r2 | nfet_01v8_lvt | 1 x 0.5, 4, 1 | 2, two-gate | 79.2 | 15.3 |
| diffpair_nlvt_w1p0_l1p0_nf6_d1_r2 | nfet_01v8_lvt | 1 x 1, 6, 1 | 2, one-gate | 133.6 | 26.5 |
| diffpair_plvt_w0p42_l0p35_nf2_d1 | pfet_01v8_lvt | 0.42 x 0.35, 2, 1 | 1, one-gate | 35.5 | 11.5 |
| diffpair_plvt_w2p0_l0p5_nf4_d1 | pfet_01v8_lvt | 2 x 0.5, 4, 1 | 1, two-gate | 75.2 | 27.2 |
| diffpair_plvt_w5p0_l1p0_nf8_d2 | pfet_01v8_lvt | 5 x 1, 8, 2 | 1, two-gate | 293.0 | 95.8 |
| diffpair_plvt_w2p0_l0p5_nf2_d1_r2 | pfet_01v8_lvt | 2 x 0.5, 2, 1 | 2, one-gate | 79.1 | 25.0 |
| diffpair_nnvt_w0p42_l0p5_nf2_d1 | nfet_03v3_nvt | 0.42 x 0.5, 2, 1 | 1, one-gate | 40.8 | 6.2 |
| diffpair_nnvt_w0p42_l0p8_nf4_d1 | nfet_03v3_nvt | 0.42 x 0.8, 4, 1 | 1, two-gate | 77.4 | 13.4 |
| diffpair_nnvt_w4p0_l0p5_nf8_d1 | nfet_03v3_nvt | 4 x 0.5, 8, 1 | 1, two-gate | 154.8 | 35.3 |
| diffpair_nnvt_w10p0_l0p5_nf16_d2 | nfet_03v3_nvt | 10 x 0.5, 16, 2 | 1, two-gate | 470.4 | 121.4 |
| diffpair_nnvt_w10p0_l0p5_nf20_d2 | nfet_03v3_nvt | 10 x 0.5, 20, 2 | 1, two-gate | 567.5 | 149.6 |
| diffpair_nnvt_w4p0_l0p5_nf8_d2_r2 | nfet_03v3_nvt | 4 x 0.5, 8, 2 | 2, two-gate | 204.9 | 41.7 |

The pair's ring is drawn by the guard-ring generator's `enclose()` (`doc/primitives/guardring.md`),
which left every pair cell's shapes as they were, and the ring check (`doc/checks/ring.md`) reads
it in every pair cell.
