# centroid: matched devices share one centroid

## 1. Function

`brequa centroid GDS...` reads each layout with klayout.db and confirms that the devices of every
matched group share one gate-area centroid. It takes nothing from the generator: the devices, their
nets and their groups are found from the drawn layers and the pin labels alone, so a pair whose
fingers were placed wrongly fails here even when its netlist and LVS agree. The code is
`brequa/verify/centroid.py`.

`make centroid` runs it on every pair and mirror layout in `build/gds/` (`diffpair_*.gds` and
`mirror_*.gds`), and `make test` runs it after pytest and before `signoff run`. The ring cases hold
a single device, which has no partner to match, so they are left out. A mirror is one group: its
reference and outputs share the gate `ref` and the source `s`, and each is told apart by its
drain. A cascoded mirror is two groups: the mirror devices on `ref`, and the cascodes on `cb`
together with the bias device, which shares their gate.

## 2. Method

1. The single top cell is flattened. Connectivity is extracted with klayout.db's
   `LayoutToNetlist` through poly, diffusion, tap, n-well, licon, li1, mcon, met1, via1, met2, via2
   and met3. The labels on li1 to met3 name the nets.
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

`dx` and `dy` are each device's distance from the group's centroid. Figures in nm are cut toward
zero at 0.1 nm, so a spread under the limit never prints as the limit. A missed group prints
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
| no poly over diffusion | `no gate found (poly over diff)` |
| every gate is on the body | `all N gates are dummies, no device found` |
| a gate net without a label | `gate at (x, y) um: its poly net $N carries no label` |
| a gate with one diffusion side | `gate ga at (x, y) um: s/d neighbours 1, not 2` |
| a device alone in its group | `device ga (da, s) has no partner` |

## 5. Tests

`tests/test_centroid.py` draws small pairs with klayout.db on the kit's layer numbers: a diffusion
strip, poly fingers, contacts and met1 on every region and gate, labels, and a dummy wired to a tap.
It holds the cases below.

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
| `test_cli` | a good and a bad file | exit 1 naming the bad cell; exit 0 on the good one alone |

The files that stop the check are tested in `tests/test_gds.py`, which runs each case on both own
checks, since they share one reader (`brequa/verify/gds.py`): no file, 4096 random bytes, an empty
layout and one with two top cells each fail with the cause named, and the command without a file
is a usage error.

The hand count is the second method for the check's figures. Each finger sits at the diffusion's
edge plus poly.7's end region plus its index times the pitch, L + 2 x 0.055 + 0.17 um (licon.11,
licon.1), plus L / 2. The centroid of each device is the mean over its fingers. A factor of 2 or
a swapped A and B would show.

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
- The layout is flattened, so a large block is read whole. Its time on a block has not been
  measured.
- KLayout detects the file format, so an OASIS file is read as well as a GDS.
