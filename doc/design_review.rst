Design review table
===================

1. Scope
--------

This page holds the project's answer to the design review of the plan, one row for each finding.
DR-1 to DR-10 are the serious findings of the first review. IR-1 to IR-5 are the cases of the second
review, IR-6 to IR-10 come from the review of the rows added in the second turn, RR-1 to RR-5
come from the review of the passive and switch rows, and SR-1 to SR-4 from the review of the
amplifier's budget. FX-1 to FX-4 are defect reports. The design
rules that these findings give the OTA, its benches and the stage are in ``doc/ota-rules.md``.
Section 5 names the tests of the project's own checks, which the specification asks for beside the
findings.

A row stays open until the test or run that covers it passes in CI. An open row names the step of
the plan's Order of work that lands that test or run. A row is covered when a named test or run
shows the fix.

2. Severity
-----------

The review itself calls DR-1 to DR-10 serious. An IR finding is serious when, as the plan or the
lock stood, a part that fails the specification could pass every binding row, or a release could
never be signed off. It is moderate when a row would fail a part that meets the specification, so
the fault costs design margin but signs off nothing wrong.

3. Findings
-----------

The table below gives each finding's failing case, its severity, the fix now in the plan or the
lock (or the reason for none), and the test or run that covers it with its state.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run, and state
   * - DR-1. The second-stage current is not controlled over PVT
     - The common-source nfet takes the first stage's output common mode (0.5 V) as its gate and
       draws 46 to 51 times more at sf 125 C than at fs -40 C. Sized for settling at the slow end it
       draws about 2.8 mA a side at the fast end. Sized for 600 uA it starves at -40 C, and pm_diff
       and settling fail.
     - serious
     - Every branch current is a ratio of ``ibias``. The first stage's output common mode follows
       a diode-connected replica of the common-source device that carries a mirrored copy of
       ``ibias``, and each CMFB level shift pushes and pulls.
     - The sizing report's second-stage current and DC levels, and the idd and settling rows, all
       at 15 conditions. Open: the report at step 13, the rows at step 17 (schematic) and step 20
       (extraction).
   * - DR-2. The gm/ID grid misses the native input pair's operating point
     - An nfet_03v3_nvt pair at a 0.5 V input common mode sits at VGS -0.23 to +0.01 V and VSB
       0.49 to 0.73 V, outside the planned grid (VGS 0 to 1 V, VSB 0 to 0.4 V). The lookup then
       extrapolates a wrong gm/ID or refuses, and the pair cannot be sized.
     - serious
     - The native device is swept over VGS -0.5 to 1.0 V and VSB 0 to 0.9 V. The reader raises
       outside the grid.
     - Covered. ``tests/test_gmid.py``: the native 10/0.5 um finger at the pair's point (VGS
       -0.1125 V, VDS 0.3375 V, VSB 0.65 V, tt 27 C) read from the table against a direct ngspice
       operating point, ID, gm and gds within 1 %, and a point just past each edge of the grid,
       which raises. ``scripts/gmid_page.py`` repeats the pair's point at ff -40 C and ss 125 C
       (``doc/gmid.md`` section 4). The native grid is VGS -0.5 to 1.0 V and VSB 0 to 0.9 V.
   * - DR-3. The settling figure had no defined reference
     - Against the ideal 0.4 V, the 0.7 % static error of a 50 dB OTA (2.8 mV) exceeds the 0.8 mV
       band, so the row would demand about 61 dB. Against v(50 ns), a 2 mV doublet with a 300 ns
       time constant looks settled at 30 ns and passes.
     - serious
     - The band is centred on the run's own value at the end of an amplify phase of at least
       500 ns and must hold from the settling time to the end. A run with no such time fails. The
       worse sign is reported, and the static gain error is printed apart.
     - The settling measurement on synthetic waveforms: a known exponential, a known doublet, both
       signs, and one that never settles, which must fail. Open: step 16.
   * - DR-4. A guard ring alone fails signoff's LVS
     - A ring-only cell has no device in its schematic, since tap rings are wires to LVS, so
       signoff fails the cell. No pending row can absorb that.
     - serious
     - Every ring case encloses a device wired to pins: an nfet in the p-tap ring, a pfet in the
       n-well ring and an nfet in the deep-n-well p-well.
     - Covered by the seven ring cases of ``tests/cases/guardring_*.toml``: an nfet_01v8_lvt or
       nfet_03v3_nvt in three p-tap rings, a pfet_01v8_lvt in two n-well rings and an
       nfet_01v8_lvt in the p-well of two deep n-well rings. ``signoff run
       signoff/primitives.toml`` (signoff 1.6c, in ``.ci/run`` on a clean clone of commit
       2bd5f2b) passed drc and lvs on all seven and on the seventeen pairs.
       ``tests/test_guardring.py`` reads each ring case's extraction and finds every device body
       on ``b``, and the substrate a node of its own in the n-well and deep n-well kinds.
   * - DR-5. The OTA's schematic and layout were built on separate paths
     - The end dummies of a ``dABBAd`` pair with shared diffusion have terminals on different nets,
       so LVS compares them. A schematic written from ``sizing.toml`` would leave them out, netgen
       would report a device-count mismatch, and the schematic benches would miss their loading.
     - serious
     - One instance list (generator, parameters, placement, net map) feeds both ``schematic.py``
       and ``layout.py``.
     - A pytest that the schematic's device count equals the sum of its primitives', and OTA LVS.
       Open: the count at step 13, LVS at step 19.
   * - DR-6. A phase margin can be misread
     - A CMFB loop at -200 deg at crossover reads +160 deg through a wrapped phase. A loop with
       several 0 dB crossings is read at the first only. A common-mode ring passes every binding
       row, because settling watches the differential output.
     - serious
     - Unwrapped phase, the worst margin over all crossings, and no crossing fails. Each loop is
       compared once with ``.pz`` or a step's overshoot, and ``mdac.ocm_ripple_mv`` is printed.
     - The loop bench on loops of known margin: one positive, one negative and one with two
       crossings. Open: step 15, and the ripple figure with the MDAC bench at step 16.
   * - DR-7. The locked pending list did not cover the schematic items
     - A stand-in OTA with schematic benches gave ``fail dc_gain/schematic`` and SIGNOFF FAIL,
       because a row ``ota:spec:dc_gain`` does not cover ``dc_gain/schematic``.
     - serious
     - The locked list holds both rows for every binding row.
     - ``signoff run signoff/ota.toml`` with the first schematic bench shows that row open, not
       FAIL. Open: step 14.
   * - DR-8. The plan's steps were days, not three-hour issues
     - Step 1 held seven kernel modules, three device kinds and CI. Steps 5 and 6 held the tables,
       the sizing of about 25 devices, seven benches and the whole layout.
     - serious
     - The Order of work is now 31 steps of about three hours each.
     - Nothing to run. Addressed in the plan.
   * - DR-9. The table sweep could take hours and gigabytes
     - One run per device, L and VSB, each loading the whole kit by ``.lib`` (10 s a process), is
       615 runs and about 54 minutes on 2 cores for tt alone, with about 2 GB of text.
     - serious
     - A fixed grid, one run per device and corner looping L and VSB inside ``.control``, the
       kit's continuous model files, ``.npz`` output, and tt 27 C only in CI.
     - ``.ci/run`` prints the table step's wall time, which must stay under 2 minutes on 2 cores.
       Open: step 11.
   * - DR-10. The offset bench forced the input common mode to the output's
     - Unity-gain feedback puts the input pair at the output common mode (0.5 V) instead of VCMI,
       where the native pair has the least headroom. The figure is then not the offset in use.
     - serious
     - A bench DC servo nulls the differential output with the inputs at VCMI, and ``vos_mv`` is
       the differential input it sets.
     - The offset bench with a 5 mV source in series with one input reads 5 mV within 1 %.
       Open: step 16.
   * - IR-1. The MDAC's +/-0.4 V output had no gated static-error row
     - An OTA with 52 dB at zero output that compresses beyond +/-0.36 V passes dc_gain, swing
       (0.72 V) and settling (against its own final value), yet misses the MDAC's gain by about
       7 %.
     - serious: a part that misses the MDAC's gain passes every binding row
     - Locked row ``gain_err``, ``mdac.gain_err_pct`` at most 0.73 % at 15 conditions, with the
       figure as IR-10 defines it.
     - The MDAC bench on the schematic and the extraction. The behavioural study of Section 4.1
       shows the gap, not the fix. Open: the bench at step 16, the row at step 17 (schematic) and
       step 20 (extraction).
   * - IR-2. The OTA's state in the sample phase was undefined
     - Outputs left free saturate for any offset above 1.1 mV, so every amplify phase starts with
       an overload that the settling row never saw.
     - serious: the settling row passes a stage that overloads
     - One sample-phase reset connection for bench and stage (OTA inputs to VCMI, outputs shorted
       by one switch), and locked row ``settling_vos`` with a series offset of +7.5 mV and -7.5 mV.
     - The MDAC bench at ``vos_mv`` = -7.5 and +7.5. Open: the bench at step 16, the row at steps
       17 and 20, the stage's switches at steps 26 and 27.
   * - IR-3. The bias servo loops had no stability check
     - A replica servo with negative margin at one corner keeps its DC solution, so every
       small-signal row passes while the bias oscillates.
     - serious: every binding row passes on an oscillating bias
     - Locked rows ``pm_servo`` (least margin over every replica and servo loop, at least
       45 deg), ``startup`` and ``startup_op`` (a 10 us supply ramp).
     - The loop bench with every servo loop broken, and a start-up deck. Open: the loop labels
       with the bias at step 13 and the loop bench at step 15. The Order of work names no step
       for the start-up deck, so this table places it at step 15 beside the loop bench.
   * - IR-4. Only the offset drew mismatch samples
     - A 20 mV servo error at -40 C halves or doubles the second-stage current, and the offset
       bench cannot see it because it nulls only the differential output.
     - serious: a part whose current halves on mismatch passes every nominal row
     - Rows on 40 fixed-seed samples that hold every sample to the nominal row's limit, now the
       locked ``*_mc`` rows of IR-7.
     - Those rows, as IR-7. Open: step 17 (schematic) and step 20 (extraction).
   * - IR-5. The primitives' limits file gave the analog kind no binding row
     - ``signoff run signoff/primitives.toml`` could never end SIGNOFF PASS. Its spec check erred
       with "the configuration has no [[spec]] row", which the project had listed as a tool
       fault.
     - serious: release 1 could never be signed off
     - Locked row ``pair_offset``, ``pair.vos_mv`` at most 1.5 mV sigma over 40 samples, the
       input pair's share of the OTA's offset budget.
     - Covered by the pair_offset item: ``signoff run signoff/primitives.toml`` at commit
       310de69, bench ``benches/primitives/pair.sp`` on the extracted
       ``diffpair_nnvt_w10p0_l0p5_nf20_d2``, met at 1.311 mV sigma (tt, 40 samples).
   * - IR-6. ``cascode_headroom`` judged current collapse, not cascoding
     - At tt 27 C a cascode whose output resistance falls 60 times by 228 mV still reads 228 mV
       on a 2 % current criterion, and a badly biased cell (2.9 MOhm) reads the same as a good one
       (16.9 MOhm).
     - serious: a binding row passes a failing part
     - Locked row ``cascode_headroom``: the lowest voltage at which the output resistance is
       still half its value at 0.5 V, with the cascode gates biased as in the OTA.
     - Covered by the cascode_headroom item: ``signoff run signoff/primitives.toml`` in
       ``.ci/run`` on a clean clone of commit 558d92a, bench
       ``benches/primitives/cascode.sp`` on the extraction of the release 1 nfet cell and the
       OTA's sized folding-source cell, met at 288.05 mV (pfet cell, fs 125 C; five corners from
       208.1 mV). The bench prints each cell's output resistance at 0.5 V beside the figure,
       10.6 to 16.6 MOhm for the nfet and 0.049 to 0.078 MOhm for the pfet cell, whose mirror
       row the row itself holds near triode (``doc/ota/budget.md`` section 3). The release 1
       pfet cell had met it at 283.47 mV (commit 070f9ad). ``tests/test_cascode_bench.py``
       reads the deck's figure within 5 mV of a plain DC sweep of the same netlist at tt on both
       cells, and a ramp that never reaches the knee fails.
   * - IR-7. The mismatch rows for IR-4 were not locked
     - The project's own ``*_mc`` rows could be left unwritten. The wildcard pending row would
       then cover nothing and have to go, and a release would go out with no mismatch run of
       phase margin, settling or current.
     - serious: a release could go out with no mismatch run
     - Locked rows ``pm_diff_mc``, ``pm_cm1_mc``, ``pm_cm2_mc`` and ``idd_mc`` (five corners,
       -40 and 125 C) and ``settling_mc`` (ss, sf and fs, -40 and 125 C), 40 samples each, every
       sample held, each with named pending rows.
     - Those rows. Open: step 17 (schematic) and step 20 (extraction).
   * - IR-8. "Worst output" with a sigma statistic read 0.6 to 1.4 times the true spread
     - The worst magnitude over outputs reads 0.60 of one output's sigma, so a mirror of 1.65 %
       reads 0.99 % and passes.
     - serious: a binding row passes a failing part
     - Locked rows ``nmirror_ratio`` and ``pmirror_ratio`` on the signed error of the output with
       the fewest units, one for each mirror kind.
     - Covered by the mirror bench ``benches/primitives/mirror.sp``, which prints the signed
       error of the one-unit output of each of the OTA's two mirror cells, and by
       ``tests/test_mirror_bench.py``, which reads a planted +1 % and -1 % current at that output
       back as +1.000 % and -1.000 % on both cells and checks that the deck reads the cells'
       fewest-unit outputs. ``signoff run signoff/primitives.toml`` at commit 1aa2427 met both rows
       (0.622 % and 0.825 %, tt, 40 samples, extraction).
   * - IR-9. The matching rows named no cell of the OTA
     - The lvt pair passes at 1.2 mV while the OTA's native input pair (8 x 10/0.5 um a side)
       reads 2.0 mV. "(I_A - I_B)/gm" halves if the summed gm is used. The native device has a
       model at only nine (W, L) sizes.
     - serious: a binding row passes on a cell that the OTA does not use
     - Each bench measures the cells that the OTA uses, sized from the plan until the instance list
       exists. The offset is the differential gate voltage that equalises the drain currents, and
       the generator accepts only the native bins.
     - Covered for the bins by the bad-input cases in ``tests/test_diffpair.py`` and
       ``tests/test_cli.py`` (a native size off the nine bins, a pfet at L 0.15 um, the device
       ``nokit_nfet``), and for the measured cell by the pair bench, which instantiates the OTA's
       native input pair ``diffpair_nnvt_w10p0_l0p5_nf20_d2``. The planted 1 mV source is read
       back within 2 % in both signs by ``tests/test_pair_bench.py``. The mirror bench measures
       the OTA's two mirror cells, chosen in ``doc/primitives/mirror.md`` section 4, and the
       mirror generator refuses the native device. The cascode bench measures the OTA's two
       cascoded cells, chosen in ``doc/primitives/mirror.md`` section 5.4.
   * - IR-10. ``gain_err`` charged the OTA's offset as gain error
     - At 55 dB and a 1 mV offset the worse sign reads 0.99 % and fails, so the row demanded
       about 65 dB.
     - moderate: the row fails a part that meets the specification
     - Locked row ``gain_err`` takes the settled output step between two samples of one run
       (0 V to +0.2 V, and -0.2 V to 0 V), each over 0.4 V, which cancels the offset.
     - The MDAC bench with a series offset gives the same gain error as without. Open: step 16.
   * - RR-1. The stage's output-side switches sit in the transmission gate's dead band
     - At ss -40 C a gate of 8/0.15 and 24/0.35 um reads 350 kohm at 0.5 V, so the switch that puts
       C_F at the output adds about 100 ns to the feedback path against 45 ns of settling, and the
       summing-node switch reads the same if VCMI is left free up to 0.5 V.
     - serious: the stage cannot settle
     - VCMI is bound to VDD/4 or less. Every stage switch in the band needs its own proven switch
       with on-resistance and off-leakage rows.
     - The OTA's sizing report showing VCMI (step 12) and the switch rows of step 26. Open. The
       dead band of the stage's summing-node switch (up to 298 kohm at ss -40 C on the
       schematic) is plotted in ``doc/primitives/tgate.md`` section 4.4.
   * - RR-2. "References at the rails" does not fit the swing
     - Rail references give a 1.0 V differential residue with C_S = C_F, 2.9 times the 0.7 Vpp
       swing row, and references inside the swing read 12.9 to 17.3 kohm at -40 C.
     - serious: the stage's residue cannot fit the OTA's swing
     - The references sit at VDD/2 +/- Vref/2 inside the band, with their switch and its rows at
       step 26.
     - The switch rows of step 26. Open.
   * - RR-3. The switch rows ran at three of five corners, and the two limits could not both hold
     - At sf -40 C the pfet alone carries 0.75 V and a 24 um pfet reads 3.68 kohm. A 36 um pfet
       meets 2.5 kohm, and its hold step at 9 VDD/10 reads -2.5 mV against +/-2 mV.
     - serious: a binding row passes a switch that fails at a skewed corner
     - The primitives' rows hold at five corners (sf -40 C and fs 125 C added), with
       ``tgate_ron`` at 3 kohm and ``tgate_pedestal`` at +/-3 mV from the stage's budgets.
     - The five corners are in the locked ``signoff/primitives.limits.toml`` and every primitive's
       row runs at them in ``signoff run signoff/primitives.toml``. The switch bench
       (``benches/primitives/tgate.sp``) runs at the five corners and at -40 and 125 C on the
       extraction of the stage's switch, where ``tgate_ron`` binds at sf -40 C and
       ``tgate_pedestal`` at fs -40 C, both met (``doc/primitives/tgate.md`` section 4.3).
   * - RR-4. The passive sigma rows cannot see placement
     - The resistor and MIM models draw one random value per unit with no gradient term, so an
       array with all of one output on the left reads the same sigma as a common centroid, and a
       resistor array with N + 1 units on one output passes ``res_ratio``.
     - serious: a binding row passes a misplaced or miscounted array
     - The centroid check covers resistor units (by output) and MIM units (by bottom-plate net),
       each with a unit-swap fault; ``res_ratio_sys`` and ``mim_ratio_sys`` hold the ratio without
       mismatch within +/-0.1 %.
     - Covered. Resistor part: the centroid check groups resistor units by output
       (``tests/test_centroid.py``), the ``[[fault]]`` entry ``res_unit_swap``
       (``tests/faults/res_unit_swap.patch``) must print ``centroid: FAIL``, and ``res_ratio_sys``
       is met on the extracted sensing pair (``doc/primitives/resarray.md`` section 4). MIM part:
       the centroid check groups capm units by bottom-plate net (``tests/test_centroid.py``), the
       ``[[fault]]`` entry ``mim_unit_swap`` (``tests/faults/mim_unit_swap.patch``) printed
       ``centroid: FAIL`` on all six capacitor arrays in ``signoff run signoff/primitives.toml``
       at commit 91eb956, and ``mim_ratio_sys`` is met there at +0.0035 % (ff and sf -40 C) on the
       extracted stage array (``doc/primitives/mimarray.md`` section 4).
   * - RR-5. ``mim_ratio`` is set by the model, and 40 samples cannot resolve its margin
     - 200 samples of one 0.5 pF pair read 0.233 % sigma, but 40-sample blocks spread from 0.163
       to 0.288 %, so a true 0.26 % fails about one redraw in twelve.
     - moderate: the row fails a part that meets the specification
     - The row takes 400 samples; the limit stays at 0.3 %.
     - Covered. ``mim_ratio`` is met at 0.040 % sigma over 400 samples at tt on the extracted
       stage array in ``signoff run signoff/primitives.toml`` at commit 91eb956. The continuous
       model that signoff runs takes 0.47 %·um on each unit's area, not the 2.8 %·um that the
       specification's note names, which is the term of the model file under ``libs.ref``. So the
       row's margin under the model that is run is far larger than the finding's figures give
       (``doc/primitives/mimarray.md`` section 4.4).
   * - SR-1. The second pole was budgeted with the wrong load and at the wrong condition
     - With C_C comparable to C1, the second pole is gm2 C_C / (C1 C2 + C_C (C1 + C2)), not
       gm2 / C_L,eff. A design with the wrong formula's 231 MHz pole has 99 MHz at ff -40 C,
       about 30 degrees of margin. The GBW spreads 2.4 times over the 15 conditions.
     - serious: a part that met the budget could fail pm_diff
     - The full expression with C1 from the tables' capacitances and both CMFB shunts, the GBW
       held at the slowest condition and the phase margin at the fastest, the cap corner applied
       to C_C in the budget's calculation.
     - Budget, open for the benches: ``doc/ota/budget.md`` section 4 and ``doc/ota/sizing_tables.md``
       (``blocks/ota/size.py``) give p2 of 102 to 119 MHz and the phase-margin estimate at every
       condition, least 60.1 deg at ff -40 C; ``tests/test_ota_size.py`` recomputes p2 and the
       GBW from the report's own figures at tt 27 C. pm_diff itself is open: the loop bench, step 15.
   * - SR-2. The fold was budgeted as ideal
     - The release 1 folding source runs near triode, so only 0.67 to 0.75 of the pair's gm
       reaches the output, and the fold node is a pole at 119 to 190 MHz.
     - serious: the GBW and the sinks' referred offset were overstated
     - gm1 is the first stage's own transconductance at each condition, and the fold node a
       third pole held at 4 to 5 times the highest crossover; the step 12 check is an AC run of
       the first stage.
     - Covered for the budget, open for the benches: the sizing holds gm1 with the fold factor
       (0.64 to 0.78) and the fold pole at 11.7 times the crossover or more, with the
       folding-source cell's idle fingers on the fold node. The cell is drawn by the mirror
       generator at these currents (``doc/ota/budget.md`` section 3), the cascode bench measures
       it for cascode_headroom (288.05 mV, fs 125 C), and ``blocks/ota/first_stage.py`` runs the
       sized first stage with that cell in AC at tt 27, fs 125 and ff -40 C (``doc/ota/sizing.md``
       section 4; ``tests/test_ota_first_stage.py`` at tt 27 C). At fs 125 C the cell's tie-offs
       leak and the currents miss the estimate by up to 7.9 %, a listed miss on that page.
       Open: pm_diff and settling on the benches (steps 15 and 16).
   * - SR-3. gain_err binds before dc_gain, and part of it is hidden
     - 0.73 % is exactly 100/(1 + A beta) at 50 dB, and the sensing resistors lose 0.5 to 0.6 dB
       at 125 C on silicon that ngspice does not show.
     - serious: gain_err could fail on silicon
     - The budget holds the gain over the output range with the resistors' drift.
     - Budget, open for the benches: ``doc/ota/budget.md`` section 5 holds the gain that gain_err
       asks at each condition's beta plus 3 dB (53.2 to 53.3 dB) with the sensing resistors at
       1.107 times at -40 C and 0.880 times at 125 C, least 54.4 dB at ss 125 C. Open: the
       resistor span study (step 13) and the MDAC bench (step 16).
   * - SR-4. The second-stage current's mismatch spread was not budgeted
     - At gm/ID 22.8 the second-stage current moves 2.3 % per mV of the voltage that sets it; a
       small replica and servo pair give about 3.6 mV sigma and a worst sample about 18 % low.
     - serious: pm_diff_mc and settling_mc could fail
     - A budget line for that sigma, with pm_diff and settling held at 2.2 sigma.
     - Budget, open for the benches: the sinks stand as the replica, so the voltage is the sinks' gate
       against the common-source gate with the folded current's error; its sigma is 2.29 to
       2.68 mV (4.2 to 6.7 % of I2), and the phase margin with I2 2.2 sigma low is 55.8 deg at
       ff -40 C (``doc/ota/budget.md`` section 7). Open: the mismatch rows' benches (steps 15
       and 16).
   * - FX-1. Native one-gate pairs' end dummies conducted
     - -6.1 mV offset, 0.1 V common mode
     - serious
     - Both sides of each end dummy on one net
     - ``pair_dummy_offset`` row at five corners, met in CI
   * - FX-2. Array netlists of four or more outputs did not load
     - Output d's units and the dummies differed only in case
     - not serious
     - Dummies named ``dum``; such names refused
     - ``tests/test_netlist_load.py`` loads every case, in CI
   * - FX-3. The switch page did not give the hold step's conditions
     - Series resistance on ``a`` or clock skew adds to the step
     - not serious
     - ``tgate.md`` 3.3 and 4.2 name the ideal sources and simultaneous edges
     - Document only, no test
   * - FX-4. A mirror's dummy bar had a poly contact 0.095 um inside its npc
     - licon.15 asks 0.1 um; the kit's ``sky130A.lydrc`` holds the rule, signoff's decks do not
     - serious: a rule error in a shipped cell
     - Each poly bar draws npc 0.1 um past its own contacts
     - ``tests/test_npc.py`` on every case's layout, in CI

4. Reasoning kept from the second review
-----------------------------------------

IR-1 to IR-4 first came to the project as the four cases of issue 4. They are now the locked rows
``gain_err``, ``settling_vos``, ``pm_servo`` with ``startup`` and ``startup_op``, and the ``*_mc``
rows (IR-1 to IR-4 and IR-7). The arithmetic and the study below are what still holds of the
project's own reading of those cases. Nothing in them was simulated with kit models.

4.1 IR-1: output range and static error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two signs of 0.4 V make 0.8 V peak to peak, against the 0.7 V of the swing row. With A = 316
(50 dB) and beta = 0.43, 100/(A beta) = 0.735 %, and 100/(1 + A beta) = 0.730 % gives the locked
limit of 0.73 %. beta = C_F/(C_S + C_F + C_IN) holds C_IN at the budget of 0.163 pF per side, as in
"An 8-bit 100-MS/s pipelined ADC without dedicated sample-and-hold amplifier", Section 3.2,
Eq. (7). The review's "about 7 %" is what an output that stops near 0.373 V gives:
(0.4 - 0.373)/0.4 = 6.7 %.

The behavioural study ``benches/studies/mdac_compression.sp`` uses ideal elements and no kit
models, so no process corner applies. Its command and figures are in
``benches/studies/mdac_compression.md``. An OTA with 52 dB at zero output, its gain 6 dB down at
+/-0.36 V and a hard knee, printed a dc gain of 52 dB, a swing of 0.720 V, 5.98 ns of settling and a
gain error of 6.67 % for both signs. A tanh OTA with the same swing printed 0.78 %. The swing
figure therefore does not bound the error, which depends on how the gain falls off. The paper
"Low-Power Circuit Techniques for Low-Voltage Pipelined ADCs Based on Switched-Opamp Architecture"
(Section 3.1) names this error: nonlinear gain from limited output swing, which at a low supply may
outweigh the error of finite linear gain.

The study measured its gain error against the ideal 0.4 V, before IR-10 changed the row's figure
to a step between two samples. Its OTA has no offset and an odd transfer curve, so a 0 V sample
gives zero output and the step figure would read the same 6.7 %. That was not run.

4.2 IR-2: the free outputs in the sample phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A part with a one-sigma offset of 2.5 mV asks for 316.2 x 2.5 mV = 0.79 V of differential
output, twice the +/-0.4 V that the MDAC needs. Any part with an offset above
0.35 V / 316 = 1.1 mV, which is about two parts in three at sigma = 2.5 mV, reaches the edge of
the specified swing in every sample phase. A behavioural OTA cannot show the overload recovery
that follows, because it lives in the transistors.

4.3 IR-4: the second-stage current under a servo error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

kT/q at -40 C (233.15 K) is 20.1 mV, and with n = 1.4, n kT/q = 28.1 mV. In weak inversion a
20 mV error in VGS scales the current by exp(20/28.1) = 2.04, or by 0.49 the other way. For n from
1.3 to 1.5 the factor is 2.15 to 1.94. Halving the current is the planted fault that must break
pm_diff or settling, and doubling it can break idd. Whether a 20 mV error is likely is for the
sizing to show.

5. The project's own checks and their tests
--------------------------------------------

The specification asks for two checks that read each layout back, each with a ``[[fault]]`` entry
that it must catch, and for a gm/ID table reader whose figures signoff does not re-simulate. The
table below names each check, its tests and its state. Its last row is a check of the project's
own, a stand-in for a kit rule that signoff's decks do not hold here (FX-4).

.. list-table::
   :header-rows: 1
   :widths: 14 30 32 24

   * - Check
     - What it must catch
     - Tests, and the fault
     - State
   * - Centroid check, ``brequa centroid GDS...`` (``doc/checks/centroid.md``)
     - Matched devices whose gate-area centroids are one grid step (5 nm) or more apart in x or
       in y, read from the layout alone, so that misplaced fingers fail even where the netlist
       and LVS agree.
     - ``tests/test_centroid.py``: a spread of exactly 5 nm in x and in y (fail), 2.5 nm and
       4.5 nm (pass), equal centroids (pass), A and B drawn in both orders, no gate, an
       unlabelled gate, a lone device, a gate at the end of the diffusion, and three built pairs
       against a hand count from the pattern and the pitch, the mirror swap and the cascoded
       mirror's bias half moved 10 nm (``tests/faults/cascode_bias_shift.patch``, fail by
       5.0 nm on group ``{cb}``), and two devices on separate strips sharing only a net (each
       fails as a device with no partner). ``tests/test_gds.py``: a missing
       file, a garbled file, no or two top cells, for both checks. The ``[[fault]]`` entry ``finger_swap`` (``tests/faults/finger_swap.patch``)
       swaps the first A and B units of the two-gate pattern. Resistor arrays: every built
       ``resarray_*`` case passes, and synthetic arrays with a unit moved one grid step, two units
       of a and b swapped, a dangling unlabelled end, and polyres with no poly fail. The
       ``[[fault]]`` entry ``res_unit_swap`` (``tests/faults/res_unit_swap.patch``) swaps the
       first units of outputs a and b in the resistor array's pattern. MIM arrays: every built
       ``mimarray_*`` case passes against a hand count from its pattern and pitch, and synthetic
       arrays with a unit moved one grid step, two units of a and b swapped, a capm with no met3,
       an unlabelled bottom net, a lone capacitor and all units dummies fail, while a via3 on a
       capm does not join the two plates. The ``[[fault]]`` entry ``mim_unit_swap``
       (``tests/faults/mim_unit_swap.patch``) swaps the first units of capacitors a and b in the
       capacitor array's pattern.
     - Covered. ``make test`` runs the check on every built layout. ``signoff run
       signoff/primitives.toml`` at commits a292e84 and b9f59ba passed its faults check, and the
       log of the b9f59ba run shows the swap caught on the ten two-gate cases. The check runs on
       the pair, mirror and resistor array layouts, cascoded mirrors included, and not on the
       ring cases, each of which holds one device with no partner. ``res_unit_swap`` and
       ``mim_unit_swap`` state: see RR-4.
   * - Ring check, ``brequa ring GDS...`` (``doc/checks/ring.md``)
     - A guard ring that is not one closed loop of tap, li1 and met1 around its devices,
       contacted on every side, with its n-well over the tap and over the deep n-well's edge.
     - ``tests/test_ring.py``: a tap cut by one grid step on each side, met1 or li1 cut over a
       whole tap, no li1 or met1, two rings written in both orders with none, the inner or the
       outer one cut, a side with no licon or no mcon, a stretch of 1.0 um without a cut (pass)
       and 1.005 um (fail), diffusion, a resistor body or a capm outside the ring, a capm as the
       only device (pass), no device, no tap, an n-tap ring
       outside its n-well, a deep n-well edge left open, a deep n-well with no ring, and the
       enclosed area against a hand count of the drawn hole. ``tests/test_gds.py`` as above. The ``[[fault]]`` entry ``ring_cut`` (``tests/faults/ring_cut.patch``)
       leaves out the right side of every tap ring.
     - Covered. ``make test`` runs the check on every built layout. ``signoff run
       signoff/primitives.toml`` (in ``.ci/run`` on a clean clone of commit 2bd5f2b) passed its
       faults check with both faults caught, and the ring-cut log shows all 24 cells failed.
   * - gm/ID table reader, ``brequa.gmid`` (``doc/gmid.md``)
     - A lookup outside the swept grid, a size or condition that was not swept, a native size that
       has no model, a missing or garbled table, and a table whose figures disagree with the
       device's own simulation.
     - ``tests/test_gmid.py``: a point just past each of the six grid edges for each device (fail)
       and at each edge (pass), a gm/ID just inside and just past its range, two lengths and two
       corners asked in both orders, an unknown length, finger width, device (``nokit_nfet``),
       corner and temperature, the nine native bins and two sizes that are not bins, a current just inside and
       just past the grid's span for each device, two currents asked in both orders, a missing
       table and eleven garbled ones, and five off-grid points at tt 27 C against a direct
       ngspice operating point (ID, gm, gds within 1 %, cgg, cgd, cdd within 2 %).
       ``tests/test_gmid_sweep.py``: the raw-file reader on a written file and on eight garbled
       ones, a run off the grid or short of a vector, one table swept and then up to date, a
       changed kit record seen as stale, a failed run that writes no table, and run counts of 0
       and one past the cores.
     - Covered by ``make test``. ``doc/gmid.md`` section 4 gives the comparison at 84 points and
       three conditions, and names the short pfet's cgd in strong inversion as a limit.
   * - npc over poly contacts, ``npc_shortfalls`` in ``tests/test_npc.py``
     - A poly contact (licon over poly) that npc encloses by less than 0.1 um (licon.15), or
       that npc does not cover. The decks that ``signoff run`` uses here do not hold this rule
       (FX-4), so this check stands in for it.
     - ``tests/test_npc.py``: npc 0.1 um past a contact (pass) and 0.095 um (fail), a contact
       with no npc, one half out of npc, no contact (pass), a missing and a garbled file, no
       and two top cells, poly bars whose ends leave 0.08 um to 0.22 um past their contacts,
       and the test bug ``tests/faults/bar_npc_cut.patch``, which leaves out the bars' own npc
       and must give the one contact of FX-4 at 0.095 um.
     - Covered by ``make test``, on every case's built layout.

