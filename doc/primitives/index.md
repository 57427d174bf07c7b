# index: the primitives of release 1

## 1. Primitives

Release 1 holds the six primitives listed below, each with its page in this folder, its generator,
the number of its cases in `tests/cases/`, and the locked rows of
`signoff/primitives.limits.toml` that it carries, with the project's own row `pair_dummy_offset`
of `signoff/primitives.toml`. A primitive with more than one row takes one
line for each, and its first line names its page, generator and cases. The measured figure of
each row is the one at its worst condition, and the last column names the cell that the row's
bench measured on its extraction. Each page is the datasheet of one primitive, with its pattern
or structure, pictures, ports, parameters and their ranges, cases and measured figures.

| primitive | page | generator | cases | row | limit | measured | condition | cell |
|---|---|---|---:|---|---|---:|---|---|
| common-centroid differential pair | `diffpair.md` | `brequa/primitives/diffpair.py` | 17 | `pair_offset` | sigma at most 1.5 mV over 40 samples | 1.226 mV | tt 27 C | `diffpair_nnvt_w10p0_l0p5_nf20_d2` |
| | | | | `pair_dummy_offset` (own row) | -0.01 to +0.01 mV at each corner | -0.00064 mV | ss 125 C | `diffpair_nnvt_w0p42_l0p5_nf2_d1` |
| ratioed current mirror, plain and cascoded | `mirror.md` | `brequa/primitives/mirror.py`, `brequa/primitives/cascode.py` | 12 | `nmirror_ratio` | sigma at most 1.0 % over 40 samples | 0.622 % | tt 27 C | `mirror_nlvt_w13p0_l6p5_k1x2x1_nf4_d1` |
| | | | | `pmirror_ratio` | sigma at most 1.0 % over 40 samples | 0.825 % | tt 27 C | `mirror_plvt_w21p0_l3p5_k1x2x2x1_nf8_d1` |
| | | | | `cascode_headroom` | at most 300 mV at each corner | 288.05 mV | fs 125 C | `mirror_plvt_w5p0_l1p5_k1x5x5x1_nf8_d1_c5p0x0p35_b5p0x0p5x8` |
| resistor array | `resarray.md` | `brequa/primitives/resarray.py` | 9 | `res_ratio` | sigma at most 0.5 % over 40 samples | 0.263 % | tt 27 C | `resarray_w1p41_l42p4_u8x8_d1` |
| | | | | `res_ratio_sys` | -0.1 to +0.1 % at each corner | +0.000026 % | fs 125 C | `resarray_w1p41_l42p4_u8x8_d1` |
| capacitor array | `mimarray.md` | `brequa/primitives/mimarray.py` | 6 | `mim_ratio` | sigma at most 0.3 % over 400 samples | 0.0401 % | tt 27 C | `mimarray_w7p755_u4x4_c4_top` |
| | | | | `mim_ratio_sys` | -0.1 to +0.1 % at each corner | +0.0035 % | ff -40 C and sf -40 C | `mimarray_w7p755_u4x4_c4_top` |
| transmission gate | `tgate.md` | `brequa/primitives/tgate.py` | 5 | `tgate_ron` | at most 3000 ohm at each corner, at -40 C and 125 C | 2334 ohm | sf -40 C | `tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16` |
| | | | | `tgate_pedestal` | -3 to +3 mV at each corner, at -40 C and 125 C | -1.334 mV | fs -40 C | `tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16` |
| guard ring | `guardring.md` | `brequa/primitives/guardring.py` | 7 | none | | | | |

The figures were printed by `signoff run signoff/primitives.toml` in `.ci/run` on a clean clone of
commit ed783b1, except that of `cascode_headroom`. Its bench now measures the OTA's folding-source
cell as sized by `blocks/ota/size.py`, and its figure is from the same command in `.ci/run` on a
clean clone of commit 558d92a (`mirror.md` section 5.6), and that of `pair_dummy_offset`, which is
from the same command in `.ci/run` on a clean clone of commit f0f06b9 (`diffpair.md` section 5.2). The rows with a sigma are run at tt alone, and the others at the five corners of
`signoff/primitives.limits.toml` (tt 27 C, ss 125 C, ff -40 C, sf -40 C and fs 125 C), the switch's
rows at -40 C and 125 C at each corner. Each bench is described, with its figures at every
condition, in section 4 of its primitive's page, and the cascoded mirror's in section 5 of
`mirror.md`. The guard ring carries no row of its own. Every other primitive calls its generator for
its tap ring, and the ring check (`doc/checks/ring.md`) reads the rings of every cell.

## 2. Sign-off state

The state at commit ed783b1 comes from `signoff run signoff/primitives.toml` (signoff 1.6c) in
`.ci/run` on a clean clone of that commit. The checks drc (the KLayout deck and Magic), lvs, pex
and lef passed on all 55 cases: seventeen pairs, seven ring cases, six mirrors, five cascoded
mirrors, nine resistor arrays, six capacitor arrays and five transmission gates. Every locked row
of section 1 was met. The four `[[fault]]` entries of `signoff/primitives.toml`, listed below,
were all caught. Each applies its patch to a copy of the project, builds every case there with
`make all`, and runs one of the project's own checks, whose output must hold `centroid: FAIL` or
`ring: FAIL`.

| fault | patch | what it changes | caught by |
|---|---|---|---|
| `finger_swap` | `tests/faults/finger_swap.patch` | the first A unit and the first B unit of row 1 of the pair's two-gate pattern exchanged | `make centroid` |
| `ring_cut` | `tests/faults/ring_cut.patch` | the right side of every tap ring left out, with its contacts | `make ring` |
| `res_unit_swap` | `tests/faults/res_unit_swap.patch` | the first unit of resistor output a and the first of output b in row 0 exchanged | `make centroid` |
| `mim_unit_swap` | `tests/faults/mim_unit_swap.patch` | the first unit of capacitor a and the first of capacitor b, in row order from the bottom, exchanged | `make centroid` |

The run ended `SIGNOFF PASS`. In that clone there is no `../shared/lock`, so its lock item is not
applicable. In the `make test` of that `.ci/run`, pytest passed 1163 tests and held its 2 listed
misses as strict xfails, each with its reason in the test's mark and on its page:
`test_two_resistor_arrays_in_one_cell` (the centroid check reads every resistor output of a cell as
one group, `doc/checks/centroid.md` section 6) and `test_hot_resistance_matches_model` (ngspice
leaves out the resistor body's temperature coefficient, `resarray.md` section 4.3). The centroid
check printed `centroid: PASS (43 cells)` and the ring check `ring: PASS (55 cells)`.
`signoff/pending` still holds the rows of release 2 and the project's own `todo:` rows, so no
release is cut.

## 3. Random score

`make score` (`scripts/score.py`, with `brequa/score.py`) draws parameter sets from the ranges of
`scripts/score_ranges.toml`, which lie inside each generator's own limits, and takes the six
families in turn. It builds them into `build/score/`, checks them with `signoff run
build/score/score.toml --only drc,lvs,pex,lef` (a configuration that it writes under `build/`),
runs the ring check on every set and the centroid check on the sets of the four families with
matched devices, and prints one line for each set and a last line `score: K of N clean (seed S)`.
The seed and the count are the make variables `SEED` and `COUNT`, 1 and 20 when left out. A set
that its generator refuses counts as a failure. The score is not a gate, so CI does not run it.

The scores below were printed by `make score SEED=S` with the package, scripts and ranges of commit
03d8fe4, 20 sets each: four pairs, four ring cases, three mirrors, three resistor arrays, three
capacitor arrays and three transmission gates. Each run took about 50 s on the 8-core development
machine.

| seed | score | what failed |
|---:|---|---|
| 1 | 20 of 20 clean | nothing |
| 2 | 20 of 20 clean | nothing |
| 3 | 20 of 20 clean | nothing |
| 54 | 19 of 20 clean | set 15, a two-row cascoded pfet mirror, refused by the tap reach |

The draw does not know the tap reach of a ring (LU.2, LU.3), which only the build checks, and the
generators have no tap inside a ring. A two-row cascoded mirror of wide fingers with several outputs
can therefore pass the mirror's parameter check and still be refused, as set 15 of seed 54 was (its
diffusion lies 15.645 um from the ring's licons against 14.915 um). Building the mirror sets of
seeds 11 to 111 in memory with the same ranges (a scratch script, not committed) found a second such
set at seed 111. The set of seed 54 is kept open as a listed miss in `tests/misses/`, which `make
test` prints and `tests/test_misses.py` holds to its listed failure. No failing set was mended in
this issue, so no score set became a case.

## 4. Build speed

`make` builds every stale case in one `brequa build` process, so the import is paid once per build
and not once per case. Expected: about four seconds for the whole suite of 55 cases.
`make bench` (`scripts/bench_build.py`) printed the following on this project's 8-core development machine.

Build time: `make bench`, package of commit a386319 (the work tree differed from it in
documentation only), Python 3.11.7, 8 cores.

The whole suite, 55 cases in one `brequa build` process, import included, 5 runs:

| cases | best wall (s) | median wall (s) | median CPU (s) |
| ---: | ---: | ---: | ---: |
| 55 | 2.87 | 3.91 | 3.91 |

Each case in one process after the import, 5 builds per case:

| case | cell | best (ms) | median (ms) |
| --- | --- | ---: | ---: |
| diffpair_nlvt_w0p42_l0p15_nf2 | diffpair_nlvt_w0p42_l0p15_nf2_d1 | 6.6 | 6.7 |
| diffpair_nlvt_w0p42_l0p15_nf2_r2 | diffpair_nlvt_w0p42_l0p15_nf2_d1_r2 | 9.0 | 9.1 |
| diffpair_nlvt_w1_l0p5_nf2 | diffpair_nlvt_w1p0_l0p5_nf2_d1 | 8.2 | 8.3 |
| diffpair_nlvt_w1_l0p5_nf4_r2 | diffpair_nlvt_w1p0_l0p5_nf4_d1_r2 | 13.1 | 13.4 |
| diffpair_nlvt_w1_l1_nf6_r2 | diffpair_nlvt_w1p0_l1p0_nf6_d1_r2 | 18.9 | 22.0 |
| diffpair_nlvt_w2_l0p35_nf4 | diffpair_nlvt_w2p0_l0p35_nf4_d2 | 14.8 | 17.5 |
| diffpair_nlvt_w5_l1_nf8 | diffpair_nlvt_w5p0_l1p0_nf8_d1 | 19.8 | 23.3 |
| diffpair_nnvt_w0p42_l0p5_nf2 | diffpair_nnvt_w0p42_l0p5_nf2_d1 | 4.1 | 4.2 |
| diffpair_nnvt_w0p42_l0p8_nf4 | diffpair_nnvt_w0p42_l0p8_nf4_d1 | 14.9 | 17.0 |
| diffpair_nnvt_w10_l0p5_nf16 | diffpair_nnvt_w10p0_l0p5_nf16_d2 | 74.7 | 89.9 |
| diffpair_nnvt_w10_l0p5_nf20 | diffpair_nnvt_w10p0_l0p5_nf20_d2 | 93.2 | 113.1 |
| diffpair_nnvt_w4_l0p5_nf8 | diffpair_nnvt_w4p0_l0p5_nf8_d1 | 14.8 | 25.8 |
| diffpair_nnvt_w4_l0p5_nf8_r2 | diffpair_nnvt_w4p0_l0p5_nf8_d2_r2 | 19.8 | 39.3 |
| diffpair_plvt_w0p42_l0p35_nf2 | diffpair_plvt_w0p42_l0p35_nf2_d1 | 5.4 | 5.9 |
| diffpair_plvt_w2_l0p5_nf2_r2 | diffpair_plvt_w2p0_l0p5_nf2_d1_r2 | 7.5 | 7.6 |
| diffpair_plvt_w2_l0p5_nf4 | diffpair_plvt_w2p0_l0p5_nf4_d1 | 7.7 | 7.9 |
| diffpair_plvt_w5_l1_nf8 | diffpair_plvt_w5p0_l1p0_nf8_d2 | 23.9 | 25.3 |
| guardring_dnw_nlvt_w1_l0p5_nf2 | guardring_dnw_nlvt_w1p0_l0p5_nf2 | 4.6 | 4.8 |
| guardring_dnw_nlvt_w2_l0p5_nf4_c2_rw1 | guardring_dnw_nlvt_w2p0_l0p5_nf4_c2_rw1p0 | 9.3 | 9.4 |
| guardring_nwell_plvt_w1_l0p35_nf2 | guardring_nwell_plvt_w1p0_l0p35_nf2 | 2.8 | 3.3 |
| guardring_nwell_plvt_w2_l0p5_nf4_c2 | guardring_nwell_plvt_w2p0_l0p5_nf4_c2 | 5.7 | 6.2 |
| guardring_ptap_nlvt_w0p42_l0p15_nf1 | guardring_ptap_nlvt_w0p42_l0p15_nf1 | 2.1 | 2.3 |
| guardring_ptap_nlvt_w1_l0p5_nf2 | guardring_ptap_nlvt_w1p0_l0p5_nf2 | 2.7 | 3.3 |
| guardring_ptap_nnvt_w1_l0p5_nf2_c2 | guardring_ptap_nnvt_w1p0_l0p5_nf2_c2 | 3.6 | 3.7 |
| mimarray_w12_u2x2_c2_dnsub_dummy | mimarray_w12p0_u2x2_c2_dnsub_dummy | 188.5 | 212.2 |
| mimarray_w2_u1x4x4_c3_top | mimarray_w2p0_u1x4x4_c3_top | 16.5 | 16.7 |
| mimarray_w3_u2x2x4x8_c4_top_dndum | mimarray_w3p0_u2x2x4x8_c4_top_dndum | 36.9 | 39.3 |
| mimarray_w4p6_u4x4_c4 | mimarray_w4p6_u4x4_c4 | 49.1 | 58.0 |
| mimarray_w5_u1x2_c3 | mimarray_w5p0_u1x2_c3 | 39.3 | 51.7 |
| mimarray_w7p755_u4x4_c4_top | mimarray_w7p755_u4x4_c4_top | 212.6 | 222.4 |
| mirror_nlvt_w13_l2p5_k1x1x1_nf16_c11x2_b6x1 | mirror_nlvt_w13p0_l2p5_k1x1x1_nf16_d1_c11p0x2p0_b6p0x1p0x2 | 436.1 | 440.3 |
| mirror_nlvt_w13_l6p5_k1x2x1_nf4 | mirror_nlvt_w13p0_l6p5_k1x2x1_nf4_d1 | 94.3 | 98.3 |
| mirror_nlvt_w1_l1_k1x2_nf2_r2 | mirror_nlvt_w1p0_l1p0_k1x2_nf2_d1_r2 | 12.4 | 12.7 |
| mirror_nlvt_w1_l1_k1x2_nf2_r2_c1x0p5_b1x2 | mirror_nlvt_w1p0_l1p0_k1x2_nf2_d1_r2_c1p0x0p5_b1p0x2p0x2 | 19.8 | 25.5 |
| mirror_nlvt_w1_l1_k1x2x4_nf2 | mirror_nlvt_w1p0_l1p0_k1x2x4_nf2_d2 | 10.9 | 11.8 |
| mirror_nlvt_w2_l1_k1x1_nf2_c2x0p5_b1x4 | mirror_nlvt_w2p0_l1p0_k1x1_nf2_d1_c2p0x0p5_b1p0x4p0x2 | 13.6 | 13.8 |
| mirror_nlvt_w2_l8_k1x1_nf2 | mirror_nlvt_w2p0_l8p0_k1x1_nf2_d1 | 12.8 | 13.0 |
| mirror_plvt_w21_l3p5_k1x2x2x1_nf8 | mirror_plvt_w21p0_l3p5_k1x2x2x1_nf8_d1 | 174.1 | 201.0 |
| mirror_plvt_w2_l1_k1x2_nf2_c2x0p5_bp | mirror_plvt_w2p0_l1p0_k1x2_nf2_d1_c2p0x0p5_bp | 12.4 | 21.2 |
| mirror_plvt_w2_l2_k1x4_nf2 | mirror_plvt_w2p0_l2p0_k1x4_nf2_d1 | 11.3 | 13.7 |
| mirror_plvt_w8_l2_k1x2x2_nf16_c11x0p75_b11x2p5 | mirror_plvt_w8p0_l2p0_k1x2x2_nf16_d1_c11p0x0p75_b11p0x2p5x16 | 421.7 | 641.2 |
| resarray_w0p35_l0p51_u3x2x2_d3 | resarray_w0p35_l0p51_u3x2x2_d3 | 14.7 | 14.8 |
| resarray_w0p35_l20_up2x2_d2 | resarray_w0p35_l20p0_up2x2_d2 | 7.4 | 9.1 |
| resarray_w0p69_l3_up3xp2x2_dndn | resarray_w0p69_l3p0_up3xp2x2_d1_dndn | 7.8 | 8.0 |
| resarray_w0p69_l8_u2x2x4x8 | resarray_w0p69_l8p0_u2x2x4x8_d1 | 14.2 | 14.4 |
| resarray_w1p41_l42p4_u8x8 | resarray_w1p41_l42p4_u8x8_d1 | 23.9 | 24.1 |
| resarray_w1p41_l5_u2x2_r2_dndum | resarray_w1p41_l5p0_u2x2_d1_r2_dndum | 10.6 | 10.8 |
| resarray_w2p85_l10_u1x2 | resarray_w2p85_l10p0_u1x2_d1 | 10.7 | 10.9 |
| resarray_w2p85_l1_u2x6x4_d4_r2_dnsub_dummy | resarray_w2p85_l1p0_u2x6x4_d4_r2_dnsub_dummy | 40.9 | 44.3 |
| resarray_w5p73_l5_u4x4_r2 | resarray_w5p73_l5p0_u4x4_d1_r2 | 36.2 | 39.5 |
| tgate_n0p42_p0p42 | tgate_nlvt_w0p42_l0p15_nf2_plvt_w0p42_l0p35_nf2 | 5.5 | 5.8 |
| tgate_n0p84x3_p2x5_dw | tgate_nlvt_w0p84_l0p2_nf3_plvt_w2p0_l0p35_nf5_dw | 12.5 | 13.3 |
| tgate_n1x1_p1x3_dw | tgate_nlvt_w1p0_l0p15_nf1_plvt_w1p0_l0p35_nf3_dw | 7.3 | 9.5 |
| tgate_n2x8_p3x12_l0p5 | tgate_nlvt_w2p0_l0p15_nf8_plvt_w3p0_l0p5_nf12 | 21.5 | 22.2 |
| tgate_n5_p2x16 | tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16 | 21.8 | 22.4 |

`.ci/run` prints each step's wall time on every landing. On a clean clone with an empty HOME it
printed build 27 s (the venv's install included) and test 179 s on 8 cores at commit 7f8ad0c, and
build 29 s and test 255 s at commit 490e54e when held to two cores with `taskset -c 0,1`. At
commit 91eb956, with the six capacitor arrays and their 400-sample bench, it printed build 25 s
and test 380 s when held to two cores the same way. With the five transmission gates and the
switch bench at ten conditions, held to two cores the same way, it printed build 26 s and test
569 s at commit c521fae, build 28 s and test 991 s at e0c4b77, and build 26 s and test 509 s at
ed783b1. The test
step holds pytest (with one `signoff extract` of every pair case and one of every ring case, and
the cascode bench's direct ngspice runs), the centroid and ring checks, and `signoff run`, whose
four fault runs each rebuild a patched copy of the project, whose mirror bench runs 40 samples on
cells extracted with wire resistance, whose cascode bench runs the five corners, whose
capacitor bench runs 400 samples, and whose switch bench runs the five corners at two
temperatures.
