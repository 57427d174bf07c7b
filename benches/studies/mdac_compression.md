# Study: output compression against the MDAC's static error (issue 4, case 1)

A **study deck with ideal elements**, not a block bench: `mdac_compression.sp` puts a behavioural
OTA (G, R, C and B sources, one pole, ideal output) into the specification's gain-of-2 MDAC with
ideal switches. No kit model is loaded, so no process corner applies (ngspice's default 27 C, on
which no element depends); nothing here is signed off.
It asks whether an OTA can meet the dc_gain, swing and settling rows and still leave a static error
far above the one that 50 dB implies.

Run (from the repository root; one thread, in a scratch folder outside the repository; the deck
writes no file, its printout goes to `run.log` there):

```
export OMP_NUM_THREADS=1
cd "$(mktemp -d)" && ngspice -b "$OLDPWD/benches/studies/mdac_compression.sp" > run.log 2>&1
```

ngspice-45, `set num_threads = 1` in the deck, 5 to 7 s. Working tree on commit 3f2d37a, with the
deck not yet committed (sha256 `baeb4c6b296527bc73f1569091624f62f90b1689c94b2fe5a3a8992e5ff2588c`).
A run before that commit printed the same figures.

## The model

Every shape has 52 dB at zero output and a GBW of 300 MHz (one pole, internal node linear, the
shape applied at the output); only the compression differs. `y6` is the differential output at
which the incremental gain is 6 dB below its peak.

| shape | output yd as a function of the linear node w | y6 |
|---|---|---|
| lin | yd = w (no compression; checks the deck against hand arithmetic) | none |
| tanh | yd = vs tanh(w/vs), vs = y6 sqrt(2) = 0.509 V | 0.36 V |
| hard | yd = w / (1 + \|w/vs\|^20)^(1/20), vs = 0.373 V (the issue's OTA) | 0.36 V |
| hard40 | the hard shape, vs = 0.415 V (the issue's alternative: swing 0.80 V) | 0.40 V |

MDAC: C_S = C_F = 0.5 pF per side, 1 pF load per side, C_IN = 0.163 pF per OTA input, so
beta = C_F / (C_S + C_F + C_IN) = 0.43 (the design review's figure, DR-3). Sample phase to 100 ns
(OTA inputs to VCMI, outputs free), amplify edge at 101.05 ns (50 % point), amplify phase 500 ns;
+0.2 V and -0.2 V differential sampled, D = 0. Settle time as the specification defines it: from
the amplify edge until the differential output stays within 0.8 mV of its own value at the end of
the phase. Gain error against the ideal 2 x 0.2 V = 0.4 V. dc gain and swing from a DC sweep of the
open-loop model (input +/-3 mV in 0.25 uV steps; swing = output range where the incremental gain is
within 6 dB of its peak, as the swing row defines it).

## What the run printed

| shape | dc_gain_db | swing_vpp | settle_ns (+ / -) | out_v (+ / -) | gain_err_pct (+ / -) |
|---|---|---|---|---|---|
| lin | 52 | no 6 dB point in the sweep | 7.61 / 7.61 | 0.397677 / -0.397677 | 0.5808 / 0.5808 |
| tanh | 52 | 0.7191 | 15.30 / 15.30 | 0.396894 / -0.396894 | 0.7765 / 0.7765 |
| hard | 52 | 0.7199 | 5.98 / 5.98 | 0.373332 / -0.373332 | **6.667 / 6.667** |
| hard40 | 52 | 0.7999 | 9.81 / 9.81 | 0.397611 / -0.397611 | 0.5972 / 0.5972 |

The deck also printed `study.beta = 0.43`, `study.cin_pf = 0.162791` and the hand figures
`hand.gain_err_pct_52db = 0.580767`, `hand.gain_err_pct_50db = 0.730045`,
`hand.gain_err_pct_50db_first_order = 0.735413`. The signs agree because every shape is odd.

## What it shows

- The deck agrees with hand arithmetic: `lin` gives 0.5808 % against 100/(1 + A beta) = 0.5808 %
  for A = 52 dB, and `hard` stops at its own limit vs = 0.3733 V, an error of (0.4 - 0.3733)/0.4 =
  6.67 %.
- **The issue's OTA (`hard`) passes all three rows and misses the gain by 6.7 %:** dc_gain 52 dB
  (>= 50), swing 0.720 V (>= 0.7), settle 5.98 ns (<= 45, because the band is centred on the output's
  own final value). Its gain error is 9x the 0.735 % that 1/(A beta) gives with A = 316 (50 dB) and
  beta = 0.43. Case 1 holds; nothing in the plan gates it.
- The swing figure does not bound the error: `tanh` and `hard` have the same swing (0.72 V) and
  errors 8.6x apart (0.78 % and 6.7 %). `tanh` is also just above the 0.73 % limit derived below, since
  at 0.4 V its incremental gain is already 8 dB down.
- The alternative fix (swing at least 0.8 V) would have passed `hard40` at 0.60 %. It does so
  through the shape of the compression, which no row fixes; a row on the error itself does not
  depend on it.

What the study leaves out: slewing, overload recovery, common mode and the real OTA's compression.
It shows the gap in the rows, not the behaviour of the circuit, which is not built yet.

## The limit a `mdac.gain_err_pct` row would take

The closed-loop MDAC output is v_out = 2 v_in x A beta / (1 + A beta), with
beta = C_F / (C_S + C_F + C_IN); C_IN is the OTA's input capacitance plus every parasitic on the
summing node. Against the ideal gain of 2 the error is 100 / (1 + A beta) %, to first order
100 / (A beta) %.

| A (50 dB) | C_IN per side | beta | 100 / (A beta) | 100 / (1 + A beta) |
|---|---|---|---|---|
| 316.2 | 0 | 0.5 / 1.0 = 0.500 | 0.632 % | 0.628 % |
| 316.2 | 0.163 pF | 0.5 / 1.163 = 0.430 | **0.735 %** | 0.730 % |

A larger C_IN lowers beta and raises the derived figure. The row should therefore hold beta at the
budget of 0.43 (C_IN up to 0.163 pF per side) and not re-derive it from the built OTA, which would
loosen the limit for a larger input pair. Proposed: `mdac.gain_err_pct` <= 0.73 %, printed as the
worse magnitude of the two signs (a lone max must not pass on a negative value), both signs, all
15 conditions.
