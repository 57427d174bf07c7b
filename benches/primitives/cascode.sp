cascode headroom bench: the OTA's nfet and pfet cascoded mirrors
* ==============================================================================
* cascode.sp
* Headroom and output resistance of the OTA's cascoded mirrors
* ==============================================================================

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param iunit       = 10u
.param n_out_units = 1
.param p_out_units = 5

* o3 of the pfet cell feeds the nfet bias diode in the OTA, this far above ground
.param p_o3_level  = 0.55

* the ramp of the voltage across each cell
.param vlow        = 0
.param vhigh       = 0.6
.param tramp       = 1
.param tstep       = 1m

* series resistance planted in one output's path, kohm, to move its reading
.param plant_n1    = 0
.param plant_n2    = 0
.param plant_p1    = 0
.param plant_p2    = 0

.csparam iunit       = {iunit}
.csparam n_out_units = {n_out_units}
.csparam p_out_units = {p_out_units}
.csparam vlow        = {vlow}
.csparam vhigh       = {vhigh}
.csparam tramp       = {tramp}
.csparam tstep       = {tstep}

* Every bench current source stops short of its rail, as the mirror output that
* feeds the cell in the OTA does: half its current at 0.1 V across it, within
* 2e-9 of all of it from 0.2 V, and as little below 0 V. With an ideal source,
* Newton settled on a root with the pfet reference node kilovolts below ground
* (ff -40 C, extraction).
.func on(v) {0.5 * (1 + tanh((v - 0.1) / 0.01))}

Vdd    vdd  0    {vdd}

* The voltage across each cell from its own rail is ramped down over a second,
* so the run is a DC sweep in all but name: 0.6 V/s on the cells' femtofarads
* draws femtoamperes. A dc sweep of the extracted nfet cell under the kit's hsa
* setting needed gmin stepping at nearly every point and left the pfet cells in
* a wrong state at some of them; the ramp needs it at its first point only.
Vx     vx   0    pwl(0 {vhigh} {tramp} {vlow})

* ------------------------------------------------------------------------------
* nfet cell: the output branches' sinks, 1:1:1
* ------------------------------------------------------------------------------
* Release 1's hand-sized cell stays, because the OTA's sizing has no nfet
* cascoded mirror cell yet.

* reference and bias currents, bench only; in the OTA each is a pfet mirror output
Bnref  vdd  nref I = iunit * on(v(vdd) - v(nref))
Bncb   vdd  ncb  I = iunit * on(v(vdd) - v(ncb))

Xn     nref no1 no2 nm1 nm2 ncb 0 0  mirror_nlvt_w13p0_l2p5_k1x1x1_nf16_d1_c11p0x2p0_b6p0x1p0x2

Vn1    vx   nh1  0
Rn1    nh1  no1  {1m + plant_n1 * 1k}
Vn2    vx   nh2  0
Rn2    nh2  no2  {1m + plant_n2 * 1k}

* ------------------------------------------------------------------------------
* pfet cell: the folding sources as the OTA's sizing models them, 1:5:5:1,
* measured from vdd
* ------------------------------------------------------------------------------
Bpref  pref 0    I = iunit * on(v(pref))
Bpcb   pcb  0    I = iunit * on(v(pcb))

Xp     pref po1 po2 po3 pm1 pm2 pm3 pcb vdd vdd  mirror_plvt_w5p0_l1p5_k1x5x5x1_nf8_d1_c5p0x0p35_b5p0x0p5x8

Vp3    po3  0    {p_o3_level}

* V(py) = vdd - vx
Ep     py   0    vdd vx  1
Vp1    ph1  py   0
Rp1    po1  ph1  {1m + plant_p1 * 1k}
Vp2    ph2  py   0
Rp2    po2  ph2  {1m + plant_p2 * 1k}

* ------------------------------------------------------------------------------
* pfet cell at the fold, for the datasheet: the input pair takes half of each
* source's current out of its intermediate node, so the cascodes carry the rest
* ------------------------------------------------------------------------------
Bfref  fref 0    I = iunit * on(v(fref))
Bfcb   fcb  0    I = iunit * on(v(fcb))
Bfm1   fm1  0    I = p_out_units * iunit / 2 * on(v(fm1))
Bfm2   fm2  0    I = p_out_units * iunit / 2 * on(v(fm2))

Xf     fref fo1 fo2 fo3 fm1 fm2 fm3 fcb vdd vdd  mirror_plvt_w5p0_l1p5_k1x5x5x1_nf8_d1_c5p0x0p35_b5p0x0p5x8

Vf1    fo1  py   0
Vf2    fo2  py   0
Vf3    fo3  0    {p_o3_level}

* ------------------------------------------------------------------------------
* Headroom
* ------------------------------------------------------------------------------
.control
set num_threads = 1

tran $&tstep $&tramp 0 $&tstep

* time of 0.5 V across the cells
let t05 = tramp * (vhigh - 0.5) / (vhigh - vlow)

* output resistance of each output against the voltage across its cell
let dv  = deriv(v(vx))
let rn1 = dv / deriv(i(vn1))
let rn2 = dv / deriv(i(vn2))
let rp1 = dv / deriv(i(vp1))
let rp2 = dv / deriv(i(vp2))
let rf1 = dv / deriv(i(vf1))

meas tran rn1_05 find rn1 at=$&t05
meas tran rn2_05 find rn2 at=$&t05
meas tran rp1_05 find rp1 at=$&t05
meas tran rp2_05 find rp2 at=$&t05
meas tran rf1_05 find rf1 at=$&t05

* The first crossing of half the resistance after 0.5 V is the lowest voltage
* from which it stays above half. A sweep where it never falls to half has no
* crossing, every measure below fails, and no figure is printed.
let half_n1 = rn1_05 / 2
let half_n2 = rn2_05 / 2
let half_p1 = rp1_05 / 2
let half_p2 = rp2_05 / 2
let half_f1 = rf1_05 / 2
meas tran tn1 when rn1 = half_n1 cross=1 from=$&t05
meas tran tn2 when rn2 = half_n2 cross=1 from=$&t05
meas tran tp1 when rp1 = half_p1 cross=1 from=$&t05
meas tran tp2 when rp2 = half_p2 cross=1 from=$&t05
meas tran tf1 when rf1 = half_f1 cross=1 from=$&t05

* times back to volts
let hn1 = vhigh - (vhigh - vlow) * tn1 / tramp
let hn2 = vhigh - (vhigh - vlow) * tn2 / tramp
let hp1 = vhigh - (vhigh - vlow) * tp1 / tramp
let hp2 = vhigh - (vhigh - vlow) * tp2 / tramp
let hf1 = vhigh - (vhigh - vlow) * tf1 / tramp

* each cell's worse output, then the worse cell
let n_headroom_mv = 1e3 * ((hn1 ge hn2) * hn1 + (hn1 lt hn2) * hn2)
let p_headroom_mv = 1e3 * ((hp1 ge hp2) * hp1 + (hp1 lt hp2) * hp2)
let n_worse       = n_headroom_mv ge p_headroom_mv
let headroom_mv   = n_worse * n_headroom_mv + (1 - n_worse) * p_headroom_mv

* the lower output resistance of each cell at 0.5 V, for the datasheet
let n_rout_mohm = 1e-6 * ((rn1_05 le rn2_05) * rn1_05 + (rn1_05 gt rn2_05) * rn2_05)
let p_rout_mohm = 1e-6 * ((rp1_05 le rp2_05) * rp1_05 + (rp1_05 gt rp2_05) * rp2_05)

* intermediate node and cascode gate of each cell from its rail, at 0.5 V
let vmn = v(nm1)
let vcn = v(ncb)
let vmp = v(vdd) - v(pm1)
let vcp = v(vdd) - v(pcb)
meas tran n_vmid find vmn at=$&t05
meas tran n_vcb find vcn at=$&t05
meas tran p_vmid find vmp at=$&t05
meas tran p_vcb find vcp at=$&t05
let n_vmid_mv = 1e3 * n_vmid
let n_vcb_mv  = 1e3 * n_vcb
let p_vmid_mv = 1e3 * p_vmid
let p_vcb_mv  = 1e3 * p_vcb

* output 1's current against its units, at 0.5 V
meas tran n_i1 find i(vn1) at=$&t05
meas tran p_i1 find i(vp1) at=$&t05
let n_ierr_pct = 100 * (n_i1 / (n_out_units * iunit) - 1)
let p_ierr_pct = 100 * (p_i1 / (p_out_units * iunit) - 1)

print headroom_mv n_headroom_mv p_headroom_mv
print n_rout_mohm p_rout_mohm
print n_vmid_mv n_vcb_mv p_vmid_mv p_vcb_mv
print n_ierr_pct p_ierr_pct

* the pfet cell at the fold: output 1's headroom, resistance and current error
meas tran f_i1 find i(vf1) at=$&t05
let p_fold_headroom_mv = 1e3 * hf1
let p_fold_rout_mohm   = 1e-6 * rf1_05
let p_fold_ierr_pct    = 100 * (f_i1 / (p_out_units * iunit / 2) - 1)
print p_fold_headroom_mv p_fold_rout_mohm p_fold_ierr_pct
.endc

.end
