capacitor ratio bench: the stage's sampling capacitors C_S and C_F
* ==============================================================================
* mimarray.sp
* Ratio error of the two capacitors on one top plate
* ==============================================================================

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param vtop       = 0.25
.param plant_s_ff = 0
.param plant_f_ff = 0

* The top plate sits at 0.25 V and at AC ground; its source reads the plate's current.
Vtop   top  0    dc {vtop} ac 0

* ------------------------------------------------------------------------------
* Capacitor array: C_S on output a, C_F on output b, dummies and ring at ground
* ------------------------------------------------------------------------------
Vs     bs   0    dc {vtop} ac 1
Vf     bf   0    dc {vtop} ac 0

* A planted capacitor beside each, bench only
Cps    bs   top  {plant_s_ff * 1e-15}
Cpf    bf   top  {plant_f_ff * 1e-15}

Xdut   bs   bf   top  0  mimarray_w7p755_u4x4_c4_top

* ------------------------------------------------------------------------------
* Ratio error
* ------------------------------------------------------------------------------
.control
set num_threads = 1
let f_hz = 1e6

* C_S: 1 V AC on its bottom plate, C_F's bottom plate at AC ground
ac lin 1 1e6 1e6
let c_s = imag(i(vtop)) / (2 * pi * f_hz)

* C_F, the other way round
alter vs acmag = 0
alter vf acmag = 1
ac lin 1 1e6 1e6
let c_f = imag(i(vtop)) / (2 * pi * f_hz)

* one figure judged over samples, the other at every corner
let ratio_err_pct = 100 * (ac1.c_s / c_f - 1)
let ratio_sys_pct = 100 * (ac1.c_s / c_f - 1)

let c_s_ff = ac1.c_s * 1e15
let c_f_ff = c_f * 1e15

print ratio_err_pct ratio_sys_pct
print c_s_ff c_f_ff
.endc

.end
