resistor ratio bench: the OTA's common-mode sensing pair
* ==============================================================================
* resarray.sp
* Ratio error of the two sensing resistor outputs
* ==============================================================================

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param vacross     = 0.2
.param plant_a_ohm = 0
.param plant_b_ohm = 0

.csparam vacross = {vacross}

* Both outputs end at the OTA's sense node, near VDD/2, with the body at ground.
Vlow   low  0    {vdd / 2}

* ------------------------------------------------------------------------------
* Sensing array: each output 0.2 V above the sense node
* ------------------------------------------------------------------------------
Va     ha   low  {vacross}
Vma    ha   ma   0
Vb     hb   low  {vacross}
Vmb    hb   mb   0

* A planted series resistor, bench only. It is a transresistance on the output's own
* current, because ngspice raises a zero resistor to 1e-12 ohm, which costs the solution
* its accuracy.
Hpa    ma   a1   Vma  {plant_a_ohm}
Hpb    mb   b1   Vmb  {plant_b_ohm}

Xdut   a1   low  b1   low  0  resarray_w1p41_l42p4_u8x8_d1

* ------------------------------------------------------------------------------
* Ratio error
* ------------------------------------------------------------------------------
.control
set num_threads = 1

op

let r_a           = vacross / i(vma)
let r_b           = vacross / i(vmb)

* one figure judged over samples, the other at every corner
let ratio_err_pct = 100 * (r_a / r_b - 1)
let ratio_sys_pct = 100 * (r_a / r_b - 1)

let r_a_kohm      = r_a / 1e3
let r_b_kohm      = r_b / 1e3

print ratio_err_pct ratio_sys_pct
print r_a_kohm r_b_kohm
.endc

.end
