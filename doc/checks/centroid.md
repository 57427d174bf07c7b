# centroid: matched devices share one centroid

## 1. Function

`brequa centroid GDS...` reads each layout with klayout.db and confirms that the devices of every
matched group share one centroid: the gate-area centroid of transistors, the body-area centroid
of the outputs of a resistor array, and the capm-area centroid of the capacitors of a MIM array.
It takes nothing from the generator: the devices, their nets and their groups are found from the
drawn layers and the pin labels alone, so a pair whose fingers were placed wrongly fails here
even when its netlist and LVS agree. The code is `brequa/verify/centroid.py`.

`make centroid` runs it on every layout in `build/gds/` whose family has matched devices, and
`make test` runs it after pytest and before `signoff run`. The six families of release 1 are
listed below, with the files that `make centroid` reads and the groups of each family, or the
reason why the family is skipped.

| family | files | read by `make centroid` | groups, or why it is skipped |
|---|---|---|---|
| pair | `diffpair_*.gds` | yes | one group, A and B |
| mirror, plain and cascoded | `mirror_*.gds` | yes | plain: one group, the reference and the outputs; cascoded: two groups |
| resistor array | `resarray_*.gds` | yes | one group of all the outputs |
| MIM array | `mimarray_*.gds` | yes | one group of all the capacitors |
| guard ring | `guardring_*.gds` | no | each case holds a single device, which has no partner to match |
| transmission gate | `tgate_*.gds` | no | no matched devices: the nfet and the pfet switch are of two device types, and each dummy is half its switch, on the other clock, placed beside it and not about a common centroid |

A mirror is one group: its reference and outputs share the gate `ref` and the source `s`, and
each is told apart by its drain. A cascoded mirror is two groups: the mirror devices on `ref`,
and the cascodes on `cb` together with the bias device, which shares their gate. A resistor
array is one group of all its outputs, and a MIM array is one group of all its capacitors. The
ring check (`doc/checks/ring.md`) reads every layout, the skipped families included.

## 2. Method

### 2.1 Transistors

1. The single top cell is flattened. Connectivity is extracted with klayout.db's
   `LayoutToNetlist` through poly, diffusion, tap, n-well, licon, li1, mcon, met1, via1, met2, via2,
   met3, via3, met4, via4, met5 and capm. The labels on li1 to met5 name the nets. Poly under
   polyres is left out of the connectivity, because a resistor's body joins its two ends only
   through its resistance. How via3 and capm are joined is given in section 2.3.
2. Every polygon of poly over diffusion is one finger. Its gate net is the poly's net, and its two
   source/drain nets are those of the diffusion (diffusion not under poly) on its two sides.
3. A net that touches tap is a body net. A finger whose gate is on a body net is a dummy and takes
   no part.
4. The other fingers are grouped into devices. A device is the set of fingers that share one gate
   net and one pair of source/drain nets, so in a pair A is every finger with gate `ga` between
   `da` and `s`.
5. Devices that share a gate net, or whose fingers touch one diffusion region, form one matched
   group: the two devices of a pair meet on the `s` regions between their fingers, and the
   outputs of a mirror share their gate. A cascode and the mirror device under it share only
   their intermediate node, on rows of their own, so they are not matched by position and fall
   in different groups.
6. Each device's centroid is the area-weighted centroid of its gate polygons. It is computed
   exactly, in integer database units and fractions.
7. The spread of a group is the largest minus the smallest device centroid, in x and in y. A
   group passes when both spreads are under one grid step, 5 nm. Two devices 5 nm apart fail, and
   2.5 nm (half a grid step, which an odd finger width can give) passes.

### 2.2 Resistor arrays

A cell that holds poly under polyres is read as a resistor array, with the same connectivity as
in section 2.1, in the steps below. A cell may hold transistors and resistors together. Its
transistor groups are then found as in section 2.1, and the resistor outputs form one group of
their own.

1. Every polygon of poly AND polyres is one unit, and its area is the unit's weight. Its two ends
   are the two pieces of conducting poly (poly NOT polyres) that share an edge with it, and each
   end's net is the net of that piece.
2. A unit whose two ends are on one net is a dummy and takes no part. The generator's dummies
   have both heads on the body `b` or on a named dummy net.
3. Units that share an unlabelled net are joined into one chain. The generator's series joints
   carry no label, so each series output is one chain.
4. A chain is known by the set of labelled nets that its units reach, and every chain with the
   same set is one output. The units of a parallel output each reach both labelled ends, so they
   fall in one output, and so do two series chains between the same two ends.
5. An output is named after its two ends, `a` for the ends `a1` and `a2`. When the ends do not
   share a name before their last digits, or another output has the same stem, the output is
   named by its ends joined by `-`, as `in-out`.
6. Every output of the cell is one group. Each output's centroid is the area-weighted centroid of
   its units' bodies, computed exactly as in section 2.1, and the group passes or fails on its
   spread as in step 7 of section 2.1.

A unit that the check cannot place in an output fails the cell, with its cause named (section
4): a body with other than two poly ends, an unlabelled end that no other unit reaches, and a
chain that reaches other than two labelled nets.

### 2.3 MIM arrays

A cell that holds capm (89/44) is read as a MIM array of `cap_mim_m3_1` units, with the
connectivity of section 2.1. A unit has a met3 bottom plate, a capm top plate over it, and a
field of via3 that joins the capm up to met4. The check reads the layers below.

| layer | read as |
|---|---|
| capm | one unit per merged polygon, and the unit's top plate |
| met3 | the bottom plate, probed inside the capm |
| via3 AND capm | a cut from the top plate to met4 |
| via3 NOT capm | a cut from met3 to met4, as a dummy ties its top plate to its own bottom plate |
| via4, met4, met5 | the top plates' routing, up to the top net's label on met4 |
| via2, met2 and below | the bottom plates' routing, up to the bottom net's label on met2 |

A via3 over capm reaches the capm and not the met3 under it, so the check never joins capm to
met3. The two plates of a unit are therefore two nets unless the drawing joins them elsewhere. The
steps are these.

1. Every merged capm polygon is one unit, and its area is the unit's weight.
2. A capm with no met3 under it, or with a part that lies off met3, fails the cell. Otherwise the
   unit's bottom net is the net of the met3 under it, and its top net is the capm's own net.
3. A unit whose top and bottom are one net is a dummy and takes no part. The generator's dummies
   tie both plates to the ring's `b` or to a named dummy net.
4. The bottom net of every other unit must carry a label. A unit on an unlabelled bottom net
   fails the cell.
5. The units on one bottom net are one capacitor. Its units must share one top net, and a
   capacitor whose units reach two or more top nets fails the cell. An unlabelled top net is
   allowed and prints as KLayout's `$N`.
6. A capacitor is named after its bottom net without the suffix `_bot`, so `a` for `a_bot`. When
   another capacitor would get the same name, or the net has no such suffix, the capacitor is
   named by its bottom net.
7. Every capacitor of the cell is one group. Each capacitor's centroid is the area-weighted
   centroid of its units' capm, computed exactly as in section 2.1, and the group passes or
   fails on its spread as in step 7 of section 2.1. A capacitor alone in its group fails as a
   device with no partner, and a cell whose units are all dummies fails.

A MIM array prints its capm units and dummies, then one row per capacitor under the heading
`capacitor`, with its bottom net, its top net and its count of units. The table below was
printed by `make centroid` for `tests/cases/mimarray_w3_u2x2x4x8_c4_top_dndum.toml`, four
capacitors of 2, 2, 4 and 8 units on one shared top plate, in a ring of dummies on the net `dum`
(work tree on top of commit 2bb0e97).

```
mimarray_w3p0_u2x2x4x8_c4_top_dndum: capm units 36, dummies 20
  capacitor                  units        x um        y um    dx nm    dy nm
  a (a_bot, top)                 2     15.7550     17.1700      0.0      0.0
  b (b_bot, top)                 2     15.7550     17.1700      0.0      0.0
  c (c_bot, top)                 4     15.7550     17.1700      0.0      0.0
  d (d_bot, top)                 8     15.7550     17.1700      0.0      0.0
  group {a,b,c,d} spread                                        0.0      0.0
centroid: pass mimarray_w3p0_u2x2x4x8_c4_top_dndum group {a,b,c,d}: spread x 0.0 nm, y 0.0 nm < 5 nm
```

In the same run the six `mimarray_*` cells passed with a spread of 0.0 nm in x and in y, and
`make centroid` ended with `centroid: PASS (43 cells)`. The columns and the verdict lines are
those of section 3.

## 3. Output

Each cell gets a table, then one verdict line per group. The table below was printed by
`make centroid` for the native cross-quad case `tests/cases/diffpair_nnvt_w4_l0p5_nf8_r2.toml`
(commit a292e84).

```
diffpair_nnvt_w4p0_l0p5_nf8_d2_r2: gates 24, dummies 8
  device                   fingers        x um        y um    dx nm    dy nm
  ga (da, s)                     8      6.4500      7.9400      0.0      0.0
  gb (db, s)                     8      6.4500      7.9400      0.0      0.0
  group {ga,gb} spread                                          0.0      0.0
centroid: pass diffpair_nnvt_w4p0_l0p5_nf8_d2_r2 group {ga,gb}: spread x 0.0 nm, y 0.0 nm < 5 nm
```

A resistor array prints its units and dummies, and one row per output with the output's ends
and its count of units. The table below was printed by `make centroid` for
`tests/cases/resarray_w0p69_l3_up3xp2x2_dndn.toml`, with a third of a unit (three units in
parallel), half a unit and two units in series (work tree on top of commit 5bf123c).

```
resarray_w0p69_l3p0_up3xp2x2_d1_dndn: resistor units 9, dummies 2
  output                     units        x um        y um    dx nm    dy nm
  a (a1, a2)                     3      6.0200      6.5950      0.0      0.0
  b (b1, b2)                     2      6.0200      6.5950      0.0      0.0
  c (c1, c2)                     2      6.0200      6.5950      0.0      0.0
  group {a,b,c} spread                                          0.0      0.0
centroid: pass resarray_w0p69_l3p0_up3xp2x2_d1_dndn group {a,b,c}: spread x 0.0 nm, y 0.0 nm < 5 nm
```

In these tables and in that of section 2.3, `dx` and `dy` are each device's distance from the
group's centroid. Figures in nm are cut toward zero at 0.1 nm, so a spread under the limit never
prints as the limit. A missed group prints
`centroid: FAIL CELL group {ga,gb}: spread x 5.0 nm >= 5 nm` for each axis that misses. The last
line is `centroid: PASS (N cells)`, or `centroid: FAIL (K of N cells)` with exit status 1.

## 4. When the check cannot run

A check that cannot run fails the file, with the line `centroid: FAIL FILE-OR-CELL: CAUSE`. The
causes are listed below.

| cause | printed |
|---|---|
| the file is missing | `no such file` |
| KLayout cannot read it | `not a readable GDS (...)` |
| no top cell, or more than one | `no top cell`, `2 top cells (one, two)` |
| no poly over diffusion, no polyres and no capm | `no gate found (poly over diff)` |
| polyres, but no poly under it, and no gate | `polyres drawn, but no resistor found (poly over polyres)` |
| every gate is on the body | `all N gates are dummies, no device found` |
| every resistor unit is a dummy | `all N resistor units are dummies, no output found` |
| every capm unit is a dummy | `all N capm units are dummies, no capacitor found` |
| a gate net without a label | `gate at (x, y) um: its poly net $N carries no label` |
| a gate with one diffusion side | `gate ga at (x, y) um: s/d neighbours 1, not 2` |
| a device alone in its group | `device ga (da, s) has no partner`, `device a (a1, a2) has no partner`, `device a (a_bot, top) has no partner` |
| a resistor body without two poly ends | `resistor at (x, y) um: poly ends 1, not 2` |
| an unlabelled resistor end that no other unit reaches | `resistor at (x, y) um: its end net $N carries no label and reaches no other unit` |
| units joined at unlabelled nets that reach other than two labelled nets | `3 resistors from (x, y) um, joined at unlabelled nets, reach 3 labelled nets (a1, a2, b1), not 2` |
| a capm with no met3 under it | `capm at (x, y) um: no met3 under it` |
| a capm partly off its met3 | `capm at (x, y) um: part of it lies off met3` |
| a capacitor unit on an unlabelled bottom net | `capm at (x, y) um: its bottom net $N carries no label` |
| the units of one bottom net on two or more top nets | `capacitor on a_bot: its units reach 2 top nets (top, x_top), not 1` |

## 5. Tests

`tests/test_centroid.py` draws small pairs with klayout.db on the kit's layer numbers: a diffusion
strip, poly fingers, contacts and met1 on every region and gate, labels, and a dummy wired to a tap.
It draws small resistor arrays in the same way: a row of poly strips 1 um wide at a 1.5 um pitch,
each with a body 4 um long under polyres, a contact and met1 on each head, and the labels `x1`
below and `x2` above, a dummy at each end with its heads strapped on met1 and labelled `b`. A row
is written as in `dABBAd`. It draws small MIM arrays on a 4 um pitch, rows written from the
bottom as in `dddd dABd dBAd dddd`. Each unit is a capm 2 um square over a met3 plate 0.14 um
larger, with a tab 0.43 um deep below it, four via3 over the capm and met4 over the capm. A
letter's unit carries its bottom label `x_bot` on the met3 tab and its top label, `top` or
`x_top`, on the met4. A dummy (`d`) is unlabelled and has a via3 in its tab under a met4
extension, which joins its top plate to its own met3. It holds the cases below.

| test | case | expected |
|---|---|---|
| `test_one_grid_step_fails` | one finger moved so that A and B differ by 5 nm, in x and (transposed) in y | fail, spread 5.0 nm |
| `test_under_one_step_passes` | 2.5 nm in x and in y, and 4.5 nm in x | pass |
| `test_equal_centroids_pass` | `dABBAd` as drawn | pass, spread 0.0 nm |
| `test_order_of_a_and_b` | `dABBAd` and `dBAABd`, centred and with a 5 nm spread | the same spread and verdict in both orders |
| `test_no_gate`, `test_unlabelled_gate` | poly beside diffusion; a gate bar without its label | fail, cause named |
| `test_lone_device`, `test_gate_on_diffusion_end` | `dAAd`; a finger at the end of the diffusion | fail, cause named |
| `test_built_pair_by_hand` | three built cases, one row and two rows | the check's centroids equal a hand count from the pattern and the pitch, exactly |
| `test_built_mirror_is_one_group_by_hand` | the 1:2:4 mirror and the two-row 1:2 mirror | one group, each device found by its drain, centroids equal to the hand count |
| `test_mirror_pair_swap_fails` | the 1:2:4 mirror built from a copy of the package patched by `tests/faults/mirror_swap.patch`, which swaps the row's first two pairs | fail on x for group `{ref}` |
| `test_cascode_bias_shift_fails` | the 1:1 cascoded mirror built from a copy patched by `tests/faults/cascode_bias_shift.patch`, which draws the right bias half 10 nm further out | fail on x for group `{cb}` by 5.0 nm, group `{ref}` passes |
| `test_separate_strips_are_not_one_group` | two devices on strips of their own that share only their source net | fail, each a device with no partner |
| `test_resistor_array_passes` | the resistor row `dABBAd` | pass, the whole table compared |
| `test_resistor_unit_moved_one_grid_step` | `dBABd`, a's one unit moved 5 nm, in x and (transposed) in y | fail, spread 5.0 nm |
| `test_resistor_unit_of_two_moved` | `dABBAd`, one of a's two units moved 5, 9 and 10 nm | pass at 2.5 and 4.5 nm, fail at 5.0 nm |
| `test_resistor_units_swapped` | `dBABAd`, the first a and b units exchanged | fail, spread 1500.0 nm |
| `test_resistor_order_of_a_and_b` | `dABBAd` and `dBAABd`, `dBABd` (1:2) and `dABAd` (2:1), as drawn and with one unit moved 10 nm | the same spread and verdict in both orders, each output's centroid where the other's was |
| `test_resistor_centroid_weighted_by_area` | a's units 1 and 2 um wide at a 3 um pitch | a's centroid at (3.5 + 2 x 13.0) / 3 um, not at the mean of the two units |
| `test_resistor_series_joints` | `dAABBBBAAd`, each pair of units joined at its top heads by unlabelled met1 | pass, output a of four units |
| `test_resistor_end_unlabelled_and_dangling`, `test_resistors_joined_to_three_labels` | one unit's top head without a label; three units joined at their top heads | fail, cause named |
| `test_resistor_with_one_end`, `test_resistor_lone_output`, `test_resistor_units_all_dummies` | no top heads; `dAAd`; `dddd` | fail, cause named |
| `test_polyres_without_poly`, `test_resistor_file_cut_short` | polyres alone; the first half of a resistor array's file | fail, cause named |
| `test_pair_and_resistors_in_one_cell` | the pair `dABBAd` and the resistor row `dABBAd` 20 um above it, in one cell | pass, two groups `{ga,gb}` and `{a,b}`, each under its own heading |
| `test_two_resistor_arrays_in_one_cell` | two arrays `dABBAd` and `dCDDCd` side by side in one cell | listed miss (xfail): read as one group, they fail by 12 um in x (section 6) |
| `test_built_resarray_by_hand` | every `resarray_*` case | pass; each output's units and centroid equal a hand count from the pattern, exactly |
| `test_res_unit_swap_fails` | every `resarray_*` case built from a copy patched by `tests/faults/res_unit_swap.patch` | fail on every cell |
| `test_mim_array_passes` | the MIM array `dddd dABd dBAd dddd` | pass, the whole table compared |
| `test_mim_unit_moved_one_grid_step` | `ddddd dBABd ddddd`, a's one unit moved 5 nm in x, then in y | fail, spread 5.0 nm on that axis |
| `test_mim_unit_of_two_moved` | `dddd dABd dBAd dddd`, one of a's two units moved 5, 9 and 10 nm, in x and in y | pass at 2.5 and 4.5 nm with the spread printed, fail at 5.0 nm |
| `test_mim_units_swapped` | `dddd dBAd dBAd dddd`, the a and b units of the lower row exchanged | fail, spread 4000.0 nm |
| `test_mim_order_of_a_and_b` | `dABd` over `dBAd` and the reverse, `dBABd` (1:2) and `dABAd` (2:1), as drawn and with one unit moved 10 nm | the same spread and verdict in both orders, each capacitor's centroid where the other's was |
| `test_mim_centroid_weighted_by_area` | `dABBAd`, a's units 2 and 3 um wide | a's centroid at (2 x 5.0 + 3 x 17.5) / 5 um, not at the mean of the two units |
| `test_mim_via3_over_capm_joins_the_top_plate` | the array as drawn, then with a dummy's tab via3 under one a unit | 12 dummies and two units each as drawn; with the tab via3, 13 dummies and a keeps one unit |
| `test_mim_capm_off_met3` | one unit with no met3, then with met3 under half its capm | fail, cause named |
| `test_mim_bottom_net_unlabelled`, `test_mim_capacitor_on_two_top_nets` | one unit without its bottom label; one a unit on the top net `x_top` | fail, cause named |
| `test_mim_lone_capacitor`, `test_mim_units_all_dummies` | `dddd dAAd dddd` with a shared and with a separate top; `ddd ddd` | fail, cause named |
| `test_built_mimarray_by_hand` | every `mimarray_*` case | pass; each capacitor's nets, units and centroid equal a hand count from the pattern, exactly |
| `test_cli` | a good and a bad file | exit 1 naming the bad cell; exit 0 on the good one alone |

The files that stop the check are tested in `tests/test_gds.py`, which runs each case on both own
checks, since they share one reader (`brequa/verify/gds.py`): no file, 4096 random bytes, an empty
layout and one with two top cells each fail with the cause named, and the command without a file
is a usage error.

The hand count is the second method for the check's figures. Each finger sits at the diffusion's
edge plus poly.7's end region plus its index times the pitch, L + 2 x 0.055 + 0.17 um (licon.11,
licon.1), plus L / 2. The centroid of each device is the mean over its fingers. A factor of 2 or
a swapped A and B would show. For a resistor array, unit c of a row (dummies counted) sits at the
left edge of the leftmost body plus c times the pitch, W + 0.5 um, plus W / 2, at the middle of
its row's bodies. Each output's centroid is the mean over its units, which are all of one size.
For a MIM array, the generator's pattern is placed in a ring of dummy units, so unit (r, c) of the
pattern has its capm at the lowest and leftmost capm plus c + 1 pitches in x and r + 1 pitches in
y, plus half a unit. The x pitch is the unit plus 1.48 um, capm.11's 1.34 um from a capm to the
next plate plus capm.3's 0.14 um. The y pitch is the unit plus 0.14 um of plate above the capm,
the 0.43 um tab below it (capm.5, via3.1a and via3.5) and the channel for the bottom tracks. The
channel holds the met1 tracks of the row with the most capacitors, 0.46 um for each track (via1,
two via.5a ends and met1.2) less one met1 space, plus the generator's 1.0 um clearance, and is
never less than m5.2's 1.6 um. The test also confirms that the drawn capm sit on
exactly these pitches.

The `[[fault]]` entry `finger_swap` in `signoff/primitives.toml` applies
`tests/faults/finger_swap.patch` to a copy of the project, rebuilds the cases and runs
`make centroid`, which must print `centroid: FAIL`. The patch exchanges the first A and B units of
row 1 in the two-gate pattern. Netlist and layout change together, so LVS still matches. In the
fault run of `signoff run signoff/primitives.toml` at commit b9f59ba, the check failed the ten
two-gate cases (`centroid: FAIL (10 of 17 cells)`), for example by 312 nm in x on
`diffpair_nnvt_w10p0_l0p5_nf20_d2`, and passed all 17 on the clean copy. The seven one-gate cases
are not touched by the patch. On a clone of b9f59ba with the patch applied and every case
rebuilt, `signoff run signoff/primitives.toml --only drc,lvs` passed drc and lvs on all 17 cells,
so only the centroid check sees the swap.

`tests/faults/res_unit_swap.patch` is the resistor arrays' counterpart, written for a
`[[fault]]` entry `res_unit_swap` of `signoff/primitives.toml` that runs `make centroid` and
looks for `centroid: FAIL`. It exchanges the first unit of output a and the first unit of
output b in row 0 of the generator's pattern, so the row `b a b` of the 1:2 case becomes
`a b b`. The head nets and the netlist are written from the same pattern. Section 5.1 gives what
DRC and LVS make of it.

### 5.1 DRC and LVS of the resistor swap

A copy of the work tree on top of commit 5bf123c was made, with `tests/faults/res_unit_swap.patch`
applied, and its nine `resarray_*` cases were built with
`.venv/bin/python -m brequa.cli build --out build tests/cases/resarray_*.toml`. A scratch
configuration `build/scratch/swap.toml` in the copy included the project's
`signoff/primitives.limits.toml` by its absolute path and listed the nine cells, with absolute
paths to the copy's GDS, netlists and LEF. The command below was run once, from the copy's root.

```
signoff run build/scratch/swap.toml --only drc,lvs -j 2
```

signoff 1.6c passed lvs on 9 of 9 cells and drc on 9 of 9 cells (`SIGNOFF PARTIAL`, as a run with
`--only` is no sign-off). The brequa centroid check on the same nine GDS printed
`centroid: FAIL (9 of 9 cells)`, every cell failing in x, from 477.5 nm on
`resarray_w1p41_l42p4_u8x8_d1` to 5025.0 nm on `resarray_w2p85_l10p0_u1x2_d1`. Of DRC, LVS and
the centroid check, only the centroid check sees the swap. The `[[fault]]` entry `res_unit_swap`
in `signoff run signoff/primitives.toml` (in `.ci/run` on a clean clone of commit ed783b1)
printed `centroid: FAIL (9 of 43 cells)`, the nine resistor arrays failing in x by the same
477.5 nm to 5025.0 nm, and was caught.

### 5.2 DRC and LVS of the capacitor swap

The files of commit af67940 were copied with `git archive` into a scratch folder,
`tests/faults/mim_unit_swap.patch` was applied there, and its six `mimarray_*` cases were built
with `.venv/bin/python -m brequa.cli build --out build tests/cases/mimarray_*.toml`. A scratch
configuration `signoff/swap.toml` in the copy included the copy's own
`signoff/primitives.limits.toml` and listed the six cells with the copy's GDS, netlists and LEF.
The command below was run once, from the copy's root.

```
signoff run signoff/swap.toml --only drc,lvs -v
```

signoff 1.6c passed lvs on 6 of 6 cells and drc on 6 of 6 cells (`SIGNOFF PARTIAL`, as a run
with `--only` is no sign-off). The brequa centroid check on the same six GDS printed
`centroid: FAIL (6 of 6 cells)`, every cell failing in x, from 3040.0 nm on
`mimarray_w4p6_u4x4_c4` to 13480.0 nm on `mimarray_w12p0_u2x2_c2_dnsub_dummy`, and two of them in
y as well. Of DRC, LVS and the centroid check, only the centroid check sees the swap. The
`[[fault]]` entry `mim_unit_swap` in `signoff run signoff/primitives.toml` (in `.ci/run` on a
clean clone of commit 91eb956) printed the same misses and was caught.

## 6. Limits of the method

- Pieces of metal that carry the same label are taken as one net. An open between two labelled
  pieces of `s` is therefore not seen here, and is left to LVS.
- A finger counts as a dummy only when its gate reaches tap. A dummy tied to another rail is
  counted as a device, and then fails as a device with no partner or with a wrong centroid.
- A diffusion region that touches a gate only at a corner is not counted as its neighbour.
- Two devices of different gates are matched only when they meet on a diffusion region. A pair
  drawn on two separate strips is therefore read as two lone devices and fails, rather than as
  one group with a spread.
- Unlabelled source/drain nets are allowed (a cascode's inner node) and print as KLayout's `$N`.
  Only a gate net must carry a label.
- Every resistor output of a cell is one group. A cell holding two arrays side by side, each
  about its own centroid, is read as one group and fails (`test_two_resistor_arrays_in_one_cell`,
  a listed miss).
- A resistor unit whose two ends are shorted to one net counts as a dummy, and its output loses
  the unit. The short itself is left to LVS.
- A resistor end that carries no label must reach another unit. An unlabelled end that reaches
  only a transistor, inside one cell, fails as a dangling end.
- Units whose bodies touch merge into one unit, and a body that meets more than two pieces of
  poly, or one, fails. A polyres shape over no poly is ignored when the cell holds other
  resistor bodies or gates.
- Units are weighted by body area. A unit twice as long weighs twice, as its resistance does,
  but a unit twice as wide also weighs twice while its resistance halves. The generator draws
  every unit of an array alike, so this does not arise in its cells.
- The layout is flattened, so a large block is read whole. Its time on a block has not been
  measured.
- KLayout detects the file format, so an OASIS file is read as well as a GDS.
- Every merged capm polygon is one MIM unit, so two capm that touch are read as one unit.
- A MIM unit whose two plates are joined, for example by a via3 beside its capm under its met4,
  counts as a dummy, and its capacitor loses the unit. The short itself is left to LVS.
- MIM units are weighted by capm area. A unit's capacitance also has a part that grows with its
  perimeter, so units of different sizes are not weighted exactly by their capacitance. The
  generator draws every unit of an array alike, so this does not arise in its cells.
- Every capacitor of a cell is one group, so two MIM arrays side by side in one cell are read as
  one group, as two resistor arrays are.
