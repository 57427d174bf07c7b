switch bench: the stage's transmission gate with its half-size dummies
* ==============================================================================
* tgate.sp
* On-resistance and hold step of the sampling switch
* ==============================================================================

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param vacross = 1m
.param chold   = 0.5p

* clock edge and read-out times
.param tstart  = 1n
.param tedge   = 100p
.param tsettle = 2n
.param tstop   = {tstart + tedge + tsettle + 100p}

* A planted capacitor on each sampled side, in fF, is stepped by 1 V with the
* clocks, and by -1 V when its value is negative.
.param plant_in10_ff = 0
.param plant_in25_ff = 0
.param plant_in75_ff = 0
.param plant_in90_ff = 0

.csparam vacross = {vacross}
.csparam tstart  = {tstart}
.csparam tedge   = {tedge}
.csparam tsettle = {tsettle}
.csparam tstop   = {tstop}
.csparam vtop    = {vdd}
.csparam band    = {vdd / 4}
.csparam vstep   = {vdd / 80}

Vdd    vdd  0    {vdd}

* ------------------------------------------------------------------------------
* On-resistance: clocks at the rails, 1 mV from a to b
* ------------------------------------------------------------------------------
Vron_clk  ron_clk  0  {vdd}
Vron_clkb ron_clkb 0  0

Vin    ron_a  0      0
Vr     ron_a  ron_b  {vacross}

Xdut   ron_a ron_b ron_clk ron_clkb vdd 0  tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16

* ------------------------------------------------------------------------------
* Hold step: a switch at each input, all opened onto 0.5 pF by one edge
* ------------------------------------------------------------------------------
Vclk   clk  0    pwl(0 {vdd} {tstart} {vdd} {tstart + tedge} 0)
Vclkb  clkb 0    pwl(0 0 {tstart} 0 {tstart + tedge} {vdd})

Vin10  a10  0    {vdd / 10}
Vin25  a25  0    {vdd / 4}
Vin75  a75  0    {3 * vdd / 4}
Vin90  a90  0    {9 * vdd / 10}

Xh10   a10  b10  clk  clkb vdd 0  tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16
Xh25   a25  b25  clk  clkb vdd 0  tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16
Xh75   a75  b75  clk  clkb vdd 0  tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16
Xh90   a90  b90  clk  clkb vdd 0  tgate_nlvt_w5p0_l0p15_nf4_plvt_w2p0_l0p35_nf16

Ch10   b10  0    {chold}
Ch25   b25  0    {chold}
Ch75   b75  0    {chold}
Ch90   b90  0    {chold}

* planted steps, bench only
Vp10   p10  0    pwl(0 0 {tstart} 0 {tstart + tedge} {sgn(plant_in10_ff)})
Vp25   p25  0    pwl(0 0 {tstart} 0 {tstart + tedge} {sgn(plant_in25_ff)})
Vp75   p75  0    pwl(0 0 {tstart} 0 {tstart + tedge} {sgn(plant_in75_ff)})
Vp90   p90  0    pwl(0 0 {tstart} 0 {tstart + tedge} {sgn(plant_in90_ff)})
Cp10   p10  b10  {abs(plant_in10_ff) * 1e-15}
Cp25   p25  b25  {abs(plant_in25_ff) * 1e-15}
Cp75   p75  b75  {abs(plant_in75_ff) * 1e-15}
Cp90   p90  b90  {abs(plant_in90_ff) * 1e-15}

* ------------------------------------------------------------------------------
* On-resistance and hold step
* ------------------------------------------------------------------------------
.control
set num_threads = 1

* lower band, 0 to VDD/4
dc vin 0 $&band $&vstep
let ron     = vacross / -i(vr)
let ron_max = vecmax(ron)
let vin_max = vecmax((ron ge ron_max) * v(ron_a))

* upper band, 3 VDD/4 to VDD
let vfrom = vtop - band
dc vin $&vfrom $&vtop $&vstep
let ron     = vacross / -i(vr)
let ron_max = vecmax(ron)
let vin_max = vecmax((ron ge ron_max) * v(ron_a))

* Each sampled side is read against its own input, so that the step keeps all
* its digits in the measures' printed values.
tran 1p $&tstop 0 2p
let tend = tstart + tedge + tsettle
let dv10 = v(b10) - v(a10)
let dv25 = v(b25) - v(a25)
let dv75 = v(b75) - v(a75)
let dv90 = v(b90) - v(a90)
meas tran dv10_start find dv10 at=$&tstart
meas tran dv25_start find dv25 at=$&tstart
meas tran dv75_start find dv75 at=$&tstart
meas tran dv90_start find dv90 at=$&tstart
meas tran dv10_end   find dv10 at=$&tend
meas tran dv25_end   find dv25 at=$&tend
meas tran dv75_end   find dv75 at=$&tend
meas tran dv90_end   find dv90 at=$&tend

let pedestal_in10_mv = 1e3 * (dv10_end - dv10_start)
let pedestal_in25_mv = 1e3 * (dv25_end - dv25_start)
let pedestal_in75_mv = 1e3 * (dv75_end - dv75_start)
let pedestal_in90_mv = 1e3 * (dv90_end - dv90_start)

* the step of largest magnitude, with its sign
let pedestal_mv     = pedestal_in10_mv
let pedestal_vin_mv = 1e3 * vtop / 10
if abs(pedestal_in25_mv) gt abs(pedestal_mv)
  let pedestal_mv     = pedestal_in25_mv
  let pedestal_vin_mv = 1e3 * vtop / 4
end
if abs(pedestal_in75_mv) gt abs(pedestal_mv)
  let pedestal_mv     = pedestal_in75_mv
  let pedestal_vin_mv = 1e3 * 3 * vtop / 4
end
if abs(pedestal_in90_mv) gt abs(pedestal_mv)
  let pedestal_mv     = pedestal_in90_mv
  let pedestal_vin_mv = 1e3 * 9 * vtop / 10
end

* the larger on-resistance of the two bands
let ron_low_ohm     = dc1.ron_max
let ron_high_ohm    = dc2.ron_max
let ron_low_vin_mv  = 1e3 * dc1.vin_max
let ron_high_vin_mv = 1e3 * dc2.vin_max
let ron_ohm         = ron_low_ohm
let ron_vin_mv      = ron_low_vin_mv
if ron_high_ohm gt ron_ohm
  let ron_ohm    = ron_high_ohm
  let ron_vin_mv = ron_high_vin_mv
end

print ron_ohm pedestal_mv
print ron_vin_mv pedestal_vin_mv
print ron_low_ohm ron_high_ohm ron_low_vin_mv ron_high_vin_mv
print pedestal_in10_mv pedestal_in25_mv pedestal_in75_mv pedestal_in90_mv
.endc

.end
