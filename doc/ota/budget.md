# Residue amplifier budget

## 1. Design

This page turns the locked rows of `signoff/ota.limits.toml` into the numbers that size the
residue amplifier, before any netlist exists. Each number gives its formula and the condition of
the 15 (tt, ss, ff, sf, fs at -40, 27 and 125 C, VDD = 1.0 V) at which it binds. The figures come
from `blocks/ota/size.py`, which reads the gm/ID tables of `doc/gmid.md` and the design choices of
`blocks/ota/budget.toml`, and from its report `doc/ota/sizing_tables.md` (run as
`python blocks/ota/size.py --report doc/ota/sizing_tables.md`; the commit is named in
`doc/ota/sizing.md`). Every figure here is an estimate from table lookups. Section 8 lists what the
estimates cannot see and which bench will measure it.

The circuit follows the plan (Fig. 4 of the Shen and Kinget paper, Section IV, moved to 1.0 V):

- a native nfet_03v3_nvt input pair with an nfet tail, folded into pfet sources and pfet
  cascodes, with nfet cascodes and nfet sinks below the first stage's outputs;
- a common-source nfet second stage with pfet loads, Miller capacitors and nulling resistors;
- in each stage, two res_xhigh_po sensing resistors with MIM shunts that drive that stage's load
  gates (the sinks in the first stage, the pfet loads in the second);
- a bias made of pfet and nfet mirrors from the 10 uA `ibias`, two cascode bias stacks, and one
  servo that sets the second stage's level shift.

The first stage's CMFB carries no level shift. Its sinks are scaled copies of the common-source
device in density, and the sensing resistors tie their gates to the first stage's output common
mode, so the sinks act as the diode-connected replica of design review DR-1. The output common
mode settles at the gate voltage at which the sinks carry the folded current, and the
common-source devices, whose gates sit at that voltage, carry that current times their finger
ratio. No servo is needed for the second-stage current, and its spread over the 15 conditions is
that of the folded current and of the two devices' VDS (section 5).

## 2. Load, feedback factor and input capacitance

| quantity | formula | value | binds at |
| --- | --- | --- | --- |
| feedback factor | beta = C_F / (C_S + C_F + C_IN) | 0.420 to 0.427 | least at ff -40 C |
| input capacitance | C_IN = cgg of the pair + 15 fF allowance for the summing node's wiring and switches | 0.172 to 0.190 pF | largest at ff -40 C |
| load in the amplify phase | C_L,eff = C_L + C_F (1 - beta) | 1.29 pF | with beta |

C_S = C_F = 0.5 pF and C_L = 1 pF per side are the MDAC bench's. The locked gain_err row was
derived with beta = 0.43, which allows 0.163 pF. The pair of 16 fingers of 10/0.5 um a side, which
the pair_offset row needs (section 6), has a cgg of 0.157 to 0.175 pF at its bias, so C_IN
exceeds 0.163 pF at every condition and beta falls to 0.420. That raises the gain that gain_err
needs from 50.0 dB to 50.2 dB (A >= 135.99 / beta), and lengthens the closed-loop time constant
by 2.4 %. Both are inside the margins below.

## 3. Speed: GBW, settling and phase margin

| quantity | formula | value | binds at |
| --- | --- | --- | --- |
| first-stage transconductance | gm1 = gm_pair G4 / (G4 + gds3 + gds2), G4 = gm4 + gmb4 + gds4 | 0.78 to 0.89 of the pair's gm | least at ff 125 C |
| Miller capacitor | C_C = 0.857 pF nominal, times the cap corner (0.890 low, 1.115 high), plus cgd of the common-source device | 0.80 to 1.00 pF | |
| GBW | gm1 / (2 pi C_C) | 59.6 to 123.3 MHz | least at ss 125 C, greatest at ff -40 C |
| crossover | beta GBW | 25.4 to 51.8 MHz | greatest at ff -40 C |
| settling | slewing at min(I_c / C_C, I2 / C2), then ln(500) closed-loop time constants | 20.5 to 39.2 ns, limit 45 ns | ss 125 C |
| second pole | p2 = gm7 C_C / (C1 C2 + C_C (C1 + C2)) | 100 to 140 MHz | least at ss 125 C |
| fold pole | (G4 + gds3 + gds2) / (cdd2 + cdd3 + css4) | 344 to 523 MHz, at least 9.3 times the crossover | sf -40 C |
| phase margin | 90 - atan(fc/p2) - atan(fc/fold) - atan(fc/p3) - atan(fc/zero) | 62.7 to 71.6 deg, line 60 deg | sf -40 C |

The settling figure is held at the slowest condition (ss 125 C, cap high), where the pair's gm/ID
is least (18.3) and C_C is largest. The phase margin is held at the fastest (sf and ff -40 C, cap
low), where the pair's gm/ID is 31 to 32 and C_C least, so the crossover is highest. The GBW
spreads 2.07 times over the 15 conditions. The pair's gm/ID alone spans 1.82 times (32.0 at
ss -40 C to 17.6 at ff 125 C) and the cap corner moves C_C by 1.25 times, but the extremes of the
two fall at different conditions. The sizing applies the cap corner to C_C in its calculation, as design
review SR-1 asks.

The second pole uses the full two-stage expression (design review SR-1). C1, at the first stage's
output, holds the common-source device's cgs, both cascodes' drains and the first-stage shunt. C2
holds C_L,eff, both second-stage drains and the second-stage shunt. The nulling resistor is
1.0 kohm nominal, above 1/gm7, so the zero lies in the left half-plane at every condition (230 to
580 MHz) and the pole it adds, 1/(2 pi R_z C1), lies at 269 MHz or above. The fold node is the
third pole of design review SR-2, held at 4 times the crossover or more. It is 9.3 times at
sf -40 C. Its capacitance holds the cascode's source capacitance (css with overlap and junction),
not its cgs: the first stage's AC check (`doc/ota/sizing.md` section 4) measured the node and
found the cgs form 2 to 14 % short.

The phase-margin line is 55 deg plus 5 deg for what the estimate leaves out. The estimate is a
sum of single-pole lags at the crossover, which is the usual first cut and not the loop bench's
figure.

## 4. Gain

| quantity | formula | value | binds at |
| --- | --- | --- | --- |
| first-stage gain | gm1 (R_up \|\| R_down \|\| R_1) | 31.5 to 40.1 dB | ff 125 C |
| second-stage gain | gm7 (ro7 \|\| ro8 \|\| R_2 \|\| R_2s) | 26.3 to 27.3 dB | |
| total | | 58.1 to 66.8 dB, line 53 dB | ff 125 C |
| with the resistors' drift | the same with the sensing resistors 1.107 times at -40 C, 0.880 times at 125 C | 57.9 dB least | ff 125 C |

R_up is the pfet side's cascoded resistance, (gm4 + gmb4) / (gds4 (gds3 + gds2)), and R_down the
nfet side's, (gm5 + gmb5) / (gds5 gds6). R_1 is one first-stage sensing resistor (1.0 Mohm
nominal, 16 units), which is a load to the differential signal because the midpoint is a virtual
ground for it.

gain_err binds before dc_gain (design review SR-3): 0.73 % at beta = 0.420 asks for 50.2 dB over
the whole output range, 0.3 to 0.7 V each side. The line is 50 dB plus 3 dB, held at every
condition, for the compression over the output range that a small-signal estimate does not see.
The least figure, 57.9 dB at ff 125 C with the drift that ngspice leaves out, holds 4.9 dB over
the line. The first stage's output resistance, 0.11 to 0.16 Mohm, is set by the pfet side, so the
sensing resistors cost little gain.

## 5. Currents

All branch currents are ratios of `ibias` through mirrors; no branch is biased by a voltage.

| branch | nominal ratio of ibias | at the 15 conditions |
| --- | --- | --- |
| tail | 5 (10 fingers against mbn's 2, fed 10 uA) | 43.7 to 52.1 uA |
| each folding source | 5 (60 fingers against mbp's 12) | 44.5 to 50.5 uA |
| each input device | half the tail | 21.9 to 26.0 uA |
| each cascode branch I_c | the source less the input device | 21.8 to 24.8 uA |
| each second-stage side I2 | I_c times 32 / 8 fingers and the VDS ratio | 87.9 to 116.7 uA |
| bias branches | mpn and mnpc 10 uA each; mpnc 17.9 uA at tt 27 C (48 fingers of L 4 um against mbp's L 2 um) | |
| servo; level-shift push source | 4.2 to 4.9 uA; 2.8 to 3.1 uA | |
| supply, ibias included | | 318 to 391 uA, limit 600 uA, at ff 125 C |

I2 follows I_c. Its least value, 87.9 uA at ss -40 C, is 0.88 of the nominal, and its greatest,
116.7 uA at ff 125 C, 1.17 times. The second stage's slew rate, I2 / C2, is at least 58 V/us, and
the first stage's, I_c / C_C, at least 23 V/us (both at ss -40 C), against the 0.2 V
single-ended step.

## 6. Offset and mismatch

The input offset (locked offset_sigma, 2.5 mV) is split as follows, each term referred to the
input through the transconductances at each condition.

| term | formula | sigma |
| --- | --- | --- |
| input pair | 2.0 mV at 8 fingers of 10/0.5 um a side (the plan's schematic measurement), times sqrt(8/16) | 1.41 mV |
| folding sources | sqrt(2) sigma_VT3 gm3 / gm_pair | 0.71 to 0.91 mV |
| sinks | sqrt(2) sigma_VT6 gm6 / gm1 | 0.96 to 1.28 mV |
| second stage | sqrt(2) (sigma_VT7 and sigma_VT8 gm8/gm7) / A1 | under 0.05 mV |
| total | root sum of squares | 1.88 to 2.10 mV, at ff 125 C |

sigma_VT is the model's threshold mismatch slope over the root of the gate area: 5.456 mV um for
the nfet and 13.89 mV um for the pfet.

The voltage that sets the second-stage current (design review SR-4) is the sinks' gate against
the common-source gate. Its sigma holds the two devices' threshold mismatch and the folded
current's, referred through the sinks' gm/ID. The folded current is the difference of the source
current and the input device's, so the source's mirror error, 1.3 to 2.2 % of about 47 uA, enters
I_c about twice as strongly. The sigma is 2.67 to 3.28 mV, so I2 moves 5.0 to 7.7 % per sigma. The
phase margin and settling are held with I2 2.2 sigma low (the worst of 40 samples): the least
phase margin is then 57.6 deg at sf -40 C, against 55 deg. The settling estimate does not change,
because it is set by the first stage's slewing and GBW.

## 7. Swing and DC levels

The output common mode is VDD/2, set by the second stage's level shift. The first stage's output
common mode sits at the sinks' gate voltage, 0.43 to 0.60 V. The level shift needs -0.84 to
+0.41 uA through the second-stage sensing resistors (1.0 Mohm each), which the servo's sink
provides above a fixed push source of 2.8 to 3.1 uA. Every transistor meant to be in saturation
holds 50 mV of VDS over VDSAT or more at every condition; the least is 57 mV (mpnc, ss -40 C).
Two devices are meant otherwise: mbpa, the upper device of the pfet cascode bias, and mls2p, the
push source, which runs below saturation at fs 125 C where cm2 sits 0.14 V below vdd and still
pushes 3.4 times the current needed. The swing row's 0.175 V each side of VDD/2 leaves the
common-source device and the pfet load 0.325 V each at the extremes, against VDSAT of at most
0.088 V (common-source device) and 0.147 V (load, fs 125 C). The swing bench (step 14) measures
the row.

The noise at 1 MHz (a stretch row) is not budgeted here.

## 8. What the estimates cannot see

- Layout parasitics: wiring on the fold nodes, the first stage's outputs and the summing node
  (15 fF is allowed on the summing node only). The extracted benches (step 20) measure them.
- The CMFB loops' own dynamics and the servo's loop: pm_cm1, pm_cm2 and pm_servo are the loop
  bench's (step 15).
- Compression of the gain over the output range: the MDAC and swing benches (steps 14 and 16).
- The servo's random offset, which moves the output common mode; the AC bench prints
  ac.ocm_err_mv (step 14). Its systematic offset, from its load against half its tail, moves the
  output common mode by +5.8 to +15.1 mV (largest at fs -40 C), against the 20 mV stretch row.
- Junction capacitances of the drawn diffusions, which the tables leave out (`doc/gmid.md`).
