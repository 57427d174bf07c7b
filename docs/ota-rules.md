# Rules for the OTA and its benches carried from reviews

These are plans for parts that are **not built yet**: the OTA, its MDAC and loop benches, and the
release 3 stage. Each rule comes from a case that held in a review of the plan (issue 4; see
`doc/design_review.rst`). It binds whoever builds that part, and no rule eases a limit of the
specification. The review table is `docs/review.md`.

| rule | from | lands (Order of work) | carried until then by the pending row |
|---|---|---|---|
| 1. A row on the MDAC's static gain error | issue 4, case 1 | step 16 (MDAC bench); rows at 17 and 20 | `todo:ota:bench_mdac` |
| 2. One sample-phase reset; settling with a 3-sigma offset | issue 4, case 2 | step 15 (loop bench), 16 (MDAC bench), 26-27 (stage) | `ota:spec:settling` |
| 3. Every servo loop broken; a supply-ramp start-up | issue 4, case 3 | step 13 (labels), 15 (loop and start-up benches) | `todo:ota:bench_loop` |
| 4. Mismatch samples for pm_diff, pm_cm1, pm_cm2, settling, idd | issue 4, case 4 | steps 17 and 20 | `todo:ota:bench_offset` |

## How the rules become rows

The locked pending list admits no new row except a `tool:` row (`signoff lock` on a scratch copy
refused a row `ota:spec:gain_err`). So a project `[[spec]]` row that fails has nothing to stand
under. Each rule's row therefore goes into `signoff/ota.toml` at the step where it passes on both
the schematic and the extraction, which is step 20 for all four as the order stands. The rows can
go in earlier only if the lock's owner first adds `ota:spec:NAME` and `ota:spec:NAME/schematic` rows
for them. Until then the rule is carried by the reason of the pending row in the table above, and
each bench prints its figures from the step at which it lands. The TOML below is the intended
shape, not yet validated by signoff.

## 1. A row on the MDAC's static gain error

- The MDAC bench prints `mdac.gain_err_pct_pos` and `mdac.gain_err_pct_neg`: signed, against the
  ideal gain of 2 that the bench's ideal capacitors give, for +0.2 V and -0.2 V sampled. It also
  prints `mdac.gain_err_pct`, the worse magnitude of the two. The row judges that magnitude, so
  that a lone max is never met by a negative value.
- Limit 0.73 %: 100 / (1 + A beta) with A = 10^(50/20) = 316.2 and beta = C_F / (C_S + C_F + C_IN)
  = 0.5 / (0.5 + 0.5 + 0.163) = 0.43, which gives 0.730 % (first order, 100 / (A beta) = 0.735 %).
  beta is held at that budget: C_IN, the OTA's input capacitance plus every parasitic on the
  summing node, is at most 0.163 pF per side. The limit is not re-derived from the built OTA,
  because a larger input pair would then loosen it.
- The row runs without the series offset of rule 2. An offset adds V_os / beta to the output of
  both signs (17 mV at 7.5 mV). That gives the converter an offset, not a gain error.
- Why: dc_gain is taken at zero output and swing allows compression from +/-0.35 V, while the MDAC
  needs +/-0.4 V. A behavioural OTA that meets dc_gain, swing and settling misses the gain by
  6.7 % (`benches/studies/mdac_compression.md`).

```toml
[[spec]]
name = "gain_err"
figure = "mdac.gain_err_pct"
max = 0.73
unit = "%"
about = "MDAC static gain error against the ideal 2, worse of +0.2 V and -0.2 V sampled; 100/(1 + A beta), A = 50 dB, beta = 0.43 (issue 4 case 1)"
at = {temp = [-40, 27, 125]}
```

## 2. One sample-phase reset, and settling with a 3-sigma offset

The connection, written once and used by the MDAC bench and by the release 3 stage alike:

| phase | OTA inputs (summing nodes) | OTA outputs | C_S bottom plates | C_F bottom plates |
|---|---|---|---|---|
| sample | switched to VCMI | shorted to each other by one switch, nothing else | input | input |
| amplify | free | free (C_F and the loads) | D Vref level (D = 0: one level for both sides) | outputs |

Why this connection:
- The inputs sit at VCMI in both phases, which is the design's input common mode, where the offset
  row measures and where the native pair has its headroom. The sampled input's common mode, the
  reference level and the output common mode are all VDD/2. With those equal, the summing nodes'
  common mode does not move when the phases change.
- The short holds the differential output near zero whatever the offset, so the outputs never reach
  a rail. It is invisible to the common-mode half-circuit, so the second-stage CMFB keeps the output
  common mode at VDD/2 in both phases. No ideal source goes on the outputs, because the stage has
  none to give (the block makes its own VDD/2).
- Outputs left free would saturate for any offset above 0.35 V / 316 = 1.1 mV, which is about two
  parts in three at sigma = 2.5 mV.
- Unity-feedback reset would store the offset, but it puts the inputs at the output common mode
  (VDD/2) instead of VCMI, the fault DR-10 found in the offset bench, and it closes a beta = 1 loop
  that nothing measures. It becomes a candidate only if the sizing sets VCMI = VDD/2. In that case
  this rule is rewritten once for bench and stage together, and the loop bench adds pm_diff at
  beta = 1 (>= 55 deg, all 15 conditions).
- What the short leaves is the first stage, which still amplifies the offset into the Miller
  capacitors and may leave its range at 3 sigma. That recovery is what the offset runs measure.

The offset runs:
- A voltage source in series with one OTA input, of the same kind as DR-10's test source: +7.5 mV
  and -7.5 mV (3 x 2.5 mV), present in both phases. With +0.2 V and -0.2 V sampled, that makes four
  runs per condition.
- `mdac.settle_ns` is taken as the settling row defines it: each run against its own final value,
  the worst of the four, <= 45 ns, all 15 conditions. The deck takes a parameter `vos_mv` (0 by
  default, so the locked row runs as written).
- The bench prints beside it the differential output and the first stage's differential output at
  the end of the sample phase, so that an overload shows.

```toml
[[spec]]
name = "settling_vos"
figure = "mdac.settle_ns"
max = 45
unit = "ns"
about = "settling from the defined sample-phase reset with a series input offset of +/-7.5 mV (3 sigma) in both phases, worse sign (issue 4 case 2)"
at = {temp = [-40, 27, 125], vos_mv = [-7.5, 7.5]}
```

What the loop bench must add:
- pm_cm1 and pm_cm2 also in the sample-phase network: outputs shorted, C_F off the outputs, summing
  nodes at VCMI. The worse of the two phases is held to 45 deg.
- No differential loop is closed in the sample phase, so pm_diff stays an amplify-phase figure
  (unless unity-feedback reset is chosen, see above).

The stage (release 3) builds this connection from its transmission gates, with no other. Its
residue-curve bench runs from it.

## 3. Every replica and servo loop broken, and a supply-ramp start-up

- Every loop besides the differential loop and the two CMFB loops is broken too. That means the
  second-stage current servo (the first stage's output common mode against the replica's gate),
  the level-shift servo of each CMFB, and any replica loop or error amplifier that the sizing adds.
  Each loop gets a net labelled in the top cell where it is broken, as the CMFB nets are, and a net
  the bench cannot find fails the run.
- Each loop is broken at a point that every path of that loop passes through, for instance its
  error amplifier's output, so that it has a return ratio of its own. A servo that acts through a
  CMFB gate is partly inside pm_cm1's break. A servo closed around its own replica is inside none
  of the three breaks.
- The method is the plan's: Tian-style double injection, unwrapped phase, the worst margin over all
  0 dB crossings, no crossing fails. All probes run in one ngspice process per condition, and each
  loop is compared once with `.pz` or a step's overshoot at tt 27 C.
- A binding limit of 45 deg at all 15 conditions, one project row per loop
  (`loop.pm_srv_NAME_deg`), with names fixed when the bias is designed (step 13).
- A start-up transient (a new deck beside the others; these figures are proposals, fixed when the
  deck is written):
  - VDD ramps from 0 to 1.0 V in 10 us with the 10 uA `ibias` sink present, and the run goes to
    60 us.
  - It prints `startup.settle_us`: the time after VDD reaches 1.0 V until the output common mode
    and every labelled bias and servo node stay within 1 mV of their values at the end.
  - It prints `startup.ripple_mv`: the largest peak-to-peak of those nodes over the last 10 us.
  - It prints `startup.op_err_mv`: the largest difference between their end values and the `.op`
    of the same netlist, which catches a second DC state such as zero current.
  - Proposed limits, all 15 conditions: settle_us <= 20, ripple_mv <= 1, op_err_mv <= 1.
- Why: a servo unstable at one condition still has its DC solution. Every small-signal row passes
  on that solution, and a 500 ns MDAC run is too short to show a slow, mostly common-mode
  oscillation.

## 4. Mismatch samples for pm_diff, pm_cm1, pm_cm2, settling and idd

- One project row per figure (`loop.pm_diff_deg` >= 55, `loop.pm_cm1_deg` >= 45,
  `loop.pm_cm2_deg` >= 45, `mdac.settle_ns` <= 45, `ac.idd_ua` <= 600). Each has the locked row's
  limit, and `samples = 40`, the offset row's count of fixed seeds. There is no `statistic`, so
  every sample must hold: the worst sample is held to the existing limit.
- Each row runs at least at its own row's worst nominal condition: the corner and temperature
  where the nominal figure has the least margin in the 15-condition run. These are named in the
  row with `corners = [...]` (and its reason) and `at = {temp = [...]}`. When a design change moves
  the worst nominal condition, the row follows.
- The sizing report shows, beside it, the second-stage current at -40 C with a +20 mV and -20 mV
  error between the servo's two inputs (n kT/q = 28 mV there, so a factor of about 2 either way).
- Cost: 5 x 40 runs of the extracted benches. Time them as soon as they exist and keep the CI
  budget line true before fixing N.
- Why: the second-stage current follows a gate voltage matched between a replica and the output
  devices through a servo. A 20 mV error halves or doubles it near weak inversion, and halving it
  is the planted half-width fault. The offset bench nulls only the differential output, so it
  cannot see this common error.

```toml
[[spec]]
name = "idd_mc"
figure = "ac.idd_ua"
max = 600
unit = "uA"
about = "idd on 40 fixed-seed mismatch samples at its worst nominal condition, every sample (issue 4 case 4)"
samples = 40
corners = ["WORST"]          # the worst nominal corner, named once measured
at = {temp = [-40]}          # the worst nominal temperature, named once measured
```
