# diffpair: ABBA common-centroid pair

## 1. Design

Generator `brequa/primitives/diffpair.py`; case TOML keys `primitive = "diffpair"`, `device`,
`w_um` (per finger), `l_um`, `fingers` (per device), `dummies` (per end). Cell name
`diffpair_<tag>_w<W>_l<L>_nf<fingers>_d<dummies>`, e.g. `diffpair_nlvt_w2p0_l0p35_nf4_d2`.

Drawn so far: `nfet_01v8_lvt` in one row. The pfet_01v8_lvt and nfet_03v3_nvt versions and the
two-row cross-quad are not built yet (pending row `todo:primitive:diffpair_abba`).

## 2. Ports

The ports and their layers are listed below.

| port | layer | what |
|---|---|---|
| `da`, `db` | met3 track (top, bottom) | drains of A and B |
| `ga`, `gb` | met1 bar (top, bottom) | gates of A and B; every finger contacted on a poly bar |
| `s` | two met3 tracks (outermost, top and bottom), joined by the met2 straps | common source |
| `b` | met1 on the closed p-tap ring | body; also the dummy gates |

Subcircuit port order: `da db ga gb s b`. The netlist lists every finger as one device
(`XA1..`, `XB1..`, `XD1..`), dummies included.

## 3. Structure

- Row `d..d ABBA..ABBA d..d`, shared diffusion, pitch L + 0.28 um (licon.11 + licon.1 +
  licon.11). Between A and B the diffusion is `s`; between two A (two B) fingers it is their
  drain.
- The core's two end regions are A drains, so `da` has fingers/2 + 1 diffusion regions and `db`
  has fingers/2. The drain junction capacitance of A is therefore larger than B's (2:1 at
  fingers = 2). This is inherent to one-row ABBA with shared diffusion; use the cross-quad option
  (not built yet) or put the pair where the drain nodes are low-impedance.
- Dummy gates are on `b` (off). The dummy region shared with A is `da`; every other dummy region
  is `s`. So the first dummy at each end is an off device from `da` to `s`, compared by LVS.
- A's gate bar and drain track are on top, B's at the bottom, the source tracks outermost on both
  sides: the cell maps onto itself under a flip about the row axis with A and B swapped, apart
  from A's fingers being the outer ones.
- Ring: tap 0.29 um wide with psdm, licons, li1, mcons and met1; 0.3 um of clearance from the
  core's outermost shape.

## 4. Sign-off state

`signoff run signoff/primitives.toml` (signoff 1.6c) on the four cases of `tests/cases/` passed
drc, lvs, pex and lef on every cell at commits 3f2d37a and 352733b, and again in `make test` on the
work tree on top of 058607b. At the two commits the limits file held no `[[spec]]` row, so the spec
check erred and the run ended `SIGNOFF OPEN`. The locked limits file now holds `pair_offset`, which
no bench measures yet, and three rows for cells not built yet (`nmirror_ratio`, `pmirror_ratio`
and `cascode_headroom`), so the run on the work tree ended `SIGNOFF OPEN` on those four items. The
area below, in um2 (signoff's `CELL.area_um2`), was the same in all three runs:

| cell | area (um2) |
|---|---:|
| diffpair_nlvt_w0p42_l0p15_nf2_d1 | 27.1 |
| diffpair_nlvt_w1p0_l0p5_nf2_d1 | 43.3 |
| diffpair_nlvt_w2p0_l0p35_nf4_d2 | 71.5 |
| diffpair_nlvt_w5p0_l1p0_nf8_d1 | 262.1 |

The area is the bounding box including the psdm around the ring (for the w1p0 case,
6.720 x 6.450 um in its LEF SIZE = 43.34 um2).

Not done yet: the centroid check (step 3 of the plan), the ring check and ring-cut fault (step 4).
