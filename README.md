# Brequa

Brequa is a Python library of SKY130 analog layout primitives for a 1.0 V supply, built from
`nfet_01v8_lvt`, `pfet_01v8_lvt` (L >= 0.35 um) and the native `nfet_03v3_nvt`. Layouts are
drawn with gdstk and read back with klayout.db.

## 1. Primitives

Release 1 holds six primitives:

- the common-centroid differential pair (`doc/primitives/diffpair.md`), in one row or as a
  two-row cross-quad, in all three devices;
- the ratioed current mirror (`doc/primitives/mirror.md`): a diode-connected reference and
  outputs in integer ratios of a unit, about one centroid in one row or two, in the two lvt
  devices, and its low-voltage cascoded form, with a matched cascode row over each mirror row and
  the cascode bias from a diode in the cell or from a port;
- the resistor array (`doc/primitives/resarray.md`): unit resistors of `res_xhigh_po` at the
  kit's widths, joined in series or in parallel into outputs in integer ratios, about one
  centroid in one row or two, with dummy units at both row ends;
- the capacitor array (`doc/primitives/mimarray.md`): square unit capacitors of
  `cap_mim_m3_1` joined into two or more capacitors in integer ratios, about one centroid in a
  point-symmetric array with a ring of dummy units, on one shared top plate or a top plate each;
- the transmission gate (`doc/primitives/tgate.md`): an nfet and a pfet switch in parallel on
  complementary clocks, with dummy switches of half the size on the sampled side, halved by
  finger count or by finger width, each half in its own ring;
- the guard ring (`doc/primitives/guardring.md`): a p-tap ring, an n-well ring, and a p-tap ring
  in a p-well isolated by deep n-well and closed by an n-well ring. Its own cases hold one device
  each, and every other primitive calls it for its ring.

Each primitive writes the three files listed below.

| file | what it is |
| --- | --- |
| `CELL.gds` | the layout |
| `CELL.spice` | the subcircuit that LVS compares the layout against |
| `CELL.lef` | the abstract view for placement and routing |

## 2. Set-up and use

    make
    make test

`make` creates `.venv` from `pyproject.toml` and builds every case in `tests/cases/` into
`build/` (`build/gds/`, `build/spice/`, `build/lef/`). `make test` runs pytest, then the centroid
check on every pair, mirror, resistor array and capacitor array layout (the transmission gate
has no matched devices) and the ring check on every built layout, then the sign-off, then prints
the pending list. The build and the checks run the package from this folder's own source
(`python -m brequa.cli`), so that a copy of the project, as signoff makes for a `[[fault]]`,
builds and checks its own code.

The project's own checks read each layout with klayout.db alone:

- the centroid check (`doc/checks/centroid.md`), run alone by `make centroid` or as
  `brequa centroid GDS...`, fails any group of matched devices whose centroids are one grid step
  (5 nm) or more apart;
- the ring check (`doc/checks/ring.md`), run alone by `make ring` or as `brequa ring GDS...`,
  fails any cell whose tap rings are not closed loops of tap, li1 and met1 around its devices.

## 3. Sign-off

The project needs the machine's command `signoff` on the PATH (`signoff help` tells how it works).
`make test` runs `signoff run signoff/primitives.toml` and fails when it exits non-zero. Only a run
whose last line is `SIGNOFF PASS` is signed off. What is not met or not built yet stands in
`signoff/pending`, one row each, and `make test` prints those rows.

The locked `signoff/primitives.limits.toml` gives `pair_offset` for the pair, `nmirror_ratio`,
`pmirror_ratio` and `cascode_headroom` for the mirrors, `res_ratio` and `res_ratio_sys` for the
resistor array, `mim_ratio` and `mim_ratio_sys` for the capacitor array, and `tgate_ron` and
`tgate_pedestal` for the switch.

State at commit c521fae, from `signoff run signoff/primitives.toml` (signoff 1.6c) in `.ci/run`
on a clean clone, two cores: drc, lvs, pex and lef pass on all fifty-five cases (seventeen pairs,
seven ring cases, six mirrors, five cascoded mirrors, nine resistor arrays, six capacitor arrays
and five transmission gates), all four `[[fault]]` entries are caught (`finger_swap`,
`res_unit_swap` and `mim_unit_swap` by the centroid check, `ring_cut` by the ring check), and
every row is met. `pair_offset` is met at 1.226 mV sigma (tt, 40 samples, on the extraction of
the OTA's input pair `diffpair_nnvt_w10p0_l0p5_nf20_d2`), `nmirror_ratio` and `pmirror_ratio` at
0.622 % and 0.825 % sigma (tt, 40 samples, on the extraction of the OTA's mirror cells, section 4
of `doc/primitives/mirror.md`), `cascode_headroom` at 283.47 mV (the pfet cell at fs 125 C, on the
extraction of the OTA's cascoded cells, section 5 of that page), `res_ratio` and `res_ratio_sys`
at 0.263 % sigma (tt, 40 samples) and +0.000026 % (fs 125 C) on the extraction of the OTA's
sensing pair `resarray_w1p41_l42p4_u8x8_d1` (section 4 of `doc/primitives/resarray.md`),
`mim_ratio` and `mim_ratio_sys` at 0.040 % sigma (tt, 400 samples) and +0.0035 % (ff and sf
-40 C) on the extraction of the stage's sampling array `mimarray_w7p755_u4x4_c4_top` (section 4
of `doc/primitives/mimarray.md`), and `tgate_ron` and `tgate_pedestal` at 2334 ohm (sf -40 C) and
-1.334 mV (fs -40 C) on the extraction of the stage's switch
`tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16` (section 4 of `doc/primitives/tgate.md`). The run
ends `SIGNOFF PASS`. In that clone there is no `../shared/lock`, so its lock item is not
applicable. `signoff/pending` still holds the rows of release 2 and the project's own `todo:`
rows, so no release is cut.

Also needed: python3 >= 3.11 with venv, and ngspice, Magic, netgen and KLayout as `signoff` uses
them, and `$PDK_ROOT` holding `sky130A`.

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

Per-case times vary from run to run on this machine: `diffpair_nlvt_w5_l1_nf8` read 21.9 ms in
this page's history, 35.1 ms at commit 3cef724, 23.9 ms at b1cecbd, 33.8 ms at 5219d59, 35.3 ms at af67940 and
19.8 ms in the table above. At 5219d59 a second `make bench` a minute later read 43.7 ms, when
the package of e0d7c88 (35 cases) read 40.7 ms for it in the same minute. The shapes, pins and devices of the 35 cases of e0d7c88,
their netlists and their LEF are the same as those that the package of 5219d59 builds (compared
file by file and shape by shape with a scratch script, not committed). In the same way the 44 cases
of 2bb0e97 built by the package of that commit and by the package of af67940 were compared, and
are the same.

For comparison, `/usr/bin/time` over five runs each on the same machine gave these medians: the
package of 058607b built the four cases in one process each, as its Makefile ran them, in 1.43 s
wall and 4.8 CPU-s, and the work tree on top of 058607b built all four in one process in 0.42 s wall and 0.40 CPU-s.

`.ci/run` prints each step's wall time on every landing. On a clean clone with an empty HOME it
printed build 27 s (the venv's install included) and test 179 s on 8 cores at commit 7f8ad0c, and
build 29 s and test 255 s at commit 490e54e when held to two cores with `taskset -c 0,1`. At
commit 91eb956, with the six capacitor arrays and their 400-sample bench, it printed build 25 s
and test 380 s when held to two cores the same way, and at commit c521fae, with the five
transmission gates and the switch bench at ten conditions, build 26 s and test 569 s. The test
step holds pytest (with one `signoff extract` of every pair case and one of every ring case, and
the cascode bench's direct ngspice runs), the centroid and ring checks, and `signoff run`, whose
four fault runs each rebuild a patched copy of the project, whose mirror bench runs 40 samples on
cells extracted with wire resistance, whose cascode bench runs the five corners, whose
capacitor bench runs 400 samples, and whose switch bench runs the five corners at two
temperatures.
