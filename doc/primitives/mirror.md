# mirror: ratioed current mirror

## 1. Design

The mirror is drawn by `brequa/primitives/mirror.py`: one diode-connected reference and one or
more outputs, each an integer number of units of one finger size, placed about one common
centroid in one row or two. Each row has dummies at both ends, and a closed tap ring surrounds
the array: a p-tap ring for the nfet and an n-tap ring in one n-well for the pfet, drawn by the
ring generator of `doc/primitives/guardring.md`. A case TOML gives `primitive = "mirror"` and the
parameters below.

| parameter | meaning | range |
|---|---|---|
| `device` | `nfet_01v8_lvt` or `pfet_01v8_lvt` | these two |
| `w_um` | W of one finger | at least 0.42 um |
| `l_um` | L of one finger | nfet 0.15 to 20 um; pfet 0.35 to 20 um |
| `ratios` | unit counts, the reference's first, then each output's | a list of 2 to 9 integers, each 1 to 16 |
| `fingers` | fingers per unit | 1 to 16 |
| `dummies` | dummy fingers per end of each row | 1 to 8 |
| `rows` | 1 or 2; may be left out, default 1 | 1 or 2 |

A ratio of 1:2:4 with 2 fingers a unit gives the reference 2 fingers and the outputs 4 and 8. A
row holds at most 128 fingers, dummies left out. The native `nfet_03v3_nvt` is refused, because it
is the input pair's device and has a model at nine finger sizes only. The cell name carries every
parameter: `mirror_<tag>_w<W>_l<L>_k<ratios>_nf<fingers>_d<dummies>`, with the ratios joined by
`x` and `_r2` added for two rows, for example `mirror_nlvt_w13p0_l6p5_k1x2x1_nf4_d1`.

## 2. Ports

The subcircuit's ports are `ref`, then `o1`, `o2` ... in the order of the ratio list, then `s` and
`b`. The metal that carries each of them is listed below.

| port | layer, one row | layer, two rows | function |
|---|---|---|---|
| `ref` | met1 gate bar under the row | a met1 gate bar outside each row, joined by a met2 column on the left | reference drain and every gate |
| `o1` ... | two met3 tracks, one above the row and one below | two met3 tracks between the rows, joined by a met2 column (odd outputs on the left, even on the right) | output drains |
| `s` | two met3 tracks, outermost above and below | one met3 track in the middle | common source |
| `b` | met1 on all four sides of the tap ring | the same | body, and the gates of the dummies |

The netlist lists every finger as one device (`XR1` for the reference, `XA1`, `XB1` ... for the
outputs, `Xdum1` for the dummies). The dummies' gates and outer regions sit on `b` and `s`, so they
carry no current. For the pfet, `b` is the n-well, and the OTA ties it and `s` to `vdd`.

## 3. Structure

### 3.1 Patterns

A drain region can be shared only by fingers of one device, so the row is built from pairs: two
fingers of one device around their own drain, with the source on both outer sides. Any order of
pairs is a valid row. A finger may also stand alone at either end of the row, with its drain
toward the dummies. The generator lays out each row as follows.

- One row: the pairs form a palindrome, so every device's centroid is the middle of the row.
  Each device needs whole pairs, and at most one device may have an odd count of pairs, which
  takes the middle. Failing that, one device gives one pair to the two ends of the row, as in the
  1:1 `dRAARd`.
- Two rows: row 2 is row 1 reversed, so every device's centroid is the middle of the array when
  each row holds half its fingers. Row 1 holds pairs and up to two single fingers at its ends.
- Within the half of a palindrome, or across row 1, the pairs are spread so that the k-th of a
  device's c pairs falls near (k + 1/2)/c of the way along. A 1:2:4 with 2 fingers a unit is
  `BBAABBRRBBAABB`.

A ratio that none of these arrangements holds is refused before anything is drawn, and the
message names the nearest layout that does, by more fingers a unit or the other row count. For
example, 2:3 with 1 finger a unit is refused with "2 fingers a unit in one row holds it". With a
multiple of 4 fingers a unit every ratio fits in one row.

### 3.2 Row and routing

- The fingers sit at a pitch of L + 0.28 um, as in the pair. One row: every core finger joins a
  single gate bar under the row, and the dummies join short bars above it at each end, whose li1
  runs out onto the ring.
- The reference is a diode in the cell: the gate's met1 bar is carried out over every reference
  drain strap, and each strap runs on down to it.
- One row: each output has a met3 track above the row and one below, in opposite orders
  (`o1`, `o2` ... upward, and the reverse downward), and the source tracks are outermost on both
  sides. Every drain region of an output is strapped to both of its tracks, so each output's
  straps cross the same number of tracks, and every output sees the same met2 per drain region.
- Two rows: row 1 has its gate bar below it and row 2 above it. Between the rows run row 1's
  output tracks, the source track and row 2's output tracks in the same order, so each output's
  two tracks are the same distance apart and its straps again cross the same number of tracks in
  total. The met2 columns that join each output's two tracks are all of one length. From the
  third output on, a column stands one column pitch (0.42 um) further out than the one inside it
  on its side, so that output's two tracks carry that much more met3 each.
- `tests/test_mirror.py` checks that the met2 of each output's straps per drain region, and the
  length of the columns, are equal for every output of eight cells.

### 3.3 Tap reach

Magic's latch-up rules LU.2 and LU.3 grow each tap's licons by 14.915 um (17 steps of 0.84 um and
one of 0.635 um for the p-tap, 11 of 1.27 um and one of 0.945 um for the n-tap) and fail any
diffusion left outside. Every ring, of the mirror, the pair and the ring cells alike, is therefore
checked when it is drawn: every diffusion point must lie within 14.915 um of the ring's innermost
licon row, which sits 0.06 um outside the ring's inner edge for one contact row. A cell that
breaks it is refused with the distance and the advice of narrower fingers. In one row the
limit falls where half of W and the routing on the row's nearer side add up to 14.915 um.

The edge was found with Magic. A 1:1 nfet of 16 fingers a unit at L = 1 um was built with the
check left out (a scratch script on top of commit 8cd2cc2, not committed) and run through
`signoff run --only drc` with a scratch configuration. W = 25.05, 25.08 and 25.09 um (14.895,
14.91 and 14.915 um from the licons) passed LU.2, and W = 25.1 to 25.24 um (14.92 to 14.99 um)
failed it. The first sizing's cells, of 26 um (nfet) and 42 um (pfet) fingers, failed LU.2 and
LU.3 in the same way, which is why the cells of section 4 use 13 um and 21 um fingers at the same
gate area a unit.

No tap is drawn inside a ring, so a two-row cascoded mirror, whose four rows stand one above the
other, reaches the limit at narrower fingers than a plain mirror. The mirror's parameter check
does not foresee the reach, which only the build checks. `make score SEED=54` drew such a set
(pfet, four outputs, 3.41 um fingers and 2.695 um cascodes), whose diffusion lies 15.645 um from
the licons, and it stands open as a listed miss in `tests/misses/` (section 3 of `index.md`).

## 4. The OTA's current sources and their ratio error

### 4.1 Cells

Every branch current of the OTA is a ratio of `ibias`, which the bench sinks from the block, so
the master reference is a pfet diode. The two cells below are sized for the OTA's current sources
at 10 uA a unit from schematic mismatch runs of candidate sizes, and stand in for the OTA's cells
until its instance list replaces them.

| cell | ratios | use | gate area a unit (um2) | cell area (um2) |
|---|---|---|---:|---:|
| `mirror_plvt_w21p0_l3p5_k1x2x2x1_nf8_d1` | 1:2:2:1 | `ibias` into the reference; `o1`, `o2` the two folding sources (20 uA); `o3` feeds the nfet cell's reference | 588 | 5612 |
| `mirror_nlvt_w13p0_l6p5_k1x2x1_nf4_d1` | 1:2:1 | `o1` the tail (20 uA), `o2` one unit | 338 | 2463 |

The cell areas are the `area_um2` figures of `signoff run signoff/primitives.toml` at commit
1aa2427. The sizes trade matching against headroom. The
ratio error of two devices at one gate voltage is about gm/ID times their threshold difference,
and the kit draws the threshold of each finger with a sigma of 5.456 mV um / sqrt(W L) for the nfet
and 10.89 mV um / sqrt(W L) for the pfet (`models_global.spice`). W/L at the unit current sets gm/ID
and so the saturation voltage, which the cascoded form of the next step must fit under 300 mV, and
the gate area then sets the sigma at that gm/ID. The operating point of each reference's first
finger is listed below. It was read on the schematics with the bench deck and four more `print`
lines of `@m` values (a scratch copy run by `signoff sim ... --schematic --samples 0` at commit
8cd2cc2, not committed).

| corner | nfet gm/ID (1/V) | nfet vdsat (mV) | pfet gm/ID (1/V) | pfet vdsat (mV) |
|---|---:|---:|---:|---:|
| tt 27 C | 15.8 | 98 | 13.9 | 100 |
| ss 125 C | 13.3 | 125 | 12.3 | 118 |
| ff -40 C | 18.7 | 78 | 16.0 | 88 |
| sf -40 C | 18.7 | 78 | 17.4 | 74 |
| fs 125 C | 13.3 | 125 | 11.2 | 135 |

### 4.2 The ratio bench

`benches/primitives/mirror.sp` feeds 10 uA a unit into each reference from an ideal bench source
and holds every output at its reference's gate voltage through a unit-gain source and a 0 V
ammeter, so that every device sees one VDS. It prints `n_err_pct` and `p_err_pct`, each the signed
100 (I_out / (N I_ref) - 1) of the output with the fewest units: `o2` of the nfet cell and `o3` of
the pfet cell. It also prints the two-unit outputs' errors and each reference's gate voltage, for
this page. `signoff/primitives.toml` names it `[[bench]] mirror`, and the locked rows
`nmirror_ratio` and `pmirror_ratio` hold each sigma over 40 samples at 1.0 % or less. The two cells
are extracted with wire resistance (`parasitics = "rc"`), because the source's IR drop is what
wiring adds to a ratio.

The measurement is checked by a second simulation in `tests/test_mirror_bench.py`, which runs the
deck directly in ngspice on the cells' schematics at tt 27 C with no mismatch. A bench current of
+1 % of the named output's current, added in parallel with it, reads +1.000 % on both cells, and
the reversed source reads -1.000 %. With no plant both read under 1e-9 %. These values were
printed by the test's deck runner on the tree of commit 8cd2cc2. The test also confirms
that the deck's unit counts and ammeters are those of the cells' fewest-unit outputs.

### 4.3 Results

The figures below were run at commit 8cd2cc2 with `signoff sim signoff/primitives.toml mirror
--corner C --samples N`, on the extraction unless marked as schematic.

| run | `n_err_pct` sigma (%) | `p_err_pct` sigma (%) | nfet `o1` (2 units) sigma (%) | pfet `o1`, `o2` (2 units) sigma (%) |
|---|---:|---:|---:|---:|
| tt, 40 samples (the locked rows) | 0.622 | 0.825 | 0.498 | 0.676, 0.729 |
| tt, 300 samples | 0.622 | 0.777 | 0.552 | 0.638, 0.662 |
| tt, 40 samples, schematic | 0.794 | 0.748 | 0.630 | 0.672, 0.642 |

Both rows are met, the nfet with 38 % and the pfet with 17 % to spare on the 40-sample figure.
The 40-sample sigma of one cell has a spread of about 11 % (one sigma), and the schematic and the
extraction list the fingers in different orders, so each sample's draws fall on other fingers.
The two 40-sample runs agree within that spread with each other and with the 300-sample run.

For comparison with the model's threshold term alone: the nfet's one-unit output and its
reference are each 4 fingers of 13 x 6.5 um, so the threshold difference has a sigma of
sqrt(2) x 5.456 / sqrt(338) = 0.420 mV, and at gm/ID 15.8 that is 0.66 %, against 0.622 % measured
over 300 samples. The pfet's are each 8 fingers of 21 x 3.5 um: sqrt(2) x 10.89 / sqrt(588) =
0.635 mV, and at gm/ID 13.9 that is 0.88 %, against 0.777 %. A factor of 2 or a lost sqrt(2)
would show.

Without mismatch, the extraction's wire resistance gives the systematic errors and gate voltages
below (`--samples 0` at each corner, commit 8cd2cc2).

| corner | `n_err_pct` (%) | `p_err_pct` (%) | nfet VGS (mV) | pfet VSG (mV) |
|---|---:|---:|---:|---:|
| tt 27 C | 0.066 | 0.031 | 508.8 | 527.0 |
| ss 125 C | 0.056 | 0.028 | 479.6 | 438.6 |
| ff -40 C | 0.078 | 0.036 | 527.4 | 567.5 |
| sf -40 C | 0.078 | 0.039 | 519.8 | 780.4 |
| fs 125 C | 0.056 | 0.028 | 487.2 | 223.0 |

At sf -40 C the pfet reference's gate sits 780 mV under `vdd`, so the nfet cell's reference, fed
from the pfet cell's `o3`, leaves that output only about 0.22 V. The OTA's sizing must check that
branch at that corner.

The locked rows are judged at tt only. The same 40 samples at the other corners
(`--corner ss,ff,sf,fs --samples 40`, commit 8cd2cc2) read as below. Both cells' gm/ID rises in the
cold, and the pfet's one-unit output reads 1.046 % at sf -40 C, over the 1.0 % that the row holds
at tt. The OTA's sizing must carry that spread in its offset and current budgets, or grow the pfet
cell: at the same gm/ID, 1.0 % at sf -40 C asks about 10 % more gate area a unit.

| corner | `n_err_pct` sigma (%) | `p_err_pct` sigma (%) |
|---|---:|---:|
| tt 27 C | 0.622 | 0.825 |
| ss 125 C | 0.532 | 0.735 |
| ff -40 C | 0.729 | 0.942 |
| sf -40 C | 0.727 | 1.046 |
| fs 125 C | 0.533 | 0.661 |

## 5. The cascoded form

### 5.1 Design

A mirror case draws a low-voltage cascoded mirror when it adds the keys below. The case table of
`brequa/cli.py` then calls `mirror_cascoded` of `brequa/primitives/cascode.py`, which builds on the
plain mirror's pattern and pieces, and a case without them calls the plain `mirror`. Each mirror row
gets a cascode row of its own pattern over it, centred on the same axis, and the cascode gates take
their bias either from a diode-connected bias device drawn inside the same ring or from a port. The
reference is the usual low-voltage one: the input current enters the reference's cascode, whose
drain is also every mirror gate, so each mirror device runs at the intermediate-node voltage that
the cascode bias leaves it.

| parameter | meaning | range |
|---|---|---|
| `cascode_w_um`, `cascode_l_um` | W and L of one cascode finger; each unit has `fingers` of them | as for `w_um` and `l_um` |
| `bias` | `device`: the bias device on `cb` is drawn in the cell; `port`: `cb` is driven from outside | these two |
| `bias_w_um`, `bias_l_um` | W and L of one bias finger, `device` only | L as for `l_um`; W at least 0.42 um and at most `cascode_w_um` |
| `bias_fingers` | fingers of the bias device, `device` only | an even count from 2 to 16 |

The name of a cascoded cell adds `_c<W>x<L>` of the cascode, then `_b<W>x<L>x<fingers>` of the bias
device or `_bp` for the port, for example
`mirror_nlvt_w2p0_l1p0_k1x1_nf2_d1_c2p0x0p5_b1p0x4p0x2`. Sizes and counts out of range, a
bias device wider than the cascode fingers, an odd bias finger count, sizes given with
`bias = "port"`, and an unknown device such as `nokit_nfet` are refused before anything is
written. A cell whose stack puts any diffusion more than 14.915 um from the ring's licons is
refused as in section 3.3, which in practice limits the finger width of two-row cascoded cells.

### 5.2 Ports

The subcircuit's ports are `ref`, the outputs `o1` ..., their intermediate nodes `m1` ..., then
`cb`, `s` and `b`. The metal that carries each is listed below.

| port | layer | function |
|---|---|---|
| `ref` | met1 gate bar of each mirror row, and a met3 track | input: the reference cascode's drain and every mirror gate |
| `o1` ... | met3 track over the cascode row (one row), or between the cascode rows (two rows) | output: cascode drains |
| `m1` ... | met3 track over the mirror row | intermediate node: mirror drain and cascode source, the folding node where an input pair's drain is joined |
| `cb` | met1 gate bar of each cascode row | cascode gates; with `bias = "device"` also the bias diode, fed with a current |
| `s` | met3 track over each mirror row | common source |
| `b` | met1 on all four sides of the tap ring | body, and the gates of the dummies and tie-offs |

The reference's intermediate node `mref` is internal. In the netlist the mirror fingers are `XR1`,
`XA1` ..., the cascode fingers `XCR1`, `XCA1` ..., the end dummies `Xdum1` ... and the tie-offs
`Xt1` .... The bias fingers are named `XB` with a number as well: `XB1` ... in a mirror of one
output, and numbered on after output B's fingers where there is an output B (`XB17` and `XB18` in
`mirror_nlvt_w13p0_l2p5_k1x1x1_nf16_d1_c11p0x2p0_b6p0x1p0x2`).

### 5.3 Structure

- A cascode finger lies between its unit's intermediate node and its drain, so two cascode
  devices cannot share a region as the mirror devices share their source. The cascode row
  repeats its mirror row's labels with one tie-off finger, gate on `b`, wherever the device
  changes, for example `dRtAAtRd` over `dRAARd`. The pattern, and so the centroid, is kept. A run
  of one device has its intermediate node at both ends, or at its inner end when it is a single
  finger at the end of the row, so every tie-off lies between two intermediate nodes. Where
  those sit within a few millivolts of each other, a tie-off conducts next to nothing. In the
  OTA's folding-source cell the reference's intermediate node sits about 40 mV above the fold
  nodes, and at fs 125 C, where the pfets are fast and hot, the tie-offs between them carry
  about 0.6 uA with their gates on `b` (`doc/ota/sizing.md` section 4).
- The cascode row is centred over its mirror row, so the mirror devices and the cascodes share
  their centroid in x, to half a grid step when the two rows' widths differ by an odd number of
  grid steps. With two rows, row 2 of each kind is row 1 reversed, and both groups share one
  centroid in x and y.
- The bias device is drawn in two equal halves, each a short row of its own at the height of a
  cascode row's middle: at both ends of the cascode row in one row, and at the left end of
  cascode row 1 and the right end of cascode row 2 in two rows. Its centroid is therefore the
  cascodes'. The halves sit 0.74 um from the cascode row, so that their lvtn implant keeps
  lvtn.2 spacing (0.38 um) from the row's, each being drawn 0.18 um past its diffusion. Their gates share the cascodes' cb bar,
  and each bias drain strap runs on to that bar, which makes the diode.
- One row, from the bottom: the `ref` gate bar, the mirror row, the mirror's tracks (`s`, `mref`,
  `m1` ...), the cascode side's tracks of the same nets, the cascode row with a b bar below it
  for its dummies and tie-offs, the `cb` bar, and the tracks of the outputs and `ref`. The mirror's
  straps reach up only into the first group of tracks and the cascodes' straps down only into the
  second, so no strap of one row can cross a strap of the other. A met2 column beside the rows
  joins each net's two tracks, and another joins the `ref` track to the `ref` bar.
- Two rows: the same stack up to the `cb` bar, each cascode row's output and `ref` tracks, then the
  stack mirrored about them. Columns join each intermediate net's four tracks, each output's two,
  the `ref` bars with the `ref` tracks, and the two `cb` bars.
- The centroid check reads a cascoded cell as two groups: the mirror devices on `ref`, and the
  cascodes with the bias device on `cb` (doc/checks/centroid.md).

### 5.4 The OTA's cascoded cells

The folded-cascode first stage stacks a pfet cascoded source over its output and an nfet
cascoded sink under it, so at 1.0 V each may take at most 300 mV. The cells that the headroom
bench measures are listed below, with release 1's hand-sized pfet cell, which the bench measured
before. The pfet folding-source cell is the one that the OTA's sizing models. The nfet cell is
release 1's hand-sized cell, which stays because the sizing has no nfet cascoded mirror cell yet.
Each unit carries 10 uA, and each bias device is fed 10 uA, which in the OTA is one more mirror
output.

| cell | use | mirror, a unit | cascode, a unit | bias device | area (um2) |
|---|---|---|---|---|---:|
| `mirror_nlvt_w13p0_l2p5_k1x1x1_nf16_d1_c11p0x2p0_b6p0x1p0x2` | the output branches' sinks, 1:1:1 | 16 x 13/2.5 um | 16 x 11/2.0 um | 2 x 6/1.0 um | 6198.4 |
| `mirror_plvt_w5p0_l1p5_k1x5x5x1_nf8_d1_c5p0x0p35_b5p0x0p5x8` | the folding sources, 1:5:5:1, with `o1` and `o2` the two sources (50 uA each) and `o3` the feed of the nfet bias diode (10 uA) | 8 x 5/1.5 um | 8 x 5/0.35 um | 8 x 5/0.5 um | 4315.2 |
| `mirror_plvt_w8p0_l2p0_k1x2x2_nf16_d1_c11p0x0p75_b11p0x2p5x16` | release 1's hand-sized folding sources, 1:2:2 (20 uA each), measured by the bench before the sizing's cell | 16 x 8/2.0 um | 16 x 11/0.75 um | 16 x 11/2.5 um | 5924.6 |

The areas are the `area_um2` figures of the run of section 5.6, which match those of commit
070f9ad for the two cells of release 1. In the OTA the folding-source cell's ports are joined
as listed below.

| port | in the OTA |
|---|---|
| `ref` | the reference node, fed by the bench's 10 uA `ibias` |
| `o1`, `o2` | the two folding sources, 50 uA each at the design current |
| `m1`, `m2` | the fold nodes, where the input pair's drains join and take about half of each source's current |
| `o3` | the nfet bias diode, about 0.55 V above ground, 10 uA |
| `cb` | the cell's own bias diode, fed about 10 uA by an nfet mirror output |
| `s`, `b` | `vdd` |

The folding-source cell was sized by `blocks/ota/size.py` from the gm/ID tables. Its mirror row
is held near triode, at 0.07 to 0.12 V, because the cascodes take about 165 mV of the 300 mV
that `cascode_headroom` allows.

The sizes of release 1's two cells come from schematic sweeps of candidate sizes in ngspice at
the five corners, run with scratch scripts outside the project that are not committed. The
reasoning behind them is summarised here.

- The headroom is the intermediate node's voltage plus the voltage that the cascode needs above
  it before its output resistance halves. Both devices therefore run in weak or moderate
  inversion at wide W/L, where both voltages are a few kT/q and grow with temperature.
- The bias diode sets the intermediate node through the difference of its VGS and the
  cascode's at their current densities, which also grows with temperature, so the mirror keeps
  roughly the same number of kT/q across it at -40 and 125 C. An earlier pfet sizing in the
  sweeps (8 x 21/3.5 um mirror, 8 x 24/0.75 um cascode, 2 x 24/1.0 um bias) put 117 mV on the
  intermediate node at fs 125 C and read 305.6 mV there. The long 16-finger bias device of
  release 1's pfet cell holds that node at 93 mV.
- At equal headroom the output resistance follows the mirror's W/L. The nfet mirror's 16 x
  13/2.5 um unit (520 um2 of gate) gives 10.6 to 16.6 MOhm. The plain mirror's unit of 4 x
  13/6.5 um (338 um2, section 4) gave 2.4 to 3.0 MOhm in the sweeps, at about 10 mV less
  headroom.
- Tap reach (section 3.3) bounds the stack: one row holds a mirror of up to 13 um fingers under
  a cascode of up to 11 um, so every unit of those cells has 16 fingers.
- Release 1's pfet cell has an output resistance of only 0.30 to 0.36 MOhm, because its mirror
  runs at 65 to 93 mV, under the saturation voltage of a pfet at these densities. The sweeps
  found no pfet sizing under 290 mV at every corner with more voltage across the mirror.

### 5.5 The headroom bench

`benches/primitives/cascode.sp` measures the nfet cell and the folding-source cell of section
5.4, and is `[[bench]] cascode` in `signoff/primitives.toml`, where the locked row
`cascode_headroom` holds `headroom_mv` at 300 mV or less at each of the five corners. The bench
works as follows.

- The reference and the bias device of each cell are fed 10 uA from bench current sources that
  stop short of their rail. Each gives half its current at 0.1 V across it, and all of it but
  2e-9 from 0.2 V. The pfet cell's cascode gates are therefore biased by its own diode, as in
  the OTA, and no bench voltage is set for any corner.
- The pfet cell's `o3` is held 0.55 V above ground by a bench source, at the level of the nfet
  bias diode that it feeds in the OTA.
- The voltage across every other output, from the cell's own rail (ground for the nfet, `vdd`
  for the pfet), is ramped from 0.6 V down to 0 over one second of transient time. On the
  cells' femtofarads this draws femtoamperes, so the run is a DC sweep. An earlier version of
  the deck with a `dc` sweep, run by `signoff sim signoff/primitives.toml cascode` on the
  extraction on top of commit fb7bb71 and not committed, needed gmin stepping at 456 of 601
  points at ff -40 C, and release 1's pfet cells fell into a wrong state near 0.49 V, which
  read 497.5 mV at ff and 495.5 mV at sf. The same stepping appears on the nfet schematic once
  half its mirror fingers are written with drain and source swapped, as Magic writes them. The
  ramp needs it at its first point only.
- Each output's resistance is the derivative of the voltage over that of its current. The
  figure of an output is the voltage at which the resistance first falls to half its value at
  0.5 V. That is the lowest voltage from which it stays at least half all the way to 0.5 V. A
  ramp in which it never falls to half prints no figure, so the run fails.
- `n_headroom_mv` and `p_headroom_mv` are the worse of each cell's ramped outputs, `o1` and
  `o2`, and `headroom_mv` is the worse cell. The bench also prints each cell's lower output
  resistance at 0.5 V, the intermediate node and the cascode gate from the rail, and output 1's
  current error against its units (one for the nfet cell and five for the pfet cell), all at
  0.5 V.
- A third instance of the pfet cell has half of each source's current, 25 uA, taken out of
  `m1` and `m2`, as the input pair does at the fold, and its output 1 gives the `p_fold_`
  figures for this page. The locked row reads the cells at their design current.

The measurement is checked by a second method in `tests/test_cascode_bench.py`. The test runs
the deck directly in ngspice on the cells' schematics at tt 27 C. It also runs a plain `dc`
sweep of the same netlist, one cell at a time, and reads the point from central differences of
the current against the voltage at each output, taken from the cell's own rail. A scratch
script that calls the test's functions, run on the work tree of section 5.6 and not committed,
printed 235.29 mV and 13.39 MOhm from the deck for the nfet cell against 235.38 mV and
13.40 MOhm from the sweep, and 263.91 mV and 0.0637 MOhm for the pfet cell against 263.94 mV and
0.0637 MOhm. A swapped rail or sense would show as a difference of hundreds of millivolts.

The test also plants a series resistance in one output's path. It checks that the reading of
that output rises by 0.3 to 1.0 times its current times the resistance, that the rise is
within 3 mV of what the plain sweep gives with the same resistance added to the output's path,
and that the cell's and the bench's figures follow the planted output in either order. The nfet
cell's reading rises by about 0.93 of the product and the pfet cell's by about 0.48, because
the pfet cell's resistance falls gradually, so its half-value point falls with the 0.5 V point.
The same script printed rises within 0.1 mV of the sweep's in all six planted outputs. A ramp from 0.45 V that
never reaches the knee fails the run.

### 5.6 Results

The figures below come from the bench runs of `signoff run signoff/primitives.toml` in
`.ci/run` on a clean clone of commit 558d92a, on the extraction of both cells. Voltages are from each cell's own rail, and every figure is at 0.5 V
across the cell except the headroom. The pfet cell's output resistance is at 50 uA.

| corner | nfet headroom (mV) | pfet headroom (mV) | nfet rout (MOhm) | pfet rout (MOhm) | nfet V(m), V(cb) (mV) | pfet V(m), V(cb) (mV) | nfet, pfet current error (%) |
|---|---:|---:|---:|---:|---|---|---|
| tt 27 C | 235.2 | 263.9 | 13.38 | 0.0637 | 98.9, 532.1 | 95.2, 417.8 | 0.07, -2.61 |
| ss 125 C | 274.4 | 259.9 | 16.46 | 0.0549 | 116.6, 505.4 | 88.2, 331.9 | 0.05, -0.88 |
| ff -40 C | 208.3 | 276.2 | 10.63 | 0.0783 | 87.1, 549.0 | 103.3, 456.9 | 0.05, -2.65 |
| sf -40 C | 208.1 | 261.3 | 10.60 | 0.0667 | 86.8, 540.4 | 82.2, 688.8 | 0.06, -7.35 |
| fs 125 C | 274.7 | 288.1 | 16.57 | 0.0494 | 116.8, 513.9 | 119.4, 115.1 | 0.04, 10.13 |

`cascode_headroom` is met at 288.05 mV, the pfet cell at fs 125 C, with 11.9 mV to spare. At
ss 125 C the nfet cell is the worse one, at 274.4 mV. The same run read the fold condition as
below, where the output current error is against the 25 uA that the cascode carries.

| corner | pfet headroom at the fold (mV) | rout (MOhm) | output current error (%) |
|---|---:|---:|---:|
| tt 27 C | 279.5 | 0.0892 | 18.0 |
| ss 125 C | 272.2 | 0.0705 | 29.7 |
| ff -40 C | 291.8 | 0.1141 | 11.4 |
| sf -40 C | 278.1 | 0.1004 | 6.2 |
| fs 125 C | 297.1 | 0.0594 | 51.1 |

Release 1's hand-sized pfet cell read as below in the bench runs of `signoff run
signoff/primitives.toml` in `make test` at commit 070f9ad, on its extraction, at 20 uA an output
and 10 uA taken out of each intermediate node at the fold.

| corner | headroom (mV) | rout (MOhm) | V(m), V(cb) (mV) | current error (%) | headroom at the fold (mV) | rout at the fold (MOhm) | current error at the fold (%) |
|---|---:|---:|---|---:|---:|---:|---:|
| tt 27 C | 250.3 | 0.358 | 78.9, 502.9 | -0.44 | 264.4 | 0.534 | 21.2 |
| ss 125 C | 268.7 | 0.362 | 81.4, 411.0 | 0.76 | 282.4 | 0.513 | 27.7 |
| ff -40 C | 235.7 | 0.348 | 75.1, 547.0 | -0.99 | 248.9 | 0.514 | 17.9 |
| sf -40 C | 223.2 | 0.304 | 64.6, 764.4 | -4.14 | 238.3 | 0.468 | 14.1 |
| fs 125 C | 283.5 | 0.346 | 92.5, 190.9 | 6.38 | 294.7 | 0.460 | 39.7 |

The following points matter to the OTA that places these cells.

- The row compares each cell's resistance with its own value at 0.5 V, so it cannot tell a
  mirror that is near triode from one that is well saturated. Such a cell reads a lower figure
  because its resistance is low everywhere. The resistance and current error columns above are
  the guard. The folding-source cell's 0.049 to 0.078 MOhm at 50 uA sets the first stage's
  gain. Its resistance times its current is 1.8 to 2.8 times less than that of release 1's
  pfet cell.
- The folding-source cell's output current is 7.4 % low at sf -40 C and 10.1 % high at fs
  125 C. Its reference sits at the mirror's VSG, its outputs at 0.5 V, and the output
  resistance is low.
- At the fold the cascodes carry half the sources' current. Their VSG falls, the intermediate
  node moves further from `vdd`, and the mirror, which is not saturated, then carries more
  current. The excess goes to the output branch, 6 to 51 % over its 25 uA. The OTA's
  common-mode loop must absorb that current, or the cell needs a cascode bias made for the fold.
- At fs 125 C the folding-source cell's cascode gate sits 115 mV under `vdd`, 4 mV nearer `vdd`
  than its source, so the cascodes conduct the sources' current with a VSG of about -4 mV.
- At sf -40 C the cascode gate sits 689 mV under `vdd`, so the nfet mirror output that feeds
  the bias device in the OTA keeps about 311 mV.

## 6. Cases

The cases in `tests/cases/` that build a mirror are listed below. Each is clean in DRC, LVS, PEX
and LEF in `signoff run signoff/primitives.toml`, and in the centroid and ring checks of
`make test`, which print each cell's centroid table. The areas are the `area_um2` figures of
`signoff run signoff/primitives.toml` in `.ci/run` on a clean clone of commit ed783b1, which
passed every case. The folding-source case came after that commit. Its area is from the run of
section 5.6, which passed it in drc, lvs, pex and lef, and `make centroid` and `make ring` on the
same work tree passed it too.

| case | cell | what it covers | area (um2) |
|---|---|---|---:|
| `mirror_nlvt_w2_l8_k1x1_nf2` | `mirror_nlvt_w2p0_l8p0_k1x1_nf2_d1` | 1:1, the reference at both ends (`dRAARd`) | 385.31 |
| `mirror_nlvt_w1_l1_k1x2x4_nf2` | `mirror_nlvt_w1p0_l1p0_k1x2x4_nf2_d2` | 1:2:4, two dummies an end | 196.88 |
| `mirror_plvt_w2_l2_k1x4_nf2` | `mirror_plvt_w2p0_l2p0_k1x4_nf2_d1` | 1:4 in pfet_01v8_lvt | 223.1 |
| `mirror_nlvt_w1_l1_k1x2_nf2_r2` | `mirror_nlvt_w1p0_l1p0_k1x2_nf2_d1_r2` | two rows, row 2 the reverse of row 1 | 76.46 |
| `mirror_nlvt_w13_l6p5_k1x2x1_nf4` | `mirror_nlvt_w13p0_l6p5_k1x2x1_nf4_d1` | the OTA's nfet cell | 2463 |
| `mirror_plvt_w21_l3p5_k1x2x2x1_nf8` | `mirror_plvt_w21p0_l3p5_k1x2x2x1_nf8_d1` | the OTA's pfet cell | 5612.2 |
| `mirror_nlvt_w2_l1_k1x1_nf2_c2x0p5_b1x4` | `mirror_nlvt_w2p0_l1p0_k1x1_nf2_d1_c2p0x0p5_b1p0x4p0x2` | cascoded 1:1, bias halves of one finger each | 279.44 |
| `mirror_plvt_w2_l1_k1x2_nf2_c2x0p5_bp` | `mirror_plvt_w2p0_l1p0_k1x2_nf2_d1_c2p0x0p5_bp` | cascoded pfet 1:2, cascode gates on the port | 176.89 |
| `mirror_nlvt_w1_l1_k1x2_nf2_r2_c1x0p5_b1x2` | `mirror_nlvt_w1p0_l1p0_k1x2_nf2_d1_r2_c1p0x0p5_b1p0x2p0x2` | cascoded, two rows | 348.79 |
| `mirror_nlvt_w13_l2p5_k1x1x1_nf16_c11x2_b6x1` | `mirror_nlvt_w13p0_l2p5_k1x1x1_nf16_d1_c11p0x2p0_b6p0x1p0x2` | the OTA's cascoded nfet sinks (section 5.4) | 6198.4 |
| `mirror_plvt_w8_l2_k1x2x2_nf16_c11x0p75_b11x2p5` | `mirror_plvt_w8p0_l2p0_k1x2x2_nf16_d1_c11p0x0p75_b11p0x2p5x16` | release 1's hand-sized cascoded pfet folding sources (section 5.4) | 5924.6 |
| `mirror_plvt_w5_l1p5_k1x5x5x1_nf8_c5x0p35_b5x0p5` | `mirror_plvt_w5p0_l1p5_k1x5x5x1_nf8_d1_c5p0x0p35_b5p0x0p5x8` | the OTA's cascoded pfet folding sources as sized by `blocks/ota/size.py` (section 5.4) | 4315.2 |

The pictures below show the 1:2:4 case and the two-row case in the kit's KLayout colours. They were
drawn by `python scripts/picture.py build/gds/CELL.gds doc/primitives/PNG` at commit 8cd2cc2.

![mirror_nlvt_w1p0_l1p0_k1x2x4_nf2_d2](mirror_k1x2x4.png)

![mirror_nlvt_w1p0_l1p0_k1x2_nf2_d1_r2](mirror_r2.png)

The next two pictures show the cascoded 1:1 case and the cascoded two-row case, drawn by the
same command at commit 070f9ad.

![mirror_nlvt_w2p0_l1p0_k1x1_nf2_d1_c2p0x0p5_b1p0x4p0x2](mirror_cascoded.png)

![mirror_nlvt_w1p0_l1p0_k1x2_nf2_d1_r2_c1p0x0p5_b1p0x2p0x2](mirror_cascoded_r2.png)

## 7. Special cases

- The centroid check groups the reference and the outputs through their shared gate,
  so a mirror is one group. `tests/test_centroid.py` compares its centroids with a hand count for
  the 1:2:4 and the two-row case, and builds the 1:2:4 case from a copy of the package patched by
  `tests/faults/mirror_swap.patch`, which swaps the row's first two pairs. The check fails it on
  x, while the netlist still matches.
- A bad parameter is refused with a message that names it and writes no file: a zero, negative
  or non-integer ratio, a ratio list that is not a list, a lone reference, more than 8 outputs,
  the native device, `nokit_nfet`, W or L outside the device's model range, a finger, dummy or row
  count outside its range, and a row of more than 128 fingers (`tests/test_mirror.py`,
  `tests/test_cli.py`).
- Three or more outputs of one size are allowed. Their wire is equal by the rule of section 3.2,
  whatever their sizes.
- A cascoded cell is read by the centroid check as the mirror group `{ref}` and the cascode group
  `{cb}`, which holds the bias device. `tests/test_cascode.py` checks that both groups have no
  spread and share their centroid in x within half a grid step on five cells.
  `tests/test_centroid.py` builds the cascoded 1:1 case from a copy patched by
  `tests/faults/cascode_bias_shift.patch`, which moves the right bias half 10 nm out, and the
  check fails group `{cb}` by 5.0 nm on x.
- A cascoded cell's bad parameters are refused in the same way: a cascode or bias size outside
  the device's range (for example a cascode L of 0.145 um for the nfet or 0.345 um for the
  pfet), a bias device wider than the cascode fingers, which cannot be placed beside the cascode
  row, an odd or out-of-range bias finger count, bias sizes with `bias = "port"` or without them
  with `bias = "device"`, an unknown `bias`, and `nokit_nfet` (`tests/test_cascode.py`,
  `tests/test_cli.py`). A stack deeper than tap reach allows is refused, as in section 3.3.
