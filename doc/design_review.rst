Second review of the plan (issue 4)
===================================

Issue 4 brought four cases from a second reading of the plan and its specification (architecture:
Release 2, The OTA, Benches). Each was checked against the plan as it stands. All four hold, and all
four concern parts that are not built yet: the OTA, its MDAC and loop benches, and the release 3
stage. Case 1 was shown by a behavioural study. Cases 2 to 4 were checked by reading and by
arithmetic only; nothing of them was simulated. The rules that the OTA, its benches and the stage
must follow are in ``docs/ota-rules.md``; the review table is ``docs/review.md``.

Case 1. The MDAC's output range is not covered by any gated row
----------------------------------------------------------------

Failing case
   The settling run asks for +/-0.4 V of differential output, but the swing row asks for only
   0.7 V peak to peak, and dc_gain is taken at the balanced point. An OTA that holds its gain to
   +/-0.36 V and then compresses hard meets dc_gain, swing and settling (settling is judged against
   the output's own final value), while its MDAC output stops short of 0.4 V. Only
   ``mdac.gain_err_pct`` shows the error, and it gates nothing. The plan's statement that dc_gain
   covers the static error does not hold at this output level.

Arithmetic
   Holds. Two signs of 0.4 V make 0.8 V peak to peak against a 0.7 V row. With A = 316 (50 dB) and
   beta = 0.43, 100/(A beta) = 0.735 %. The issue's "about 7 %" is what an output that stops near
   0.373 V gives: (0.4 - 0.373)/0.4 = 6.7 %.

Study
   ``benches/studies/mdac_compression.sp``, behavioural OTA with ideal elements, no kit models and
   so no process corner; command and figures in ``benches/studies/mdac_compression.md``. An OTA with
   52 dB at zero output, its gain 6 dB down at +/-0.36 V and a hard knee printed dc gain 52 dB,
   swing 0.720 V, settle 5.98 ns for both signs, and a gain error of 6.67 % for both signs. A tanh
   OTA with the same swing printed 0.78 %. So the swing figure does not bound the error, and the
   error depends on how the gain falls off, which no row fixes. The paper "Low-Power Circuit
   Techniques for Low-Voltage Pipelined ADCs Based on Switched-Opamp Architecture" (Section 3.1)
   names this error: nonlinear gain from limited output swing, which at low supply may outweigh the
   error of finite linear gain.

State
   Shown by study. The MDAC bench is not built yet.

Rule
   A project row on ``mdac.gain_err_pct``, both signs, all 15 conditions, limit 0.73 %. The limit
   comes from 50 dB and beta = C_F/(C_S + C_F + C_IN) = 0.43, with C_IN held at the budget of
   0.163 pF per side, as in "An 8-bit 100-MS/s pipelined ADC without dedicated sample-and-hold
   amplifier", Section 3.2, Eq. (7). It is not re-derived from the built OTA. Rule 1 of
   ``docs/ota-rules.md``.

Tracked
   Pending row ``todo:ota:bench_mdac``.

Case 2. The OTA's state in the sample phase is not defined
-----------------------------------------------------------

Failing case
   The plan does not say how the OTA is held while the capacitors sample. With its inputs at VCMI
   and its outputs free, an ideal bench OTA waits at zero output, but a real part multiplies its
   offset by its open-loop gain and sits against its output limit. Each amplify phase then begins
   with overload recovery, which the settling row never includes. Unity-feedback reset, the other
   natural reading, puts the inputs at the output common mode instead of VCMI (the fault DR-10 found
   in the offset bench), and its loop is not measured. The MDAC bench and the release 3 stage can
   therefore differ while every row passes.

Arithmetic
   Holds: 316.2 x 2.5 mV = 0.79 V of differential output demanded by a one-sigma part, twice the
   +/-0.4 V that the MDAC needs. Any part with an offset above 0.35 V / 316 = 1.1 mV, which is about
   two parts in three at sigma = 2.5 mV, reaches the edge of the specified swing in every sample
   phase.

State
   Not built yet: the OTA, the MDAC bench and the stage's switches. Not simulated. A behavioural
   OTA cannot show overload recovery, which lives in the transistors.

Rule
   One sample-phase reset connection, written once and used by both the MDAC bench and the release
   3 stage: OTA inputs to VCMI, OTA outputs shorted to each other. Settling is also run with a
   series input offset of +7.5 mV and -7.5 mV (3 sigma) present through both phases. The loop bench
   adds the common-mode margins in the sample-phase network. Rule 2 of ``docs/ota-rules.md``.

Tracked
   Pending row ``ota:spec:settling``.

Case 3. The on-chip bias servo loops have no stability check
-------------------------------------------------------------

Failing case
   The plan makes on chip the references that the reference design's servo loops took from its test
   board: a scaled replica and error amplifiers that set the first stage's output level (and with it
   the second-stage current) and both CMFB level shifts ("A 0.5-V 8-bit 10-Ms/s Pipelined ADC in
   90-nm CMOS", Section IV and Fig. 4(b)). These are feedback loops. The loop bench breaks only the
   differential loop and the two CMFB loops. A servo that closes around its own replica is cut by
   none of those breaks, so its margin is never measured. If it is unstable at one condition, the DC
   solution still exists and every small-signal row passes on it. A 500 ns MDAC run started from
   that solution does not grow a slow, mostly common-mode oscillation far enough to show, and the
   differential settling figure rejects common mode. The chip would then oscillate in its bias
   after power-up while every row is met.

Arithmetic
   None in the case.

State
   Not built yet: the bias and servos (Order of work, step 13) and the loop bench (step 15).

Rule
   The loop bench also breaks every replica and servo loop, by the same method, with a binding
   45-degree limit at all 15 conditions. A supply-ramp transient checks that the bias nodes and the
   output common mode settle and stay settled. Rule 3 of ``docs/ota-rules.md``.

Tracked
   Pending row ``todo:ota:bench_loop``.

Case 4. Mismatch is run only for the offset
-------------------------------------------

Failing case
   The plan asks for every row over corners and mismatch, but only offset_sigma draws mismatch
   samples. The second-stage current is set by a servo that makes the first stage's output common
   mode equal a replica's gate voltage. Any offset of that servo, or any mismatch between the
   replica and the output devices, shifts the current exponentially near weak inversion, and the
   offset bench does not see it because it nulls only the differential output. Halving the current
   is the planted half-width fault that must break pm_diff or settling; doubling it can break idd.
   The nominal runs see neither. The reference design's paper says why this current needs a loop
   at all: with VGS fixed by the common mode, "the current in the output stage is not well
   controlled" ("A 0.5-V 8-bit 10-Ms/s Pipelined ADC in 90-nm CMOS", Section IV).

Arithmetic
   Holds. kT/q at -40 C (233.15 K) is 20.1 mV; with n = 1.4, n kT/q = 28.1 mV. In weak inversion a
   20 mV error in VGS scales the current by exp(20/28.1) = 2.04, or by 0.49 the other way. For n
   from 1.3 to 1.5 the factor is 2.15 to 1.94. Whether a 20 mV error is likely is for the sizing to
   show; the plan has no run that would see it.

State
   Not built yet: the OTA, its servo and every bench.

Rule
   pm_diff, pm_cm1, pm_cm2, settling and idd also run on fixed-seed mismatch samples, at least at
   each row's worst nominal condition, and the worst sample is held to the existing limit. Rule 4
   of ``docs/ota-rules.md``.

Tracked
   Pending row ``todo:ota:bench_offset``.

Resolution
----------

1. Not built yet. Shown by study; rule 1, pending row ``todo:ota:bench_mdac``.
2. Not built yet. Rule 2, pending row ``ota:spec:settling``.
3. Not built yet. Rule 3, pending row ``todo:ota:bench_loop``.
4. Not built yet. Rule 4, pending row ``todo:ota:bench_offset``.
