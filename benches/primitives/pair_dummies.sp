pair dummy bench: nominal offset of a native one-gate pair at a low common mode
* ==============================================================================
* pair_dummies.sp
* Nominal offset and drain imbalance of the native one-gate pair, whose end
* dummies lie next to its drains
* ==============================================================================
* A pair with matched devices has no nominal offset. Any figure here comes from
* the cell's structure: an end dummy that conducts into one drain. The native
* device's VGS is negative at the pair's current, so a dummy gate on b is not
* off once the common source sits a few hundred millivolts above b, and a low
* common mode and a low current show such a dummy most.

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param itail        = 2u
.param vcmi         = 0.1
.param vdrain_drop  = 0.2
.param vos_plant_mv = 0

* ------------------------------------------------------------------------------
* Supply, drains and tail
* ------------------------------------------------------------------------------
Vdd    vdd  0    {vdd}

* Both drains held at vdd - vdrain_drop; each source reads its side's current.
Vda    vdd  da   {vdrain_drop}
Vdb    vdd  db   {vdrain_drop}

* ideal tail, bench only
Itail  s    0    {itail}

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
Vcm    cm   0    {vcmi}

* Vdiff is in mV, so the sweep's crossing is the figure itself.
Vdiff  dif  0    0
Ea     ina  cm   dif  0  0.5m
Eb     cm   inb  dif  0  0.5m

* A planted +1 mV reads +1 mV. It is split between the two gates, so that it
* leaves their common mode, on which a conducting dummy depends, where it was.
Vplta  ina  ga   {vos_plant_mv * 0.5e-3}
Vpltb  gb   inb  {vos_plant_mv * 0.5e-3}

* ------------------------------------------------------------------------------
* Pair, body at ground
* ------------------------------------------------------------------------------
Xdut   da db ga gb s 0  diffpair_nnvt_w0p42_l0p5_nf2_d1

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
.control
set num_threads = 1

dc Vdiff -25 25 0.1
let idiff = i(vda) - i(vdb)
let imb   = 100 * (i(vda) / i(vdb) - 1)
let vgs   = 1e3 * (v(ga) - v(s))

* Every measure fails when idiff does not cross zero in the sweep, so such a
* run prints no figure. imbalance_pct is I(da) / I(db) - 1 at equal gates.
meas dc vos_mv when idiff = 0
meas dc imbalance_pct find imb at = 0
meas dc vgs_mv find vgs when idiff = 0
.endc

.end
