# diffpair: ABBA common-centroid pair

## 1. Design

The pair is drawn by `brequa/primitives/diffpair.py` in one row of fingers on shared diffusion,
with dummies at both ends and a closed tap ring around it. A case TOML gives
`primitive = "diffpair"` and the parameters below.

| parameter | meaning | range |
|---|---|---|
| `device` | `nfet_01v8_lvt`, `pfet_01v8_lvt` or `nfet_03v3_nvt` | these three |
| `w_um` | W of one finger | lvt devices: at least 0.42 um; native: one of the nine model sizes below |
| `l_um` | L of one finger | nfet_01v8_lvt 0.15 to 20 um; pfet_01v8_lvt 0.35 to 20 um; native: one of the nine model sizes |
| `fingers` | fingers per device | even, 2 to 64 |
| `dummies` | dummy fingers per end | 1 to 8 |

The native `nfet_03v3_nvt` has a model only at these finger sizes (W, L) in um: (0.42, 0.5),
(0.42, 0.6), (0.42, 0.8), (0.7, 0.5), (0.7, 0.6), (1, 0.5), (1, 0.6), (4, 0.5) and (10, 0.5).
Any other size is refused before anything is drawn. The pfet is refused under L = 0.35 um, because
poly.1b sets that length for a pfet under lvtn.

The cell name carries every parameter: `diffpair_<tag>_w<W>_l<L>_nf<fingers>_d<dummies>`, with the
tags `nlvt`, `plvt` and `nnvt`, for example `diffpair_nnvt_w10p0_l0p5_nf20_d2`.

The two-row cross-quad option is not built yet (pending row `todo:primitive:diffpair_abba`).

## 2. Ports

The ports and the metal that carries each of them are listed below. The subcircuit's port order
is `da db ga gb s b`.

| port | layer | function |
|---|---|---|
| `da`, `db` | met3 track (A on top, B at the bottom) | drains of A and B |
| `ga`, `gb` | met1 bar (A on top, B at the bottom) | gates of A and B, every finger contacted on a poly bar |
| `s` | two met3 tracks, outermost top and bottom, joined by the met2 straps | common source |
| `b` | met1 on all four sides of the tap ring | body, and the gates of the dummies |

The netlist lists every finger as one device (`XA1`, `XB1`, `XD1` and so on), dummies included.
For `nfet_01v8_lvt` and `nfet_03v3_nvt`, `b` is the p-tap ring and so the substrate. For
`pfet_01v8_lvt`, `b` is the n-tap ring and its n-well.

## 3. Structure

### 3.1 Row and routing

- The row is `d..d ABBA..ABBA d..d` at a pitch of L + 0.28 um (licon.11, licon.1, licon.11).
  Between an A and a B finger the diffusion is `s`. Between two A fingers, or two B fingers, it is
  their drain.
- A's gate bar and the dummies' bars are on top, B's bar at the bottom, 0.34 um from the diffusion
  (poly.8 and poly.2). The same gap holds licon.14, and licon.9 for the pfet. npc covers the poly
  contacts (licon.15).
- Each diffusion region is contacted by licon, li1, mcon and a met1 strap, and reaches its met3
  tracks through via1, a met2 strap and via2. Each drain track lies next to its own gate bar, and
  the source tracks are outermost.
- The ring's tap is 0.29 um wide, with licons, li1, mcons and met1 along its whole length. Its inner
  edge is 0.3 um clear of the core's outermost shape, implants included, and at least difftap.3
  (0.27 um) from the diffusion, or difftap.15b (0.37 um) for the native device.

### 3.2 Layers of each device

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

## 4. The OTA's input pair and its offset

### 4.1 Sizing

The OTA's input pair is the native `diffpair_nnvt_w10p0_l0p5_nf20_d2`: 20 fingers of
10 x 0.5 um a side and two dummies per end, 568 um2. The locked row `pair_offset` holds its offset
at 1.5 mV sigma or less over 40 fixed-seed samples on the extraction.

The size was chosen from the runs in the table below. The bench of section 4.2 was run with 40
samples per corner on the extraction of each cell. The 16-finger figures come from
`signoff sim` with a scratch configuration that pointed the same deck at
`diffpair_nnvt_w10p0_l0p5_nf16_d2` (work tree on top of commit 310de69, not committed). The
20-finger figures come from `signoff sim signoff/primitives.toml pair --corner C --samples 40` at
commit 310de69.

| fingers a side | gate area a side (um2) | sigma tt 27 C (mV) | sigma ss 125 C (mV) | sigma ff -40 C (mV) |
|---:|---:|---:|---:|---:|
| 16 | 80 | 1.374 | 1.418 | 1.357 |
| 20 | 100 | 1.311 | 1.354 | 1.292 |

Sixteen fingers meet the limit, but with only 5 % to spare at ss 125 C. Twenty fingers were chosen
to leave about 10 % at every corner. The cost is input capacitance. While sizing, an ngspice
operating point (tt 27 C, work tree on top of 058607b, a netlist with the generator's device list,
not committed) gave a gate capacitance of side A of 72 fF at 16 fingers and 104 fF at 24 fingers,
so about 90 fF is expected at 20. The 20-finger cell itself was not simulated for it. That is part of the 0.163 pF per side that the OTA's
gain error row allows at its summing node, and the sizing of release 2 must account for it.

For comparison, the kit's model of this device shifts its threshold by 1.37 times a random term of
6.0 mV um / sqrt(W L) (`models_fet.spice`, `delvto` of `sky130_fd_pr__nfet_03v3_nvt`), which is
3.68 mV per 10 x 0.5 um finger. That gives 3.68 / sqrt(20) = 0.82 mV per side and 1.16 mV for the
20-finger pair, and 1.30 mV for the 16-finger pair. The bench on the 16-finger schematic read
1.42 mV over 300 samples at tt 27 C (`signoff sim ... --schematic --samples 300` with a scratch
configuration, work tree on top of 058607b, not committed), about 9 % above this estimate from the
threshold term alone, and
the 40-sample runs of the table are 4 to 16 % above it. A factor of 2 or a lost sqrt(2) would show.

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
`signoff sim signoff/primitives.toml pair --corner C --samples 0` on the extraction at commit
310de69, is given below.

| corner | VGS (mV) | VDS (mV) | nominal vos_mv (mV) |
|---|---:|---:|---:|
| tt 27 C | -244 | 306 | -0.005 |
| ss 125 C | -334 | 216 | -0.030 |
| ff -40 C | -189 | 361 | -0.001 |

The smallest VDS, 216 mV at ss 125 C, is more than six times kT/q. A lower common mode would give
more VDS but turns the end dummies on further (section 5.2).

### 4.3 Check of the measurement

`tests/test_pair_bench.py` runs the deck in ngspice directly, without signoff, with the kit's tt
models, mismatch off, and the cell's generated schematic. A 1 mV source planted in series with
gate A reads +1 mV within 2 %, and -1 mV when the source is reversed. With nothing planted the
reading stays within 20 uV of zero. A plant just inside the sweep reads back, and one just past it
gives no figure. A missing cell file, a garbled deck line and any text ngspice writes to stderr fail
the run.

## 5. Special cases

### 5.1 Unequal drains

The core's two end regions are A drains, so `da` has fingers/2 + 1 diffusion regions and `db` has
fingers/2. The drain junction capacitance of A is therefore larger than B's (2:1 at fingers = 2).
This is inherent to one-row ABBA on shared diffusion. Use the pair where the drain nodes have a low
impedance, as in the folded cascode, until the balanced pattern and the cross-quad exist.

### 5.2 End dummies

Every dummy gate is on `b`. The dummy region next to the core is `da` and every other dummy region
is `s`, so the first dummy at each end is an off device from `da` to `s`, which LVS compares. In
the native pair these dummies are not fully off. Their leakage into `da` puts -5 uV (tt 27 C) and
-30 uV (ss 125 C) on the nominal offset in the table of section 4.2. A nominal run on the
16-finger schematic with the common mode lowered to 0.2 V read about -0.1 mV at ss 125 C, so the
OTA's choice of common mode must keep this term in view.

### 5.3 Bad input

A parameter outside its range raises a `ValueError` that names the parameter, its value and the
limit, and no file is written. This covers the pfet at L = 0.15 um, a native size off the nine
model sizes (W 5 um at L 0.5 um, or L 0.9 um) and an unknown device such as `nokit_nfet`.

## 6. Sign-off state

`signoff run signoff/primitives.toml` at commit 310de69 (signoff 1.6c) passed drc (the KLayout
deck and Magic), lvs, pex and lef on every cell below, and met `pair_offset` at 1.311 mV sigma
(tt, 40 samples, extracted). The run ended `SIGNOFF OPEN` on `nmirror_ratio`, `pmirror_ratio` and
`cascode_headroom` only, whose cells are not built yet. The area (signoff's `CELL.area_um2`, the
bounding box including the implant, n-well or hvi around the ring) and the wiring capacitance
(`CELL.wiring_fF`) from that run are listed below.

| cell | device | W x L (um), fingers, dummies | area (um2) | wiring (fF) |
|---|---|---|---:|---:|
| diffpair_nlvt_w0p42_l0p15_nf2_d1 | nfet_01v8_lvt | 0.42 x 0.15, 2, 1 | 27.1 | 5.6 |
| diffpair_nlvt_w1p0_l0p5_nf2_d1 | nfet_01v8_lvt | 1 x 0.5, 2, 1 | 43.3 | 8.0 |
| diffpair_nlvt_w2p0_l0p35_nf4_d2 | nfet_01v8_lvt | 2 x 0.35, 4, 2 | 71.5 | 16.8 |
| diffpair_nlvt_w5p0_l1p0_nf8_d1 | nfet_01v8_lvt | 5 x 1, 8, 1 | 262.1 | 49.3 |
| diffpair_plvt_w0p42_l0p35_nf2_d1 | pfet_01v8_lvt | 0.42 x 0.35, 2, 1 | 35.5 | 12.2 |
| diffpair_plvt_w2p0_l0p5_nf4_d1 | pfet_01v8_lvt | 2 x 0.5, 4, 1 | 75.2 | 28.5 |
| diffpair_plvt_w5p0_l1p0_nf8_d2 | pfet_01v8_lvt | 5 x 1, 8, 2 | 293.0 | 97.8 |
| diffpair_nnvt_w0p42_l0p5_nf2_d1 | nfet_03v3_nvt | 0.42 x 0.5, 2, 1 | 40.8 | 6.8 |
| diffpair_nnvt_w0p42_l0p8_nf4_d1 | nfet_03v3_nvt | 0.42 x 0.8, 4, 1 | 77.4 | 14.2 |
| diffpair_nnvt_w4p0_l0p5_nf8_d1 | nfet_03v3_nvt | 4 x 0.5, 8, 1 | 154.8 | 37.2 |
| diffpair_nnvt_w10p0_l0p5_nf16_d2 | nfet_03v3_nvt | 10 x 0.5, 16, 2 | 470.4 | 125.3 |
| diffpair_nnvt_w10p0_l0p5_nf20_d2 | nfet_03v3_nvt | 10 x 0.5, 20, 2 | 567.5 | 153.5 |

Not built yet: the centroid check and the finger-swap fault, the guard-ring primitive with its ring
check and ring-cut fault, and the cross-quad option.
