# tgate: transmission gate with half-size dummy switches

## 1. Design

The transmission gate is drawn by `brequa/primitives/tgate.py`. An `nfet_01v8_lvt` switch and a
`pfet_01v8_lvt` switch lie in parallel between the input `a` and the sampled side `b`, with their
gates on the complementary clocks `clk` and `clkb`. On the sampled side stand two dummy switches of
half the size, each with its drain and source on `b` and its gate on the opposite clock: the nfet's
dummy on `clkb` and the pfet's dummy on `clk`. The nfets sit in a p-tap ring and the pfets in an
n-well ring, both from the ring generator (`doc/primitives/guardring.md`). This is the switch of
A 0.5-V 8-bit 10-Ms/s Pipelined ADC in 90-nm CMOS (Shen and Kinget), section III, without the
paper's gate-and-body-to-clock connection, which would forward-bias junctions by up to 1.0 V at
this supply.

When the switch opens, about half of each device's channel charge and the charge of its overlap
capacitance on the `b` side is dumped onto `b`. The dummy turns on at the same edge and takes up
the same charge, because its gate area is half the switch's and both of its overlaps face `b`. A
case TOML gives `primitive = "tgate"` and the parameters below.

| parameter | meaning | range |
|---|---|---|
| `n_w_um`, `n_l_um` | W and L of one nfet finger | W 0.42 to 1000 um, L 0.15 to 20 um, on the 5 nm grid |
| `n_fingers` | fingers of the nfet switch | 1 to 64 |
| `p_w_um`, `p_l_um` | W and L of one pfet finger | W 0.42 to 1000 um, L 0.35 to 20 um, on the 5 nm grid |
| `p_fingers` | fingers of the pfet switch | 1 to 64 |
| `dummy` | how each dummy is halved; may be left out, default `count` | `count` (half the fingers) or `width` (half the finger width) |
| `nfet`, `pfet` | the devices; may be left out | `nfet_01v8_lvt` and `pfet_01v8_lvt` |

With `dummy = "count"` each dummy has half the switch's fingers at the switch's own W and L, so the
finger count must be even. With `dummy = "width"` each dummy has as many fingers as the switch at
half the W, so half the W must lie on the 5 nm grid and be at least 0.42 um. Either way every
dummy finger has the switch's L.

Bad input is refused with a message and no file is written: a pfet L below 0.35 um (poly.1b under
lvtn), the native `nfet_03v3_nvt` (its gate cannot turn it off at 1.0 V), a device of the other
type in either place, an unknown device such as `nokit_nfet`, a size off the grid, an odd finger
count with dummies halved by count, and a W whose half is off the grid or under 0.42 um with
dummies halved by width. `tests/test_tgate.py` and `tests/test_cli.py` give one case just past each
limit.

The cell name carries every parameter:
`tgate_nlvt_w<w>_l<l>_nf<n>_plvt_w<w>_l<l>_nf<n>`, with `_dw` added when the dummies are halved by
width, for example `tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16`.

## 2. Ports

The subcircuit's ports and the metal that carries each are listed below.

| port | layer | function |
|---|---|---|
| `a` | met3 track above the two halves | input |
| `b` | met3 track below the two halves | sampled side, where the hold capacitor is tied |
| `clk` | met3 track above the `a` track | gate of the nfet switch and of the pfet dummy |
| `clkb` | met3 track above the `clk` track | gate of the pfet switch and of the nfet dummy |
| `vdd` | met1 on all four sides of the n-tap ring | n-well of the pfets (`USE POWER` in the LEF) |
| `vss` | met1 on all four sides of the p-tap ring | body of the nfets (`USE GROUND` in the LEF) |

The netlist lists every finger as one device: `XSN1` ... for the nfet switch, `XDN1` ... for its
dummy, `XSP1` ... for the pfet switch and `XDP1` ... for its dummy. A switch finger's drain is `b`
and its source `a`, and a dummy finger has both on `b`.

## 3. Structure

### 3.1 Halves and rows

The nfet half stands on the left and the pfet half on its right, with the bottoms of their rings
level and the n-well 0.13 um from the p-tap ring (difftap.11). In each half the switch's fingers
and the dummy's fingers form one row when the dummy is halved by count. The diffusion regions run
`b a b a ... b` under the switch and stay on `b` under the dummy, so the switch's last region is
shared with the dummy. When the dummy is halved by width, it is a second row of its own, bottoms
level, 0.27 um to the right of the switch's row (difftap.3, and npc.2 between the two gate bars' npc). The
implants are then drawn over the gap between the rows, so that no implant gap narrower than
nsdm.1, psdm.1 or lvtn.2 is left.

### 3.2 Gates

The switch's fingers join one poly bar above the row and the dummy's fingers another at the same
level (at its own row's top when halved by width). Each bar carries licons, li1, mcons and a met1
bar, and an npc covers the bar's contacts (licon.15). A met1 pad with a via1 carries the switch's
bar to a met2 column left of the rows and the dummy's bar to one right of them. The columns rise
over the ring to the clock tracks.

### 3.3 Signal wiring

A met2 strap rises from every `a` region across the gate bars to the `a` track, and one falls from
every `b` region across the ring's bottom side to the `b` track. The `b` net therefore crosses no
clock wiring: no metal of `b` overlaps clock metal on its own layer or the next, from li1 to met3.
The only clock coupling into `b` is then the devices' own, which the dummies cancel.
`test_sampled_side_crosses_no_clock_wiring` holds this on every case, and a clock strap planted over
the `b` track is seen by the same rule. The `a` straps cross the gate bars, which couples the clocks
into `a`. With `a` driven by a source of negligible impedance at the clock edge, that coupling
leaves no step on the held sample; resistance in series with `a` adds to the step.

### 3.4 Rings

The nfet half's p-tap ring is tied to `vss` and the pfet half's n-tap ring, with the n-well over it
and all it encloses, to `vdd`. The two rings stand side by side, so the ring check takes each
device as enclosed by the ring whose outer edge it overlaps (`doc/checks/ring.md` section 2.5).

## 4. The stage's switch and its rows

### 4.1 Cell

The stage's switch is `tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16`: an nfet of 4 fingers of
5/0.15 um (20 um), a pfet of 16 fingers of 2/0.35 um (32 um), and dummies halved by count (2 nfet
fingers and 8 pfet fingers). Its area is 232.22 um2. It is extracted with wire resistance
(`parasitics = "rc"` in `signoff/primitives.toml`).

Each half carries the input alone near its own rail, so each is sized at the corner that slows it.
The pfet alone carries 3 VDD/4 at sf -40 C, and the nfet alone carries VDD/4 at fs -40 C. The pfet's
L is the least that the generator allows for it (0.35 um, poly.1b), because at a given on-resistance
the channel charge grows with the square of L. The nfet's fingers are wide because, in the kit's
nfet_01v8_lvt model, narrow fingers conduct less per micron of width near threshold, and at VDD/4
the nfet runs close to its threshold. `python scripts/tgate_ron.py build/spice/CELL.spice DIR` (work
tree on top of c521fae) on the schematic of the case `tgate_nlvt_w2p0_l0p15_nf8_plvt_w3p0_l0p5_nf12`
(8 nfet fingers of 2 um, 16 um) read 2702 ohm at VDD/4 at fs -40 C. The stage's 4 fingers of 5 um
(20 um) read 1077 ohm there, 2.5 times less for 1.25 times the width. The pfet's 32 um hold the
on-resistance near 2.3 kohm at sf -40 C with the hold step under 2 mV on the schematic, so each row
keeps more than a fifth of its limit (section 4.3).

### 4.2 The switch bench

`benches/primitives/tgate.sp` is the `tgate` bench of `signoff/primitives.toml`. Its figures are
listed below. Each is the worst of its sweep, and the bench prints the input where each binds.

| figure | measured as | row |
|---|---|---|
| `ron_ohm` | the largest of 1 mV / I with 1 mV across the switch, clocks at the rails, inputs from 0 to VDD/4 and from 3 VDD/4 to VDD in steps of VDD/80 (two DC sweeps) | `tgate_ron`, 3000 ohm or less |
| `pedestal_mv` | the step of largest magnitude, with its sign, of v(b) - v(a) read 2 ns after a 100 ps clock edge ends minus its value when the edge starts, on 0.5 pF, for inputs of VDD/10, VDD/4, 3 VDD/4 and 9 VDD/10 | `tgate_pedestal`, -3 to +3 mV |

For the step, four copies of the cell, one for each input, each hold 0.5 pF, and one transient run
opens all four with the same edge of `clk` falling and `clkb` rising together. Each `a` is driven
by an ideal voltage source, and `clk` and `clkb` by ideal sources whose edges start and end at the
same instants. The step's figures hold under these conditions: resistance in series with `a` adds
to the step (section 3.3), and so does skew between `clk` and `clkb`. The run starts from its
operating point, so `b` starts at its input. The largest time step is 2 ps.
`test_step_settles_in_the_time_step` holds every step within 1 % of a run at 1 ps with a ten
times tighter relative tolerance. Each figure is taken at -40 and 125 C at each of the five
corners.

### 4.3 Results

The extraction's figures below were printed by `signoff run signoff/primitives.toml` in `.ci/run`
on a clean clone of commit c521fae (two cores), on the extraction with wire resistance, with the
input where each binds. The schematic's figures were printed by `signoff sim CONFIG tgate
--schematic --at temp=-40,125` on the same deck and cell, with a scratch configuration that
includes `signoff/primitives.limits.toml` and lists this cell and the `tgate` bench alone (work
tree on top of c521fae, the deck and the cell unchanged). The schematic's step includes no
junction capacitance, because the generated netlist gives no diffusion areas.

| corner | temperature | ron, extraction (ohm) | ron, schematic (ohm) | step, extraction (mV) | step, schematic (mV) |
|---|---:|---:|---:|---:|---:|
| tt | -40 C | 813.9 (3 VDD/4) | 786.3 | -0.450 (9 VDD/10) | -0.827 |
| tt | 125 C | 590.0 (3 VDD/4) | 562.39 | -1.068 (9 VDD/10) | -1.5997 |
| ss | -40 C | 1512.7 (3 VDD/4) | 1485.1 | +0.320 (VDD/10) | -0.31753 |
| ss | 125 C | 731.1 (3 VDD/4) | 703.51 | -0.807 (9 VDD/10) | -1.2658 |
| ff | -40 C | 564.2 (3 VDD/4) | 536.62 | -1.076 (9 VDD/10) | -1.6005 |
| ff | 125 C | 498.8 (3 VDD/4) | 471.22 | -1.061 (9 VDD/10) | -1.6051 |
| sf | -40 C | **2334.3** (3 VDD/4) | 2306.7 | +0.559 (VDD/10) | +0.48979 |
| sf | 125 C | 775.0 (3 VDD/4) | 747.44 | -0.680 (9 VDD/10) | -1.1007 |
| fs | -40 C | 1101.7 (VDD/4) | 1076.8 | **-1.334** (9 VDD/10) | -1.9236 |
| fs | 125 C | 499.3 (3 VDD/4) | 471.69 | -0.885 (3 VDD/4) | -1.3598 |

`tgate_ron` binds at sf -40 C at 3 VDD/4, where the pfet alone carries the input, at 2334 ohm
against 3000 ohm. `tgate_pedestal` binds at fs -40 C at 9 VDD/10 at -1.334 mV against -3 mV.
The extraction reads 25 to 28 ohm more than the schematic at every condition, which was not
split between the wiring and the devices' extracted geometry. Where the step binds at 3 VDD/4 or
9 VDD/10, the extraction's step is 0.38 to 0.59 mV smaller in magnitude than the schematic's.
The extracted netlist gives the devices' diffusion areas, and so junction capacitance on `b`,
which is the likely cause, though no run isolated it. At VDD/10 at ss and sf -40 C, where the
steps are small, the extraction's step is positive.

The step at 9 VDD/10 is negative, opposite to the holes that the pfet lets go of, so the dummies
there take up slightly more charge than the switch dumps. With the dummies deleted from the
netlist, the same deck at tt 27 C reads +27.7 mV at 9 VDD/10 and -15.8 mV at VDD/10 on the
schematic (`test_dummies_cut_the_step`, which needs ten times the cell's own step at every input),
against -1.364 and +0.303 mV with them.

Halving the dummies by width leaves a larger step than halving them by count, because the model's
charge per micron depends on the finger width. The same deck at tt 27 C on the schematic of the
stage's sizes with `dummy = "width"` (`tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16_dw`, not a
case, run by a scratch script that is not committed) read -2.025 mV at 9 VDD/10 and +0.415 mV at
VDD/10, against -1.364 and +0.303 mV for the stage's switch. The stage's switch is therefore halved
by count, and `dummy = "width"` serves only where a finger count is odd.

### 4.4 On-resistance over the whole range

The plot below gives the on-resistance of the stage's switch from 0 to VDD at the five corners and
the two temperatures, and at tt 27 C. It was drawn by `python scripts/tgate_ron.py
build/spice/tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16.spice doc/primitives/` on the schematic
at commit c521fae, which also wrote its table `doc/primitives/tgate_ron.csv`. The shaded bands are
the two that `tgate_ron` holds. The script's sweep is a deck of its own, and
`tests/test_tgate_ron.py` holds its worst in the held bands at tt 27 C within 0.2 % of the switch
bench's `ron_ohm` on the same schematic, at the same input. The same file tests the script's pick
of the larger band in both orders and its refusal of a missing netlist, a cell with other ports
and a netlist that ngspice cannot run.

![on-resistance of the stage's switch](tgate_ron.svg)

At 1.0 V the gate has a dead band near mid-rail, where neither device is on enough. The largest
on-resistance in it, and where it falls, is listed below from the same run.

| condition | peak (ohm) | at (V) | at 0.4 V (ohm) | at 0.5 V (ohm) |
|---|---:|---:|---:|---:|
| tt 27 C | 4294 | 0.4375 | 3299 | 2981 |
| tt -40 C | 34300 | 0.4500 | 16320 | 16220 |
| ss -40 C | 297700 | 0.4625 | 76210 | 154800 |
| sf -40 C | 129900 | 0.5375 | 3563 | 81120 |
| fs -40 C | 9796 | 0.3625 | 6838 | 2007 |
| ff 125 C | 776.2 | 0.5000 | 567.5 | 776.2 |

The rows hold only the bands near the rails. Near mid-rail the switch reads up to 298 kohm at
ss -40 C, which on 1 pF is a time constant of 0.3 us, so it must not be used there. In the 1.5-bit
stage the only transmission gates are the summing-node switches, at the OTA's input common mode of
VDD/4 or less. The stage's other switches, whose nodes sit near mid-rail, are chosen and proven at a
later step with rows of their own.

### 4.5 Tests of the measurements

`tests/test_tgate_bench.py` runs the deck directly in ngspice on the schematic at tt 27 C. Its
cases are listed below.

| test | case | expected |
|---|---|---|
| `test_resistor_reads_its_resistance` | a 1 kohm bench resistor in place of the switch; then 3010 ohm | 1 kohm within 0.5 % in both bands; 3010 ohm reads past 3000 ohm |
| `test_larger_band_is_picked` | a bench resistance falling with the input, one rising with it, and one with peaks at 13 and 67 VDD/80 | the larger band and the input where it binds |
| `test_ron_agrees_with_small_signal` | the switch's devices in an AC run at the input where each band binds | within 2 % (about 330 and 640 ohm) |
| `test_planted_step_reads_back` | each hold switch replaced by 1 Tohm (held open) or 4 kohm (held on), and a 0.5 fF bench capacitor stepped by +1 V or -1 V into `b` at VDD/4 with the edge | +1.0 or -1.0 mV within 5 % when open, and within 1 % of the computed value (0.36 mV, decayed through 4 kohm) when on |
| `test_step_past_limit_reads_past_it` | 1.52 fF stepped by +1 V and -1 V | +3.03 and -3.03 mV |
| `test_largest_step_is_picked_with_its_sign` | a larger step at each input in turn with a smaller one of the other sign at another input | the larger, with its sign and input |
| `test_switch_holds_after_the_edge` | the input at VDD/4 stepped by 100 mV after the edge | `b` holds its sample |
| `test_step_settles_in_the_time_step` | a run at 1 ps with reltol 1e-4 | each step within 1 % |
| `test_dummies_cut_the_step` | the dummies deleted from the netlist | ten times the step at every input, falling below mid-rail and rising above it |
| missing and garbled input | a missing cell, a figure left out of the print line, five garbled decks, a missing plant line | an error, never a figure |

The issue's test of the step "with the switch held on" is met by the 4 kohm case. With the cell
itself held on, the planted step decays through its few hundred ohms in about 0.2 ns, long before
the read-out. With the cell held open, its own capacitance on `b` takes 13 % of the step: a
run of the deck on the schematic at tt 27 C with the clocks held in the hold phase (a scratch
change of the deck on the work tree on top of c521fae, not committed) read 0.8665 mV, which puts
about 77 fF on `b`. Both hold cases therefore replace the cell by a bench resistor.

## 5. Cases

The cases in `tests/cases/` are listed below. Each is clean in drc, lvs, pex and lef in
`signoff run signoff/primitives.toml` and passes the ring check in `make test`. The areas are that
run's `area_um2` figures at commit c521fae.

| cell | nfet | pfet | dummies | area (um2) |
|---|---|---|---|---:|
| `tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16` | 4 x 5/0.15 um | 16 x 2/0.35 um | by count | 232.22 |
| `tgate_nlvt_w0p42_l0p15_nf2_plvt_w0p42_l0p35_nf2` | 2 x 0.42/0.15 um | 2 x 0.42/0.35 um | by count | 47.124 |
| `tgate_nlvt_w2p0_l0p15_nf8_plvt_w3p0_l0p5_nf12` | 8 x 2/0.15 um | 12 x 3/0.5 um | by count | 199.88 |
| `tgate_nlvt_w1p0_l0p15_nf1_plvt_w1p0_l0p35_nf3_dw` | 1 x 1/0.15 um | 3 x 1/0.35 um | by width | 67.455 |
| `tgate_nlvt_w0p84_l0p2_nf3_plvt_w2p0_l0p35_nf5_dw` | 3 x 0.84/0.2 um | 5 x 2/0.35 um | by width, the nfet's at 0.42 um | 110.97 |

The transmission gate has no matched devices, so the centroid check does not run on it.

## 6. Pictures

The pictures below show the stage's switch and the case with dummies halved by width, in the
kit's KLayout colours. They were drawn by `python scripts/picture.py build/gds/CELL.gds
doc/primitives/tgate_stage.png` and `... doc/primitives/tgate_dw.png` at commit c521fae. In each
the nfet half stands in its p-tap ring on the left and the pfet half in its n-well ring on the
right. The `b` track runs below the halves, and the `a`, `clk` and `clkb` tracks above them.

![the stage's switch](tgate_stage.png)

![dummies halved by width](tgate_dw.png)
