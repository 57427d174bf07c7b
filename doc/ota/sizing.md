# Residue amplifier sizing report

## 1. Design

`blocks/ota/size.py` reads the gm/ID tables (`doc/gmid.md`) through `brequa.gmid` and the
design choices in `blocks/ota/budget.toml`, solves the operating point of every device at the
15 conditions, checks every line of the budget (`doc/ota/budget.md`), and writes
`blocks/ota/sizing.toml`. Every device, resistor and capacitor is listed there with its size, its
current as a ratio of `ibias` at tt 27 C, and its least VDS margin with the condition where it
falls. The file is committed, and a test regenerates it from the committed inputs and compares
the two byte for byte.

The figures on this page and in `doc/ota/sizing_tables.md` come from
`python blocks/ota/size.py --report doc/ota/sizing_tables.md` at commit 04d4b3f, on the tables
that `make` swept with the sweep of commit d0f566c, which `sizing.toml` names in its header. The
design's input common mode is VCMI = 0.15 V.

## 2. Operation of the sizing

Each device's current is set by its mirror: a pfet mirror from the 10 uA reference diode and an
nfet mirror from the diode that one of its branches feeds. The sizing looks up each device's VGS
at its current and VDS in the tables, and solves the first stage by passes over the fold node:
the pair's source follows VCMI less the pair's VGS at the tail's half current, the fold node sits
a pfet cascode VGS above its gate bias, the cascode branch carries the source current less the
pair's, and the first stage's output common mode settles at the sinks' gate voltage for that
current. The second-stage current follows from the common-source devices at that gate voltage
and VDS = VDD/2.

The sizing fails, naming the device or figure, the condition and the value, and writes no file,
when any of the following is missed at any of the 15 conditions:

- VDS over VDSAT of 50 mV for every device meant to be in saturation (all but mbpa and mls2p);
- gm/ID between 5 and 40 /V;
- the push source's current at 1.2 times the level shift it must push;
- idd at 600 uA;
- the gain, with the sensing resistors' drift, at 53 dB;
- the phase margin at 60 deg, and at 55 deg with the second-stage current 2.2 sigma low;
- the settling at 45 ns, also with the second-stage current 2.2 sigma low;
- the fold pole at 4 times the crossover;
- the input offset sigma at 2.5 mV.

A lookup that leaves the tables' grid, a diode or a fold node that does not settle, and a folding
source that carries no more than the pair are errors of their own.

## 3. Results at the 15 conditions

`doc/ota/sizing_tables.md` gives, one row a condition: the device list, every node voltage, every
branch current, every device's VDS margin and gm/ID, the estimates of the budget, and the
mismatch terms. The following table gives the figures with the least margin and where they bind.

| figure | least or greatest | line | condition |
| --- | --- | --- | --- |
| VDS over VDSAT, saturated devices | 57 mV (mpnc) | 50 mV | ss -40 C |
| second-stage current per side | 87.9 to 116.7 uA | | ss -40 C, ff 125 C |
| first-stage output common mode | 0.428 to 0.595 V | | sf 125 C, fs -40 C |
| idd | 391.0 uA | 600 uA | ff 125 C |
| output common mode error from the servo's offset | +5.8 to +15.1 mV | 20 mV (stretch row `ocm_err`) | fs -40 C |
| gain with the resistors' drift | 57.9 dB | 53 dB | ff 125 C |
| phase margin estimate | 62.7 deg | 60 deg | sf -40 C |
| phase margin, I2 2.2 sigma low | 57.6 deg | 55 deg | sf -40 C |
| settling estimate | 39.2 ns | 45 ns | ss 125 C |
| fold pole over crossover | 9.3 | 4 | sf -40 C |
| input offset sigma | 2.10 mV | 2.5 mV | ff 125 C |

The estimates with the least margin are the settling at ss 125 C (5.8 ns) and the phase margin
with the second-stage current low at sf -40 C (2.6 deg).

## 4. Second simulation: the first stage in AC

`blocks/ota/first_stage.py` builds the sized first stage from `sizing.toml` as transistors, one
kit instance a finger: the reference diode and its mirrors, the tail, the native pair, the
folding sources, both cascodes with their bias stacks, and the sinks, with the first-stage
sensing resistors as a resistor array drawn by `brequa.primitives.resarray` (16 units a side).
The bench holds the two outputs with ideal sources at the output common mode that the sizing
computes, drives the inputs at VCMI with an ideal 10 uA sink on the reference, and runs ngspice
once a condition. It reads the operating currents, gm1 (the differential AC current into the held
outputs over the differential input), and the fold node's own pole (the 3 dB point of its
impedance, driven by a differential AC current with the outputs held). It holds gm1 and the
fold pole within 10 % of the sizing's estimates and the currents within 2 %.

The run `python blocks/ota/first_stage.py --markdown doc/ota/first_stage_check.md` at commit
d285752 gives the three conditions in `doc/ota/first_stage_check.md`; `tests/test_ota_first_stage.py` runs tt 27 C.
The following table summarises it.

| condition | gm1 (uS), sizing / simulation | fold pole (MHz), sizing / simulation | currents | fold lag at the crossover (deg), one pole / simulation |
| --- | --- | --- | --- | --- |
| tt 27 C | 492.2 / 492.2 | 424.5 / 423.4 | within 0.01 % | 4.98 / 7.43 at 36.9 MHz |
| fs 125 C | 377.9 / 377.9 | 362.7 / 361.9 | within 0.01 % | 4.04 / 6.54 at 25.6 MHz |
| ff -40 C | 624.0 / 624.0 | 518.3 / 517.0 | within 0.02 % | 5.71 / 8.38 at 51.8 MHz |

The fold pole reads 0.22 to 0.25 % low because a single pole is 3.01 dB down at its frequency and
the bench takes the 3.00 dB point. gm1 and the currents agree within the tables' own accuracy,
because the bench's devices are the tables' devices at the same bias.

Two findings of this check changed the sizing before the figures above were made. A first version
of the estimate left gds4 out of the fold node's conductance and took the cascode's cgs for its
capacitance. The node's measured admittance showed that the cascode loads it with its source
capacitance (css, overlap and junction), 2.42 fF a finger against 1.77 fF at tt 27 C, so the
tables gained css and the estimate uses it. With the old form the estimate was 7.4 % high at
tt 27 C, 3.9 % low at fs 125 C and 10.0 % high at ff -40 C against the node's pole.

The phase lag of gm1 at the crossover is 2.5 to 2.7 deg more than the single fold pole gives,
at all three conditions. A probe of the same node made before the change above reproduced gm1's
magnitude and phase at all three conditions with the node's pole and two right half-plane zeros,
the pair's gate-drain feedthrough (cgdo with cdg, 67 to 72 fF) and the cascode's drain-to-source
charge (cds, 25 to 58 fF). That breakdown was not repeated with the present tables. The
phase-margin estimate leaves the zeros out, and the extra lag takes about half of its 5 deg
allowance.

## 5. What a table lookup cannot see

- Layout parasitics on the fold nodes, the first stage's outputs and the summing node. The
  extracted benches measure them (steps 18 to 20).
- The CMFB loops, the servo loop and their interaction with the differential loop: the loop
  bench (step 15) measures pm_cm1, pm_cm2 and pm_servo.
- The servo's own offset, and so the output common mode's error: the AC bench (step 14).
- The right half-plane zeros of the fold path (section 4), which the phase-margin estimate
  leaves out; the loop bench measures pm_diff.
- Compression of the gain over the output range: the swing and MDAC benches (steps 14 and 16).
- The operating point of the whole netlist, including the servo's output and the second stage's
  current, which the operating-point bench of step 13 measures at the 15 conditions.

## 6. Not done

- The folding sources, cascodes and sinks are sized here as devices. The cells that the release 1
  generators draw for them, and the cascode bench on the folding source at these currents, which
  the budget asks for, are not built yet. The release 1 folding-source cell
  (`mirror_plvt_w8_l2_k1x2x2_nf16_c11x0p75_b11x2p5`, 10 uA a unit with its own bias device) does
  not match this sizing's sources (5 um fingers of L 2 um at about 47 uA, cascodes biased by
  mbpa and mbpc).
- No mismatch simulation was run; the mismatch terms are hand calculations from the models'
  threshold slopes and the plan's measurement of the native pair.
