# gm/ID tables

## 1. Design

The residue amplifier is sized by gm/ID from tables of its three devices, swept in ngspice with
the kit's own models at every corner and temperature at which the amplifier's rows are held.
`brequa/gmid/sweep.py` writes and runs the sweeps, and `brequa/gmid/table.py` (imported as
`brequa.gmid`) reads them back. The tables are build outputs under `build/gmid/`. `make` sweeps
every table that is missing or stale, and none is committed.

### 1.1 Devices and finger sizes

Each table holds one finger of each listed size, so that a device of `nf` fingers draws `nf`
times the finger's current and capacitance. The following table gives the finger sizes.

| device | finger W (um) | finger L (um) |
| --- | --- | --- |
| `nfet_01v8_lvt` | 5 | 0.15, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 |
| `pfet_01v8_lvt` | 5 | 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 |
| `nfet_03v3_nvt` | the nine model bins | (0.42, 0.5), (0.42, 0.6), (0.42, 0.8), (0.7, 0.5), (0.7, 0.6), (1, 0.5), (1, 0.6), (4, 0.5), (10, 0.5) as (W, L) |

The lvt tables are swept at one finger width because the kit's lvt models move with finger
width. At tt 27 C, VGS = 0.45 V, VDS = 0.5 V and L = 0.5 um, an nfet_01v8_lvt finger draws
0.105 uA/um at W = 1 um, 0.137 uA/um at 5 um and 0.153 uA/um at 10 um, and a pfet_01v8_lvt
finger at VGS = 0.55 V draws 2.03, 1.37 and 1.27 uA/um. These figures come from one ngspice
operating-point run of six finger widths per device, made while the sweep was written and not
kept as a script. A device drawn from the tables must therefore use 5 um fingers, or carry the
error of its own width. The native device has a model only at its nine bins, so its table holds
each bin as it is and the reader refuses any other size.

### 1.2 Grid and conditions

Every table spans the grid below, at each of the five corners tt, ss, ff, sf and fs (the kit's
`parameters_fet_CORNER.spice`, mismatch off) and at -40, 27 and 125 C: 45 tables in all.

| axis | lvt devices | native device | step |
| --- | --- | --- | --- |
| VGS | -0.25 to 1.0 V | -0.5 to 1.0 V | 25 mV |
| VDS | 0.025 to 1.0 V | 0.025 to 1.0 V | 25 mV |
| VSB | 0 to 0.4 V | 0 to 0.9 V | 0.1 V |

Voltages are taken in the device's own sense, so a pfet at VGS = 0.5 V has its gate 0.5 V
below its source. The native grid covers the input pair's operating point (VGS -0.23 to +0.01 V,
VSB 0.49 to 0.73 V over the 15 conditions, design review DR-2). The lvt grids start at
-0.25 V because at fs 125 C a pfet_01v8_lvt finger of L = 0.5 um still sits in moderate
inversion at VGS = 0, with gm/ID = 14.5 /V there, and so does not reach its weak-inversion
plateau within a grid that starts at 0 V.

### 1.3 Quantities

Each grid point holds eleven quantities of one finger. The conductances are those seen at the
terminals. The capacitances are the instance's own at its inner nodes, with the overlaps and the
drain junction added. An AC run at the terminals reads them within 1.55 % at every point of
section 4 except the cgd of the pfet in strong inversion, which differs by up to 17 %.

| quantity | unit | definition |
| --- | --- | --- |
| `id` | A | drain current of the channel |
| `gm` | S | dID/dVGS at the terminals |
| `gds` | S | dID/dVDS at the terminals |
| `gmb` | S | dID/dVBS at the terminals |
| `cgg` | F | gate capacitance: intrinsic cgg plus the gate-source, gate-drain and gate-bulk overlaps |
| `cgs` | F | gate-source capacitance: intrinsic plus overlap |
| `cgd` | F | gate-drain capacitance: intrinsic plus overlap |
| `cdd` | F | drain capacitance: intrinsic cdd plus the gate-drain overlap and the drain junction |
| `css` | F | source capacitance: intrinsic css plus the gate-source overlap and the source junction |
| `vth` | V | threshold voltage as the model reports it |
| `vdsat` | V | saturation voltage as the model reports it |

Two corrections turn the instance's operating-point values into the figures above:

- The kit's BSIM4 instance reports its capacitances without overlaps and junctions, so the table
  adds them. An AC run of one nfet_01v8_lvt finger of 1/0.5 um at tt 27 C read 2.7445 fF into the
  gate, against the instance's cgg + cgso + cgdo + cgbo of 2.7497 fF, and 0.3680 fF into the
  drain, against cdd + cgdo + capbd. The source capacitance, css + cgso + capbs, was added for the
  fold node of the amplifier's first stage, where the AC check of `doc/ota/sizing.md` needed it in
  place of cgs.
- The instance reports gm, gds and gmb at its inner nodes, behind the source and drain diffusion
  resistances. The sweep divides them by D = 1 + ((gm + gmb) drop_s + gds drop_sd) / ID, where
  drop_s is the applied VGS less the inner one and drop_sd the applied VDS less the inner one.
  Without that factor the table's gm read 1.3 % above the direct simulation of section 4 for a
  10/0.5 um native finger at 459 uA (VGS 0.2125 V, VDS 0.6625 V, VSB 0.05 V, tt 27 C), where
  2.9 mV drops across the source.

The generated schematics give each finger only W and L, with no diffusion areas, and so do the
sweeps. The drain junction in `cdd` is therefore the model's value for a finger with zero drawn
diffusion area, and the junction capacitance of a real layout comes only from its extraction.
fT is gm / (2 pi cgg).

### 1.4 Files

Each table is one compressed NumPy archive, `build/gmid/DEVICE_CORNER_TEMP.npz` (`m40` for
-40 C), that holds the data as 32-bit floats indexed `[finger size, VSB, VDS, VGS, quantity]`,
the three axes, and a JSON record of the settings: device, corner, temperature, finger sizes,
grid, quantities, the sweep's format number, the kit's release and model commit from its
`nodeinfo.json` (open_pdks 1.0.493, sky130_fd_pr afc63d29 on this machine), and a hash of each
model file included. The sweep compares that record with the settings it would write now and
sweeps again any table whose record differs, so a new kit, a changed grid or a damaged file
gives a new table. A table is written to a temporary name and renamed only after ngspice ran
clean, every point's terminal voltages matched the grid, and every value passed the reader's
own checks (section 2.3).

## 2. Operation

### 2.1 Building

`make` runs `brequa gmid --out build/gmid --jobs $(GMID_JOBS)`. Each table is one ngspice
process on one thread in its own folder under `build/gmid/run/`, which puts the finger sizes in
parallel on ideal sources and runs one VGS by VDS DC sweep per VSB value. At most `GMID_JOBS`
runs go at once (default 2), and the sweep refuses a count below 1 or above the machine's cores.
`brequa gmid --device D --corner C --temp T` sweeps a part of the set.

### 2.2 Reading

The reader loads one device at one condition and answers at a bias point or at a gm/ID:

    from brequa import gmid

    table = gmid.load("nfet_01v8_lvt", "ss", 125)
    point = table.at_gmid(l_um=0.5, gm_id=15, vds=0.5, vsb=0.0)
    point.vgs, point.id_w, point.gm_gds, point.ft_hz, point.cgg, point.vdsat
    table.at(l_um=0.5, vgs=0.55, vds=0.5, vsb=0.0)
    native = gmid.load("nfet_03v3_nvt", "tt", 27)
    native.at_gmid(l_um=0.5, w_um=10, gm_id=20, vds=0.3, vsb=0.6)

A `Point` holds the eleven quantities of one finger and the bias, with `gm_id`, `id_w` (A/um),
`gm_gds` and `ft_hz`. `at` interpolates inside the grid with a four-point cubic along each of
VGS, VDS and VSB. It interpolates log ID, because ID grows about twice per VGS step in weak
inversion, and gm, gds and gmb as ratios to ID, which stay smooth. `at_gmid` scans gm/ID along
VGS in 1 mV steps, keeps the branch from its peak up to the grid's last VGS, and bisects the
interpolant there. Of the 135 scans at the finger sizes, biases and 15 conditions of section 3,
132 had their peak at the grid's first VGS and three within 9 mV of it, so the branch is nearly
the whole curve. `gm_id_range` gives the least and greatest gm/ID
that `at_gmid` answers at a VDS and VSB. `at_id` answers at a drain current per finger in the same
way, on log ID. It refuses a current outside the span that the grid's VGS reaches, and a bias at
which log ID does not rise with VGS over the whole grid.

### 2.3 Refusals

The reader raises `TableError` with a message that names the value and the limit in each of
these cases:

- a VGS, VDS or VSB outside the grid, by any amount;
- a gm/ID outside the branch, or a branch on which gm/ID rises again;
- a length that was not swept, an lvt finger width other than 5 um, a native size that is not one
  of the nine bins, or a native query without W;
- an unknown device, corner or temperature, such as `nokit_nfet`;
- a missing table, a file that is not a table, a table swept by another format of the sweep,
  a table that holds another condition than its name, and data of the wrong shape, with a value
  that is not finite, a drain current that is not positive, a gate capacitance that is not
  positive, or an axis that is not evenly rising.

## 3. Curves and spread

The figures below are drawn from the tables by `scripts/gmid_page.py` (run as `python
scripts/gmid_page.py doc/gmid` at commit e77b132, tables swept by `make` at that code). Each shows
gm/ID against VGS, gm/gds against gm/ID and fT against gm/ID for three finger sizes at tt 27 C and
at the fast cold and slow hot ends by corner name, ff -40 C and ss 125 C. The spread table below
shows where each figure's ends actually fall. The lvt devices are drawn at VDS = 0.5 V and VSB
= 0, and the native device at the input pair's VDS = 0.3 V and VSB = 0.6 V. The middle and right
panels hold only the branch above the gm/ID peak, and the fT panel starts at 1 MHz.

![nfet_01v8_lvt](gmid/nfet_01v8_lvt.svg)

![pfet_01v8_lvt](gmid/pfet_01v8_lvt.svg)

![nfet_03v3_nvt](gmid/nfet_03v3_nvt.svg)

The dip of gm/gds in moderate inversion (nfet at L = 0.5 and 2 um, pfet at L = 4 um) comes from
the model. The direct simulation of section 4, run at L = 2 um, tt 27 C and VDS = 0.5 V from a
scratch script, gives gm/gds 97.6, 95.1 and 97.7 at VGS 0.30, 0.35 and 0.40 V, the same dip, and
the table reads the same figures within 0.1.

`doc/gmid/spread.csv` gives one finger at gm/ID = 15 /V at all 15 conditions. The following
table summarises it, with the condition where each end binds. The corner's name does not predict
the end: the pfet's least current density at this gm/ID is at fs 125 C, where its threshold is
lowest.

| device, finger | VGS (V) | ID/W (uA/um) | gm/gds | fT (MHz) |
| --- | --- | --- | --- | --- |
| nfet_01v8_lvt 5/0.5 um, VDS 0.5 V | 0.480 (sf 125) to 0.704 (fs -40) | 1.54 (ss 125) to 5.27 (ff -40) | 70.2 (ff -40) to 73.2 (ss 125) | 1334 (ss 125) to 4061 (ff -40) |
| pfet_01v8_lvt 5/0.5 um, VDS 0.5 V | -0.023 (fs 125) to 0.764 (sf -40) | 0.065 (fs 125) to 0.741 (sf -40) | 18.7 (ff 125) to 21.6 (ss -40) | 119 (fs 125) to 1225 (sf -40) |
| nfet_03v3_nvt 10/0.5 um, VDS 0.3 V, VSB 0.6 V | -0.298 (sf 125) to 0.136 (fs -40) | 0.90 (fs 125) to 7.28 (ff -40) | 5.18 (ff 125) to 7.74 (ss -40) | 1930 (fs 125) to 12929 (sf -40) |

The current density at a fixed gm/ID spreads 3.4 times for the nfet, 11 times for the pfet and
8 times for the native device over the 15 conditions, most of it with temperature. This is the
spread that the amplifier's budget has to carry when every branch current is a ratio of `ibias`.

## 4. Comparison with a direct simulation

`brequa.gmid.sweep.operating_point` runs one finger at one bias point in its own ngspice process
and reads the drain source's own current. It takes gm and gds as central differences of that
current (1 mV steps), and cgg, cgd and cdd from 1 MHz AC currents into the gate and the drain.
None of these figures comes from the instance's operating-point values that the tables hold.
`scripts/gmid_page.py` (the run of section 3) compares the tables with it at 28 bias points per
condition, each voltage
halfway between grid points, at tt 27 C, ff -40 C and ss 125 C. The points are three per finger
size of section 3 in weak, moderate and strong inversion, one nfet point in triode, and the native
pair's point (10/0.5 um at VGS -0.1125 V, VDS 0.3375 V, VSB 0.65 V). All 84 rows are in
`doc/gmid/compare.csv`.

| points | ID | gm | gds | cgg | cgd | cdd |
| --- | --- | --- | --- | --- | --- | --- |
| 77 with ID above 1 nA | +0.496 % | +0.494 % | -2.32 % | +1.54 % | -17.2 % | +1.20 % |
| all 84 | -10.5 % | +0.494 % | -34.5 % | +1.54 % | -17.2 % | +1.20 % |

The largest ID, gm and gds errors above 1 nA are at the triode point (nfet 5/0.5 um, VGS 0.8125 V,
VDS 0.0625 V), where the cubic in VDS meets the curvature of the triode region near the grid's
first VDS (section 6). The largest
capacitance errors are at the short pfet in strong inversion (5/0.35 um, VGS 0.8125 V, VDS 0.5125 V,
about 90 uA per finger), where the table's cgd is 0.128 fF and the AC run's 0.154 fF at ff -40 C
(-15 % to -17 % at the three conditions; -2.6 % to -3.9 % at L = 1 um, under 1.5 % everywhere else).
There the pfet's source resistance, 44 ohm for a 5 um finger at tt 27 C (from the inner VGS that the
instance reports), moves the inner source with the drain, and part of the much larger cgs appears
between gate and drain at the terminals. The table holds the capacitances at the inner nodes and
does not correct for this (section 6). Under 1 nA, the direct current also carries ngspice's 1 pS
gmin across the drain junction, which the channel current of the table leaves out. At the worst
point (native 0.42/0.8 um, ff -40 C, 8.5 pA), the difference is 1 pA, which is 1 pS times the
drain-to-bulk voltage, and the gds difference is 1 pS at every such point.

`tests/test_gmid.py` repeats the comparison at tt 27 C at five points that include the native
pair's point and holds ID, gm and gds within 1 % and cgg, cgd and cdd within 2 %. None of its
points is a short pfet in strong inversion.

## 5. Sweep time and size

The whole set of 45 tables, swept from nothing by `brequa gmid --jobs 2` on two pinned cores of an
8-core Xeon at 2.0 GHz (three runs, with `brequa/gmid/` as at commit 210926d), took 218 CPU-s and
113 s of wall time (medians). That run swept VDS from 0.05 V and held ten quantities. The grid now
starts at 0.025 V, one point more in 39, and the tables hold eleven quantities (css); this set was
not timed again in repeated runs, and the build step of `.ci/run` gives its time on two cores. The
tables take 223 MB: 3.8 MB for each nfet_01v8_lvt table, 3.0 MB for each pfet_01v8_lvt table and 8.7
MB for each native table.

One run costs about 0.16 CPU-s to load the models and then grows with the number of finger
sizes times the number of VSB values. For the nfet at tt 27 C, its ngspice process took the
following CPU times (medians of three runs on one pinned core, from a scratch script that
replaced the device's finger sizes or VSB range):

| finger sizes x VSB values | ngspice CPU-s |
| --- | --- |
| 1 x 5 | 0.67 |
| 5 x 5 | 1.77 |
| 10 x 5 | 3.25 |
| 10 x 1 | 0.73 |

Each further size-and-VSB pair costs about 0.06 CPU-s for the lvt grid of 51 x 39 points. The
whole sweep grows linearly with the number of corners and temperatures, one run per device at
each, and within a run with the number of finger sizes times VSB values. The native table has
9 x 10 pairs on a 61 x 39 grid, so it costs about twice an lvt table.

## 6. Limits

- The tables hold the schematic's devices: W and L per finger and no diffusion areas, no
  mismatch, no layout parasitics. The layout's junction and wiring capacitance comes from the
  extracted benches of the blocks.
- `id` is the channel current. Below about 1 nA a circuit's terminal current also carries
  ngspice's gmin and the junction leakage (section 4).
- VDS starts at 0.025 V, so that a diode-connected pfet at fs 125 C, which sits at about 0.03 V,
  lies inside the grid (the amplifier's cascode bias has one). The cubic in VDS then reaches the
  bottom of the triode region, and the deep-triode point of section 4 (VDS 0.0625 V) reads the
  largest errors of the comparison, 0.50 % in ID and 2.3 % in gds.
- The lvt tables are valid for 5 um fingers only (section 1.1).
- The capacitances are taken at the inner nodes. Where the diffusion resistances carry a large
  current, the terminals see a different cgd: 15 % to 17 % more than the table for a 5/0.35 um
  pfet finger at about 90 uA (section 4). A design that rests on the cgd of a short pfet in strong
  inversion must take it from a simulation of the device, not from the table.
