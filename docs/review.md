# Review table

One row for each finding of the design review of the plan (DR-1 to DR-10), with the test or run
that must show its fix and its state. A row is "open" until that test or run passes in CI. The
step named is the one in the plan's Order of work that lands the test. A second table holds the
cases of the plan's second review (issue 4).

## Design review of the plan

| finding | test or run that covers it | state |
|---|---|---|
| DR-1. The second-stage current is not controlled over PVT | The sizing report's second-stage current and DC levels at all 15 conditions. The idd and settling rows at all 15 conditions. | open: report at step 13; rows at step 17 (schematic) and step 20 (extraction) |
| DR-2. The gm/ID grid misses the native input pair's operating point | A table lookup at the native pair's real operating point against a direct ngspice operating point. A query outside the grid raises. | open: step 11 |
| DR-3. The settling figure had no defined reference | The MDAC bench's settling measurement on synthetic waveforms: a known exponential, a known slow doublet, both signs, and one that never settles (must fail). | open: step 16 |
| DR-4. A guard ring alone fails signoff's LVS | signoff on one case of each ring kind, each ring around a device: an nfet in a p-tap ring, a pfet in an n-well ring, an nfet in the deep-n-well p-well. Step 1's diffpair case, being built now, is an nfet_01v8_lvt pair in a closed p-tap ring, run through `signoff run signoff/primitives.toml`. The ring primitive's own cases are step 4. | open: step 4 |
| DR-5. The OTA's schematic and layout were built on separate paths | The schematic's device count equals the sum of its primitives' (a pytest). OTA LVS. | open: count at step 13; LVS at step 19 |
| DR-6. A phase margin can be misread | The loop bench on loops of known margin: one positive, one negative, one with two crossings. Each loop's margin compared once with `.pz` or a step's overshoot at tt 27 C. `mdac.ocm_ripple_mv` printed. | open: step 15 (ocm ripple with the MDAC bench, step 16) |
| DR-7. The locked pending list did not cover the schematic items | `signoff run signoff/ota.toml` with the first schematic bench shows `dc_gain/schematic` as open, not FAIL. The locked list holds both rows for each of the eight binding rows. | open: step 14 |
| DR-8. The plan's steps were days, not three-hour issues | none | addressed in the plan (Order of work, 31 steps); nothing to run |
| DR-9. The table sweep could take hours and gigabytes | `.ci/run` prints the table step's wall time: under 2 minutes on 2 cores for tt 27 C. | open: step 11 |
| DR-10. The offset bench forced the input common mode to the output's | The offset bench with a deliberate 5 mV source in series with one input reads 5 mV within 1 %. | open: step 16 |

## Second review of the plan (issue 4)

The cases and their reasoning are in `doc/design_review.rst`. The rules they give the OTA, its
benches and the stage are in `docs/ota-rules.md`.

| case | test or run that covers it | state |
|---|---|---|
| IR4-1. The MDAC's +/-0.4 V output is not covered by any gated row; the static error goes unjudged | Rule 1: a project row on `mdac.gain_err_pct` <= 0.73 %, both signs, 15 conditions. Study: `benches/studies/mdac_compression.md` (a behavioural OTA that passes dc_gain, swing and settling misses the gain by 6.7 %). | not built yet: MDAC bench at step 16; carried by `todo:ota:bench_mdac` |
| IR4-2. The OTA's sample-phase state is undefined; settling is tried only from a balanced start | Rule 2: one reset connection for bench and stage; settling with +7.5 mV and -7.5 mV series offset in both phases; CMFB margins in the sample-phase network. | not built yet: steps 15, 16, 26-27; carried by `ota:spec:settling` |
| IR4-3. The on-chip bias servo loops have no stability check | Rule 3: every replica and servo loop broken, >= 45 deg at 15 conditions; a supply-ramp start-up transient. | not built yet: steps 13 and 15; carried by `todo:ota:bench_loop` |
| IR4-4. Only the offset is run with mismatch | Rule 4: pm_diff, pm_cm1, pm_cm2, settling and idd on 40 fixed-seed samples at each row's worst nominal condition, every sample held to the limit. | not built yet: steps 17 and 20; carried by `todo:ota:bench_offset` |
