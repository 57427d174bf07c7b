mirror ratio bench: the OTA's nfet and pfet current-source mirrors
* ==============================================================================
* mirror.sp
* Ratio error of the OTA's nfet and pfet mirror cells
* ==============================================================================

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param iunit     = 10u
.param plant_pct = 0

* unit counts of each reference and of the output that the figures read
.param n_ref_units = 1
.param n_out_units = 1
.param p_ref_units = 1
.param p_out_units = 1

.csparam iunit       = {iunit}
.csparam n_ref_units = {n_ref_units}
.csparam n_out_units = {n_out_units}
.csparam p_ref_units = {p_ref_units}
.csparam p_out_units = {p_out_units}

Vdd    vdd  0    {vdd}

* ------------------------------------------------------------------------------
* nfet mirror: tail (2 units) and one unit
* ------------------------------------------------------------------------------
* ideal reference, bench only
Inref  vdd  nref {iunit * n_ref_units}

Xn     nref no1 no2 0 0  mirror_nlvt_w13p0_l6p5_k1x2x1_nf4_d1

* Every output sits at the reference's gate voltage, so each device sees one VDS.
En1    nh1  0    nref 0  1
Vn1    nh1  no1  0
En2    nh2  0    nref 0  1
Vn2    nh2  no2  0

* a planted +1 % reads +1 %
Inplant no2 0    {plant_pct / 100 * n_out_units * iunit}

* ------------------------------------------------------------------------------
* pfet mirror: ibias reference, two folding sources (2 units) and one unit
* ------------------------------------------------------------------------------
* ideal reference, bench only
Ipref  pref 0    {iunit * p_ref_units}

Xp     pref po1 po2 po3 vdd vdd  mirror_plvt_w21p0_l3p5_k1x2x2x1_nf8_d1

Ep1    ph1  0    pref 0  1
Vp1    po1  ph1  0
Ep2    ph2  0    pref 0  1
Vp2    po2  ph2  0
Ep3    ph3  0    pref 0  1
Vp3    po3  ph3  0

Ipplant 0   po3  {plant_pct / 100 * p_out_units * iunit}

* ------------------------------------------------------------------------------
* Ratio errors
* ------------------------------------------------------------------------------
.control
set num_threads = 1

op

* the figures: the one-unit output of each cell
let n_err_pct    = 100 * (i(vn2) / (n_out_units * iunit) - 1)
let p_err_pct    = 100 * (i(vp3) / (p_out_units * iunit) - 1)

* the two-unit outputs, for the datasheet
let n_err_o1_pct = 100 * (i(vn1) / (2 * n_ref_units * iunit) - 1)
let p_err_o1_pct = 100 * (i(vp1) / (2 * p_ref_units * iunit) - 1)
let p_err_o2_pct = 100 * (i(vp2) / (2 * p_ref_units * iunit) - 1)

let n_vgs_mv     = 1e3 * v(nref)
let p_vsg_mv     = 1e3 * (v(vdd) - v(pref))

print n_err_pct p_err_pct
print n_err_o1_pct p_err_o1_pct p_err_o2_pct
print n_vgs_mv p_vsg_mv
.endc

.end
