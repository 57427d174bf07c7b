# Rules for the OTA and its benches

## 1. Scope

The second review of the plan gave the OTA ten locked rows in `signoff/ota.limits.toml` (findings
IR-1 to IR-4, IR-7 and IR-10 of `doc/design_review.rst`). This page names those rows and gives the
design rules that they do not state: the sample-phase reset connection, the loops that the loop
bench must break, and the reasons behind each. They bind whoever builds the OTA, its MDAC, loop and
start-up benches, and the release 3 stage. Nothing is built for these rows yet, so every
one of them stands in `signoff/pending` as `ota:spec:ROW` and `ota:spec:ROW/schematic` until met.

## 2. The locked rows

The rows, their figures and limits, where they run and the step of the plan's Order of work that
lands their bench are listed below. "15 conditions" means the five corners at -40, 27 and 125 C.

| row | figure | limit | runs at | finding | bench lands at |
|---|---|---|---|---|---|
| `gain_err` | `mdac.gain_err_pct` | <= 0.73 % | 15 conditions | IR-1, IR-10 | step 16 (MDAC) |
| `settling_vos` | `mdac.settle_ns` | <= 45 ns | 15 conditions, `vos_mv` = -7.5 and +7.5 | IR-2 | step 16 (MDAC) |
| `pm_servo` | `loop.pm_servo_deg` | >= 45 deg | 15 conditions | IR-3 | step 15 (loop) |
| `startup` | `startup.settle_us` | <= 20 us | 15 conditions | IR-3 | start-up deck |
| `startup_op` | `startup.op_err_mv` | <= 1 mV | 15 conditions | IR-3 | start-up deck |
| `pm_diff_mc` | `loop.pm_diff_deg` | >= 55 deg | 40 samples, 5 corners, -40 and 125 C | IR-4, IR-7 | step 15 (loop) |
| `pm_cm1_mc` | `loop.pm_cm1_deg` | >= 45 deg | 40 samples, 5 corners, -40 and 125 C | IR-4, IR-7 | step 15 (loop) |
| `pm_cm2_mc` | `loop.pm_cm2_deg` | >= 45 deg | 40 samples, 5 corners, -40 and 125 C | IR-4, IR-7 | step 15 (loop) |
| `idd_mc` | `ac.idd_ua` | <= 600 uA | 40 samples, 5 corners, -40 and 125 C | IR-4, IR-7 | step 14 (AC) |
| `settling_mc` | `mdac.settle_ns` | <= 45 ns | 40 samples, ss, sf and fs, -40 and 125 C | IR-4, IR-7 | step 16 (MDAC) |

Every row is met first on the schematic (step 17) and then after extraction (step 20). The Order of
work names no step for the start-up deck.

## 3. Static gain error (`gain_err`)

The figure is the settled output step from a 0 V sample to a +0.2 V sample, and from -0.2 V to
0 V, in one run, each taken over 0.4 V, and the worse magnitude is judged. A step between two
samples cancels the OTA's offset, so the row judges gain alone (IR-10).

The limit is 100/(1 + A beta) with A = 50 dB and beta = C_F/(C_S + C_F + C_IN) = 0.43. That beta
holds C_IN, the OTA's input capacitance plus every parasitic on the summing node, at 0.163 pF per
side. A larger input pair lowers beta, so it needs more gain to meet the same 0.73 %. The limit is
never re-derived from the built OTA.

The row exists because dc_gain is taken at zero output and the swing row allows compression from
+/-0.35 V, while the MDAC needs +/-0.4 V. A behavioural OTA that meets dc_gain, swing and settling
misses the gain by 6.7 % (`benches/studies/mdac_compression.md`, and Section 4.1 of
`doc/design_review.rst`).

## 4. Sample-phase reset and settling with an offset (`settling_vos`)

### 4.1 The reset connection

One connection is used in the sample phase by the MDAC bench and by the release 3 stage alike. The
stage builds it from its transmission gates and no other, and its residue-curve bench runs from it.
The table below gives each node's connection in both phases.

| phase | OTA inputs (summing nodes) | OTA outputs | C_S bottom plates | C_F bottom plates |
|---|---|---|---|---|
| sample | switched to VCMI | shorted to each other by one switch, nothing else | input | input |
| amplify | free | free (C_F and the loads) | D Vref level (D = 0: one level for both sides) | outputs |

This connection is chosen for the following reasons:
- The inputs sit at VCMI in both phases. That is the design's input common mode, where the offset
  row measures and where the native pair has its headroom. The sampled input's common mode, the
  reference level and the output common mode are all VDD/2, so the summing nodes' common mode does
  not move when the phases change.
- The short holds the differential output near zero whatever the offset, so the outputs never
  reach a rail. It is invisible to the common-mode half-circuit, so the second-stage CMFB keeps the
  output common mode at VDD/2 in both phases. No ideal source goes on the outputs, because the
  stage has none to give (the block makes its own VDD/2).
- Outputs left free would saturate for any offset above 0.35 V / 316 = 1.1 mV, which is about two
  parts in three at sigma = 2.5 mV.
- Unity-feedback reset would store the offset, but it puts the inputs at the output common mode
  (VDD/2) instead of VCMI, the fault that DR-10 found in the offset bench, and it closes a beta = 1
  loop that nothing measures. It becomes a candidate only if the sizing sets VCMI = VDD/2. This
  section is then rewritten once for bench and stage together, and the loop bench must also measure
  pm_diff at beta = 1.

Note that the short leaves the first stage free to amplify the offset into the Miller capacitors,
where it may leave its range at 3 sigma. That recovery is what `settling_vos` measures.

### 4.2 The offset runs

The offset is a voltage source in series with one OTA input, of the same kind as DR-10's test
source, present through both phases. The MDAC deck takes it as the parameter `vos_mv`, 0 by
default, so that the plain `settling` row runs as written. With +0.2 V and -0.2 V sampled, each
condition of `settling_vos` needs four runs. The bench prints, beside the settling figure, the
differential output and the first stage's differential output at the end of the sample phase, so
that an overload shows.

### 4.3 What the loop bench adds for the sample phase

The loop bench also measures pm_cm1 and pm_cm2 in the sample-phase network (outputs shorted, C_F
off the outputs, summing nodes at VCMI) and reports the worse of the two phases. No differential
loop is closed in the sample phase, so pm_diff stays an amplify-phase figure.

## 5. Servo loops and start-up (`pm_servo`, `startup`, `startup_op`)

### 5.1 The loops the loop bench must break

Besides the differential loop and the two CMFB loops, the loop bench breaks every other loop: the
second-stage current servo (the first stage's output common mode against the replica's gate), the
level-shift servo of each CMFB, and any replica loop or error amplifier that the sizing adds. Each
loop gets a net labelled in the top cell where it is broken, as the CMFB nets are, and a net that
the bench cannot find fails the run. The labels are placed with the bias at step 13.

Each loop is broken where every one of its paths passes, for instance at its error amplifier's
output, so that it has a return ratio of its own. A servo that acts through a CMFB gate is partly
inside pm_cm1's break, and a servo closed around its own replica is inside none of the three
breaks. The method is the plan's: Tian-style double injection, unwrapped phase, the worst margin
over all 0 dB crossings, and a loop with no crossing fails. All probes run in one ngspice process
per condition, and each loop is compared once with `.pz` or a step's overshoot at tt 27 C.

`pm_servo` judges the least margin over all of these loops. The bench prints each loop's own
margin beside it, so that the loop that sets the figure can be found.

### 5.2 The start-up deck

The deck ramps VDD from 0 to 1.0 V in 10 us with the 10 uA `ibias` sink present. `startup` is the
time from the end of the ramp until the output common mode and every labelled bias and servo node
stay within 1 mV of their final values, and `startup_op` compares those final values with the
operating point of the same netlist, which catches a second DC state such as zero current. The run
must last well beyond the ramp plus 20 us, so that the nodes are seen to stay settled (the earlier
proposal ran to 60 us). A node that never settles must fail the run rather than print a time. No
row gates the ripple of these nodes, because a node that moves by more than 1 mV from its final
value never stays within the `startup` band.

### 5.3 Why

A servo that is unstable at one condition still has its DC solution. Every small-signal row passes
on that solution, and a 500 ns MDAC run is too short to show a slow, mostly common-mode oscillation.

## 6. Mismatch rows (`*_mc`)

The five `*_mc` rows hold every one of 40 fixed-seed samples to the nominal row's limit, at fixed
corners and temperatures (Section 2). `settling_mc` runs only at ss, sf and fs, where a device is
slow and a halved second-stage current slows settling most. The transient is the costliest bench,
so tt and ff are left to the nominal row. One loop-bench run gives all three margins, so the rows
ask for 5 x 2 x 40 = 400 mismatch runs each of the loop and AC benches and 3 x 2 x 40 = 240 of the
MDAC transient, the figures in the plan's CI budget. Each bench is timed as soon as it exists.

The sizing report shows, beside these rows, the second-stage current at -40 C with an error of
+20 mV and -20 mV between the servo's two inputs. n kT/q is about 28 mV there, so the current moves
by a factor of about 2 either way (Section 4.3 of `doc/design_review.rst`).

The rows exist because the second-stage current follows a gate voltage that is matched between a
replica and the output devices through a servo. A 20 mV error halves or doubles it near weak
inversion, and halving it is the planted half-width fault. The offset bench nulls only the
differential output, so it cannot see this common error.
