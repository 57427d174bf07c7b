# Residue amplifier budget

## 1. Design

This page turns the locked rows of `signoff/ota.limits.toml` into the numbers that size the
residue amplifier, before any netlist exists. Each number gives its formula and the condition of
the 15 (tt, ss, ff, sf, fs at -40, 27 and 125 C, VDD = 1.0 V) at which it binds. The figures come
from `blocks/ota/size.py`, which reads the gm/ID tables of `doc/gmid.md` and the design choices of
`blocks/ota/budget.toml`, and from its report `doc/ota/sizing_tables.md` (run as
`python blocks/ota/size.py --report doc/ota/sizing_tables.md` at commit 52b2d6a). Every figure
here is an estimate from table lookups unless a simulation is named. Section 10 lists what the
estimates cannot see and which bench will measure it.

The circuit follows the plan (Fig. 4 of the Shen and Kinget paper, Section IV, moved to 1.0 V):

- a native nfet_03v3_nvt input pair with an nfet tail, folded into pfet sources and pfet
  cascodes, with nfet cascodes and nfet sinks below the first stage's outputs;
- a common-source nfet second stage with pfet loads, Miller capacitors and nulling resistors;
- in each stage, two res_xhigh_po sensing resistors with MIM shunts that drive that stage's load
  gates (the sinks in the first stage, the pfet loads in the second);
- a bias made of the folding-source cell and an nfet mirror from the 10 uA `ibias`, an nfet
  cascode bias stack, and one servo that sets the second stage's level shift.

The first stage's CMFB carries no level shift. Its sinks are scaled copies of the common-source
device in density, and the sensing resistors tie their gates to the first stage's output common
mode, so the sinks act as the diode-connected replica of design review DR-1. The output common
mode settles at the gate voltage at which the sinks carry the folded current, and the
common-source devices, whose gates sit at that voltage, carry that current times their density
ratio. No servo is needed for the second-stage current, and its spread over the 15 conditions is
that of the folded current and of the two devices' VDS (section 6).

Every device and passive is a slot of one cell that a release 1 generator draws. Section 9 lists
the cells.

## 2. Load, feedback factor and input capacitance

| quantity | formula | value | binds at |
| --- | --- | --- | --- |
| feedback factor | beta = C_F / (C_S + C_F + C_IN) | 0.421 to 0.428 | least at ff -40 C |
| input capacitance | C_IN = cgg of the pair + 15 fF allowance for the summing node's wiring and switches | 0.169 to 0.188 pF | largest at ff -40 C |
| load in the amplify phase | C_L,eff = C_L + C_F (1 - beta) | 1.29 pF | with beta |

C_S = C_F = 0.5 pF and C_L = 1 pF per side are the MDAC bench's. The locked gain_err row was
derived with beta = 0.43, which allows C_IN = 0.163 pF. The pair's size is set by the locked
pair_offset row (1.5 mV sigma on the OTA's pair cell), and the two cannot both be met with the
native device's widest bin. The pair bench measured 1.226 mV on the 20-finger cell (extraction,
`doc/primitives/index.md`), which scales as one over the root of the finger count. The table
below gives the trade, from scratch runs of size.py's evaluation with m2's finger count changed
(work tree on top of commit b6de452, not committed).

| fingers a side | pair sigma, scaled (mV) | C_IN, largest (pF) | beta, least | gain that gain_err needs (dB) |
| ---: | ---: | ---: | ---: | ---: |
| 12 | 1.58 | 0.147 | 0.436 | 49.9 |
| 14 | 1.47 | 0.168 | 0.428 | 50.0 |
| 16 | 1.37 | 0.188 | 0.421 | 50.2 |
| 18 | 1.29 | 0.209 | 0.414 | 50.3 |

Only 12 fingers hold beta at 0.43, and they miss pair_offset. The sizing keeps 16 fingers, which
hold pair_offset with 9 % to spare (40 samples estimate a sigma within about 11 %), and carries
the lower beta into every figure that depends on it. The gain line of section 5 is derived from
gain_err at each condition's own beta, so it asks 50.2 dB rather than 50.0 dB, and the
closed-loop time constant is 2 % longer than at beta = 0.43.

## 3. The folding sources and the headroom row

The pfet folding sources are the outputs of one low-voltage cascoded mirror cell
(`mirror_plvt_w5p0_l1p5_k1x5x5x1_nf8_d1_c5p0x0p35_b5p0x0p5x8`, `doc/primitives/mirror.md`
section 5). Its reference unit carries `ibias` under a cascode of its own, two outputs of five
units each are the folding sources (o1 and o2, their intermediate nodes the fold nodes), a
one-unit output feeds the nfet bias mirror (o3), and the cell's own bias diode sets the cascode
gates. The release 1 folding-source cell carried 20 uA a side with a bias device of its own
current density, so it cannot serve at these currents.

The locked cascode_headroom row holds every cascoded cell that the OTA uses at 300 mV: the lowest
voltage across the cell at which its output resistance is half its value at 0.5 V, at its design
current, with its cascode gates biased as in the OTA. Schematic runs of the cascode bench on
candidate cells (the deck with the candidate in place of the pfet cell, direct ngspice at the five
primitive corners, work tree on top of commit b6de452, not committed) found that the cascodes
take 145 to 175 mV of it above the intermediate node, whatever the bias. That leaves the mirror
row about 0.12 V at the cell's design current. The first candidate, biased so that the folding
sources held 50 mV of VDS over VDSAT at every condition (a 4-finger bias diode of L 1.0 um),
read 332 to 394 mV, worst at fs 125 C, and was dropped. The cell's bias diode is therefore long
and wide enough (8 fingers of L 0.5 um) to hold the intermediate node at 0.07 to 0.12 V, and the
folding sources run near triode at 85 to 157 mV (gm/ID 7.5 to 12.9). The cascode bench measures
the chosen cell as the locked row's pfet cell (`doc/primitives/mirror.md` section 5.6).

The cost of this is in the first stage's transconductance and gain. The sources' gds enters the
fold, so only 0.64 to 0.78 of the pair's gm reaches the output (section 4), and the first stage's
output resistance falls to 36 to 53 kohm. The second stage's longer pfet load (L 1.5 um) makes up
the gain.

The cell's reference mbp and its output mpn sit at the intermediate node's voltage too, under
their VDSAT, while the reference's cascode mbpr keeps at least 74 mV over its own. The sizing
takes each of these devices at the VDS it has, so their currents carry the error. The folding
sources carry 50.3 to 59.6 uA a side against a nominal 50 uA.

## 4. Speed: GBW, settling and phase margin

| quantity | formula | value | binds at |
| --- | --- | --- | --- |
| first-stage transconductance | gm1 = gm_pair G4 / (G4 + gds3 + gds2), G4 = gm4 + gmb4 + gds4 | 0.64 to 0.78 of the pair's gm, 299 to 548 uS | least at ss 125 C |
| Miller capacitor | C_C = 0.697 pF nominal, times the cap corner (0.890 low, 1.115 high), plus cgd of the common-source device | 0.667 to 0.824 pF | |
| GBW | gm1 / (2 pi C_C) | 57.9 to 130.5 MHz | least at ss 125 C, greatest at ff -40 C |
| crossover | beta GBW | 24.8 to 54.9 MHz | greatest at ff -40 C |
| settling | slewing at min(I_c / C_C, I2 / C2), then ln(500) closed-loop time constants | 18.3 to 40.0 ns, limit 45 ns | ss 125 C |
| second pole | p2 = gm7 C_C / (C1 C2 + C_C (C1 + C2)) | 102 to 119 MHz | least at fs -40 C |
| fold pole | (G4 + gds3 + gds2) / (cdd2 + cdd3 + css4 + the cell's idle fingers) | 451 to 656 MHz, at least 11.7 times the crossover | ff -40 C |
| phase margin | 90 - atan(fc/p2) - atan(fc/fold) - atan(fc/p3) - atan(fc/zero) | 60.1 to 77.4 deg, line 60 deg | ff -40 C |

The settling figure is held at the slowest condition (ss 125 C, cap high), where the pair's gm/ID
is least and the fold passes least of it. The phase margin is held at the fastest (ff -40 C, cap
low), where the crossover is highest. The GBW spreads 2.25 times over the 15 conditions. The
sizing applies the cap corner to C_C in its calculation, as design review SR-1 asks.

The second pole uses the full two-stage expression (design review SR-1). C1, at the first stage's
output, holds the common-source device's cgs, both cascodes' drains and the first-stage shunt. C2
holds C_L,eff, both second-stage drains and the second-stage shunt. The nulling resistor is two
units of 5.73 by 3.5 um in series, 2.53 kohm nominal, above 1/gm7, so the zero lies in the left
half-plane at every condition (81 to 141 MHz) and the pole it adds, 1/(2 pi R_z C1), lies at
103 MHz or above. The fold node is the third pole of design review SR-2, held at 4 times the
crossover or more. Its capacitance holds the cascode's source capacitance and the diffusions of
the cell's tie-off and end dummy fingers on the fold node (42 on the worse side, each an idle
cascode finger's drain at the fold node's voltage), which the first stage's AC check found
(section 4 of `doc/ota/sizing.md`).

The phase-margin line is 55 deg plus 5 deg for what the estimate leaves out. The estimate is a
sum of single-pole lags at the crossover, which is the usual first cut and not the loop bench's
figure. With the second-stage current 2.2 sigma low (section 7) the least margin is 55.8 deg at
ff -40 C, against 55 deg.

## 5. Gain

| quantity | formula | value | binds at |
| --- | --- | --- | --- |
| first-stage gain | gm1 (R_up \|\| R_down \|\| R_1) | 21.2 to 29.3 dB | ss 125 C |
| second-stage gain | gm7 (ro7 \|\| ro8 \|\| R_2 \|\| R_2s) | 33.0 to 34.1 dB | |
| total | | 54.5 to 63.4 dB | ss 125 C |
| with the resistors' drift | the same with the sensing resistors 1.107 times at -40 C, 0.880 times at 125 C | 54.4 dB least | ss 125 C |
| line | 20 log10((100 / 0.73 - 1) / beta) + 3 dB | 53.2 to 53.3 dB | with beta |

R_up is the pfet side's cascoded resistance, (gm4 + gmb4) / (gds4 (gds3 + gds2)), and R_down the
nfet side's, (gm5 + gmb5) / (gds5 gds6). R_1 is one first-stage sensing resistor (1.0 Mohm
nominal, 16 units), a load to the differential signal because the midpoint is a virtual ground
for it. R_up, with the folding sources near triode, sets the first stage's output resistance,
so the sensing resistors cost little gain.

gain_err binds before dc_gain (design review SR-3): 0.73 % at beta = 0.421 asks for 50.2 dB over
the whole output range, 0.3 to 0.7 V each side. The sizing derives that line from gain_err at
each condition's beta and adds 3 dB for the compression over the output range that a
small-signal estimate does not see. The least figure, 54.4 dB at ss 125 C with the drift that
ngspice leaves out, holds 1.4 dB over the line. It is the thinnest of the budget's margins after
the phase margin.

## 6. Currents

All branch currents are ratios of `ibias` through mirrors; no branch is biased by a voltage.

| branch | nominal ratio of ibias | at the 15 conditions |
| --- | --- | --- |
| tail | 5 (20 fingers against mbn's 4, fed by mpn) | 40.4 to 54.9 uA |
| each folding source | 5 (five units of the folding-source cell) | 50.3 to 59.6 uA |
| each input device | half the tail | 20.2 to 27.5 uA |
| each cascode branch I_c | the source less the input device | 29.1 to 32.8 uA |
| each second-stage side I2 | I_c times the common-source device's density over the sinks' | 74.7 to 131.7 uA |
| bias branches | mpn 0.97, mnpc 0.99, mpnc 1.56 (at tt 27 C) | |
| servo; level-shift push source | 3.9 to 5.2 uA; 3.1 uA at tt 27 C | |
| supply, ibias included | | 306 to 433 uA, limit 600 uA, at sf 125 C |

I2 follows I_c through the sinks' and the common-source devices' VGS, whose lengths differ (2.0
and 0.5 um), so it spreads from 0.76 of its tt 27 C value (98.3 uA) at fs -40 C to 1.34 times at
sf 125 C. The second stage's slew rate, I2 / C2, and the first stage's, I_c / C_C, give a least
slew rate of 36.5 V/us at ss -40 C, against the 0.2 V single-ended step.

## 7. Offset and mismatch

The input offset (locked offset_sigma, 2.5 mV) is split as follows, each term referred to the
input through the transconductances at each condition.

| term | formula | sigma |
| --- | --- | --- |
| input pair | 2.0 mV at 8 fingers of 10/0.5 um a side (the plan's schematic measurement), times sqrt(8/16) | 1.41 mV |
| folding sources | sqrt(2) sigma_VT3 gm3 / gm_pair | 0.94 to 1.13 mV |
| sinks | sqrt(2) sigma_VT6 gm6 / gm1 | 0.70 to 0.99 mV |
| second stage | sqrt(2) (sigma_VT7 and sigma_VT8 gm8/gm7) / A1 | under 0.1 mV |
| total | root sum of squares | 1.86 to 2.04 mV, at ss 125 C |

sigma_VT is the model's threshold mismatch slope over the root of the gate area: 5.456 mV um for
the nfet and 13.89 mV um for the pfet. The folding sources' gm near triode is read from the
tables at their VDS.

The voltage that sets the second-stage current (design review SR-4) is the sinks' gate against
the common-source gate. Its sigma holds the two devices' threshold mismatch and the folded
current's, referred through the sinks' gm/ID. The sigma is 2.29 to 2.68 mV, so I2 moves 4.2 to
6.7 % per sigma. The phase margin and settling are held with I2 2.2 sigma low (the worst of 40
samples): the least phase margin is then 55.8 deg at ff -40 C, against 55 deg, and the settling
does not change, because it is set by the first stage.

## 8. Swing, DC levels and noise

The output common mode is VDD/2, set by the second stage's level shift. The first stage's output
common mode sits at the sinks' gate voltage, 0.431 to 0.582 V. The level shift needs -0.35 to
+0.63 uA through the second-stage sensing resistors (1.0 Mohm each), which the servo's sink
provides above a fixed push source of 3.1 uA at tt 27 C. Every transistor meant to be in
saturation holds 50 mV of VDS over VDSAT or more at every condition; the least is 51 mV (mls2n,
sf -40 C). The devices meant otherwise are the folding-source cell's mirror row and reference
(section 3) and the lower device of the nfet cascode bias, which is a resistor by design. The
push source mls2p pushes at least 8.4 times the current that the level shift needs (fs 125 C,
where cm2 sits 0.35 V below vdd). The swing row's 0.175 V each side of VDD/2 leaves the
common-source device and the pfet load 0.325 V each at the extremes. The swing bench (step 14)
measures the row.

The input-referred noise density at 1 MHz (the stretch row `noise.vn_1mhz_nv`, 20 nV/sqrt(Hz))
is computed by `blocks/ota/noise.py` at each condition. It is the first stage's channel and
resistor noise referred to the differential input, plus the second stage's noise divided by the
first stage's gain at 1 MHz. Each transistor's drain-current noise is the kit's own thermal-noise
model (BSIM4 tnoimod = 1), evaluated with gm, gmb, gds, ID and VDSAT from the gm/ID tables and
with rnoia, rnoib and delta from the device's model bin, an expression that holds in saturation
and in triode and so serves the folding sources. The kit's rnoia of 0.69 to 0.91 puts the noise
at 1.03 times 4kT gm for the input pair and 1.50 times for the sinks at tt 27 C, well above the
long-channel 2/3. The input devices' and the folding sources' noise currents enter the fold node
as the pair's signal current does, so each is divided by the pair's gm squared. The sinks' noise
and each sensing resistor's 4kT/R1 are divided by gm1 squared. The pfet cascode passes the
fraction 1 - fold of its noise, the nfet cascode gds6/(gm5 + gmb5 + gds6) of its own, and the
tail's noise is common to both sides. The density is twice the sum of one side's terms.

The estimate is 11.5 to 24.7 nV/sqrt(Hz), worst at ss 125 C, and exceeds the stretch row's
20 nV/sqrt(Hz) at every 125 C condition. The sinks give 53 to 62 % of the noise power, because
their gm over gm1 is high once the fold passes only 0.64 to 0.78 of the pair's gm. The ngspice
noise run of the first stage (`python blocks/ota/noise.py --simulate tt 27 --simulate ss 125`
at commit d8b4aa9) reads 16.75 nV/sqrt(Hz) at tt 27 C against 16.44 estimated
(-1.9 %) and 25.17 against 24.73 at ss 125 C (-1.7 %); flicker noise is 1.8 to 2.7 % of it.
Note that ngspice gives the res_xhigh_po body no thermal noise, because the kit writes it as a
behavioural resistor, so a bench that uses the kit's resistor under-reports its noise; the
noise deck uses plain resistors for the sensing pair. The stretch row gates nothing. A lower
figure needs sinks of lower gm/ID or a fold that passes more of the pair's gm, which the headroom
row of section 3 limits.

## 9. Cells

Each entry of `budget.toml` is a slot of one cell, given in the budget's `[cell.*]` tables with
the keys of a case (`tests/cases`). `size.py` draws every cell with its generator, which refuses
a size it cannot draw, checks that each slot holds the device or passive it names (device, W, L
and fingers, or a resistor output's units, or a capacitor's units), that no entry is held twice
and that every entry is held, and writes the cells with their names into `sizing.toml`. The
table below lists them.

| cell | generator | holds |
| --- | --- | --- |
| fold | cascoded mirror, pfet, 1:5:5:1, 8 fingers of 5/1.5 um a unit, cascodes 5/0.35 um, bias diode 8 x 5/0.5 um | mbp, mbpr, m3, m4, mpn, mpnr, mbpc |
| nbias | mirror, nfet, 2:10:2:1, 2 fingers of 5/1.0 um a unit | mbn, m1, mnpc, ma3 |
| pair | diffpair, native, 16 fingers of 10/0.5 um a side | m2 |
| sink | diffpair, nfet, 16 fingers of 5/2.0 um a side, gates joined | m6 |
| ncascode | ring cell, nfet, 10 fingers of 5/0.5 um, two instances | m5 |
| cs | diffpair, nfet, 36 fingers of 5/0.5 um a side | m7 |
| load2 | diffpair, pfet, 40 fingers of 5/1.5 um a side, gates joined | m8 |
| servo | diffpair, nfet, 2 fingers of 5/2.0 um a side | ma1 |
| pnc, bnc, bna, ls2p, ls2n, servoload | ring cells, one device each | mpnc, mbnc, mbna, mls2p, mls2n, ma2 |
| r1, r2, r2s | resistor arrays of 1.41 by 42.4 um units, 16, 16 and 32 units an output | r1, r2, r2s |
| rdiv | resistor array, 16, 8 and 24 units | rtap, rref_top, rref_bot |
| rz | resistor array, two outputs of two 5.73 by 3.5 um units | rz |
| cc | capacitor array, 6 + 6 units of 7.47 um | cc |
| c1, c2 | capacitor arrays, 2 + 2 units of 2.05 and 4.9 um, top plates shared on the sensing midpoint | c1, c2 |

A pair of matched devices whose gates are joined in the block (the sinks and the second-stage
loads) is a differential pair cell with its two gates on one net. The nfet cascodes, whose
sources and drains are all separate, and the lone bias devices are ring cells, each a device in
its own tap ring. The servo's reference divider and tap now share one array, whose three outputs
(16, 8 and 24 units) put the tap's level at 0.75 V, and the reference at 0.75 V by the same ratio.
The cell count and their fingers are the netlist step's input (issue 26); issue 31 cuts the
element count to the simulation budget.

## 10. What the estimates cannot see

- Layout parasitics: wiring on the fold nodes, the first stage's outputs and the summing node
  (15 fF is allowed on the summing node only). The extracted benches (step 20) measure them.
- The CMFB loops' own dynamics and the servo's loop: pm_cm1, pm_cm2 and pm_servo are the loop
  bench's (step 15).
- Compression of the gain over the output range: the MDAC and swing benches (steps 14 and 16).
- The servo's offset, which moves the output common mode. Its systematic part, from its load
  against half its tail, is -9.8 to +33.8 mV (largest at ss -40 C), over the 20 mV stretch row
  `ac.ocm_err_mv` at the cold conditions, because the load (a pfet on the reference's gate) and
  the tail (an nfet mirror output) track differently. The AC bench prints the row (step 14).
- Leakage of the folding-source cell's tie-off fingers at fs 125 C, where the fast, hot pfets
  conduct with their gates on vdd. The first stage's AC check reads the folded current 7.9 %
  over the estimate there (section 4 of `doc/ota/sizing.md`).
- Junction capacitances of the drawn diffusions, which the tables leave out (`doc/gmid.md`),
  except the folding-source cell's idle fingers on the fold node.
