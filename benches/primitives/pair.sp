pair offset bench: native ABBA input pair
* ==============================================================================
* pair.sp
* Input offset of the OTA's native input pair
* ==============================================================================

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param itail        = 20u
.param vcmi         = 0.25
.param vdrain_drop  = 0.2
.param vos_plant_mv = 0

* ------------------------------------------------------------------------------
* Supply, drains and tail
* ------------------------------------------------------------------------------
Vdd    vdd  0    {vdd}

* The drains sit where the OTA's folding nodes do, one pfet source's saturation
* voltage under vdd. Each drain's source also reads that side's current.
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

* a planted +1 mV reads +1 mV
Vplant ina  ga   {vos_plant_mv * 1e-3}

* ------------------------------------------------------------------------------
* Pair
* ------------------------------------------------------------------------------
Xdut   da db ga inb s 0  diffpair_nnvt_w10p0_l0p5_nf20_d2

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
.control
set num_threads = 1

dc Vdiff -25 25 0.1
let idiff = i(vda) - i(vdb)
let vds   = 1e3 * (v(da) - v(s))
let vgs   = 1e3 * (v(ga) - v(s))

* Every measure fails when idiff does not cross zero in the sweep, so such a
* run prints no figure.
meas dc vos_mv when idiff = 0
meas dc vds_mv find vds when idiff = 0
meas dc vgs_mv find vgs when idiff = 0
.endc

.end
