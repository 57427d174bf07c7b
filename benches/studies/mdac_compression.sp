* mdac_compression: behavioural study of issue 4 case 1 (output compression vs. static MDAC error)
* ==============================================================================
* mdac_compression.sp
* Behavioural study of MDAC output compression
* ==============================================================================
*
* A study deck, not a block bench: the OTA is an ideal behavioural model (G, R, C and B sources) and
* nothing here is signed off. It asks one question: can an OTA meet the dc_gain (>= 50 dB), swing
* (>= 0.7 V) and settling (<= 45 ns) rows of the specification and still leave a large static error
* in the gain-of-2 MDAC, which only mdac.gain_err_pct (a printed figure, gating nothing) shows?
*
* The behavioural OTA, fully differential, one pole:
*   w  = a0 * (v(inp) - v(inn)) / (1 + s / (2 pi fp)),  fp = gbw / a0      (linear internal node)
*   yd = v(outp) - v(outn) = vs * f(w / vs),  output common mode held at vcm (ideal)
* so the incremental gain is d(yd)/d(vd) = a0 * f'(w / vs), a0 at yd = 0, and yd is limited to +/-vs.
* Four shapes f, each with a0 = 52 dB at zero output:
*   lin     f(x) = x                          no compression: checks the deck against 1/(1 + a0 beta)
*   tanh    f(x) = tanh(x)                    soft; f' = 1 - (yd/vs)^2 = 1/2 at yd = vs/sqrt(2)
*   hard    f(x) = x / (1 + |x|^p)^(1/p)      hard knee, p = 20; f' = (1 + |x|^p)^(-(p+1)/p)
*   hard40  the hard shape with its 6 dB point at +/-0.40 V (a swing of 0.80 V, the issue's alternative)
* vs is chosen so that the incremental gain is 6 dB down (f' = 1/2) at yd = +/-y6:
*   tanh: vs = y6 * sqrt(2)
*   hard: x6 = (2^(p/(p+1)) - 1)^(1/p) and yd6/vs = x6 / 2^(1/(p+1)), so vs = y6 * 2^(1/(p+1)) / x6
*
* The MDAC is the specification's settling row: gain of 2, 1.5 bit, C_S = C_F = 0.5 pF per side,
* 1 pF load per side, D = 0, +0.2 V or -0.2 V differential sampled, amplify phase of 500 ns.
* C_IN per OTA input sets beta = C_F / (C_S + C_F + C_IN) = 0.43, the figure of the design review
* (DR-3). Sample phase: inputs of the OTA to VCMI, outputs left free (with no offset the behavioural
* OTA then waits at zero differential output). Switches are ideal (sw model).
*
* Printed per shape: settle time per the specification (from the amplify edge at its 50 % point
* until yd stays within 0.8 mV of its own value at the end of the 500 ns phase), the final output,
* the gain error against the ideal 2 * vd, both signs; and from a DC sweep of the open-loop model,
* the dc gain at zero output and the swing (differential output range, peak to peak, where the
* incremental gain is within 6 dB of its peak).
*
* Run in a scratch folder:  OMP_NUM_THREADS=1 ngspice -b mdac_compression.sp

.param vdd = 1.0
.param pi = 3.141592653589793
.param vcm = {vdd / 2}            $ output common mode, VDD/2 (specification)
.param vcmi = 0.5                 $ OTA input common mode; the design's VCMI is not chosen yet
.param a0_db = 52                 $ issue 4 case 1: 52 dB at zero output
.param a0 = {pow(10, a0_db / 20)}
.param gbw = 300e6                $ a few hundred MHz: tau = 1/(2 pi gbw beta) = 1.2 ns
.param p = 20                     $ knee order of the hard shape
.param y6 = 0.36                  $ issue 4 case 1: 6 dB point at +/-0.36 V, swing 0.72 V
.param y6_alt = 0.40              $ the issue's alternative: swing raised to 0.80 V
.param cs = 0.5p cf = 0.5p cl = 1p  $ settling row of the specification
.param beta_t = 0.43              $ design review DR-3
.param cin = {cf / beta_t - cs - cf}
.param vd = 0.2                   $ sampled differential input, D = 0, output step 0.4 V
.param vs_tanh = {y6 * sqrt(2)}
.param vs_hard = {y6 * pow(2, 1 / (p + 1)) / pow(pow(2, p / (p + 1)) - 1, 1 / p)}
.param vs_hard40 = {y6_alt * pow(2, 1 / (p + 1)) / pow(pow(2, p / (p + 1)) - 1, 1 / p)}

* --- behavioural OTAs: the same pole and input capacitance, four output shapes
.subckt ota_lin inp inn outp outn
Cip inp 0 {cin}
Cin inn 0 {cin}
Gw 0 w inp inn 1
Rw w 0 {a0}
Cw w 0 {1 / (2 * pi * gbw)}
Bp outp 0 V = {vcm} + 0.5 * v(w)
Bn outn 0 V = {vcm} - 0.5 * v(w)
.ends

.subckt ota_tanh inp inn outp outn
Cip inp 0 {cin}
Cin inn 0 {cin}
Gw 0 w inp inn 1
Rw w 0 {a0}
Cw w 0 {1 / (2 * pi * gbw)}
By y 0 V = {vs_tanh} * tanh(v(w) / {vs_tanh})
Bp outp 0 V = {vcm} + 0.5 * v(y)
Bn outn 0 V = {vcm} - 0.5 * v(y)
.ends

.subckt ota_hard inp inn outp outn params: vs = 0.37
Cip inp 0 {cin}
Cin inn 0 {cin}
Gw 0 w inp inn 1
Rw w 0 {a0}
Cw w 0 {1 / (2 * pi * gbw)}
By y 0 V = v(w) / pow(1 + pow(abs(v(w) / {vs}), {p}), {1 / p})
Bp outp 0 V = {vcm} + 0.5 * v(y)
Bn outn 0 V = {vcm} - 0.5 * v(y)
.ends

* --- the MDAC network around one OTA: the p side samples ip and its summing node sp drives the
* OTA's inverting input, so that C_F flipped to outp closes negative feedback
.subckt mdac sp sn outp outn phi1 phi2 params: vdiff = 0.2
Vip ip 0 {vcm + vdiff / 2}
Vim im 0 {vcm - vdiff / 2}
Vref ref 0 {vcm}
Vcmi cmi 0 {vcmi}
S1p ip asp phi1 0 swm
S2p ip afp phi1 0 swm
S3p sp cmi phi1 0 swm
S4p asp ref phi2 0 swm
S5p afp outp phi2 0 swm
CSp asp sp {cs}
CFp afp sp {cf}
S1n im asn phi1 0 swm
S2n im afn phi1 0 swm
S3n sn cmi phi1 0 swm
S4n asn ref phi2 0 swm
S5n afn outn phi2 0 swm
CSn asn sn {cs}
CFn afn sn {cf}
CLp outp 0 {cl}
CLn outn 0 {cl}
.ends

.model swm sw vt = 0.5 vh = 0 ron = 10 roff = 1e12

* sample phase to 100 ns; amplify edge at 101 ns (50 % point 101.05 ns), amplify to 601.05 ns
Vphi1 phi1 0 PULSE(1 0 100n 0.1n 0.1n 1u 2u)
Vphi2 phi2 0 PULSE(0 1 101n 0.1n 0.1n 1u 2u)

Xm_lin_pos sp1 sn1 op_lin_pos on_lin_pos phi1 phi2 mdac vdiff = {vd}
Xa_lin_pos sn1 sp1 op_lin_pos on_lin_pos ota_lin
Xm_lin_neg sp2 sn2 op_lin_neg on_lin_neg phi1 phi2 mdac vdiff = {-vd}
Xa_lin_neg sn2 sp2 op_lin_neg on_lin_neg ota_lin
Xm_tanh_pos sp3 sn3 op_tanh_pos on_tanh_pos phi1 phi2 mdac vdiff = {vd}
Xa_tanh_pos sn3 sp3 op_tanh_pos on_tanh_pos ota_tanh
Xm_tanh_neg sp4 sn4 op_tanh_neg on_tanh_neg phi1 phi2 mdac vdiff = {-vd}
Xa_tanh_neg sn4 sp4 op_tanh_neg on_tanh_neg ota_tanh
Xm_hard_pos sp5 sn5 op_hard_pos on_hard_pos phi1 phi2 mdac vdiff = {vd}
Xa_hard_pos sn5 sp5 op_hard_pos on_hard_pos ota_hard vs = {vs_hard}
Xm_hard_neg sp6 sn6 op_hard_neg on_hard_neg phi1 phi2 mdac vdiff = {-vd}
Xa_hard_neg sn6 sp6 op_hard_neg on_hard_neg ota_hard vs = {vs_hard}
Xm_hard40_pos sp7 sn7 op_hard40_pos on_hard40_pos phi1 phi2 mdac vdiff = {vd}
Xa_hard40_pos sn7 sp7 op_hard40_pos on_hard40_pos ota_hard vs = {vs_hard40}
Xm_hard40_neg sp8 sn8 op_hard40_neg on_hard40_neg phi1 phi2 mdac vdiff = {-vd}
Xa_hard40_neg sn8 sp8 op_hard40_neg on_hard40_neg ota_hard vs = {vs_hard40}

* --- open loop, for the DC sweep: inp = VCMI + vdol, inn = VCMI
Vcmi_ol cmo 0 {vcmi}
Vdol ipo cmo 0
Xo_lin ipo cmo qp_lin qn_lin ota_lin
Xo_tanh ipo cmo qp_tanh qn_tanh ota_tanh
Xo_hard ipo cmo qp_hard qn_hard ota_hard vs = {vs_hard}
Xo_hard40 ipo cmo qp_hard40 qn_hard40 ota_hard vs = {vs_hard40}

* parameters the .control block reads
.csparam vd_cs = {vd}
.csparam cs_cs = {cs}
.csparam cf_cs = {cf}

* the 0.8 mV band is 0.2 % of 0.4 V: keep the solver's error well under it
.options reltol = 1e-6 abstol = 1e-15 vntol = 1e-9 chgtol = 1e-20 noinit

.control
set num_threads = 1
set noaskquit

* beta and the linear references, from the deck's own parameters (a second method for the deck)
let cin = @c.xa_lin_pos.cip[capacitance]
let beta = cf_cs / (cs_cs + cf_cs + cin)
let cin_pf = cin * 1e12
let a52 = 10^(52 / 20)
let a50 = 10^(50 / 20)
let err_52db = 100 / (1 + a52 * beta)
let err_50db = 100 / (1 + a50 * beta)
let err_50db_first_order = 100 / (a50 * beta)
echo "study.cin_pf = $&cin_pf"
echo "study.beta = $&beta"
echo "hand.gain_err_pct_52db = $&err_52db"
echo "hand.gain_err_pct_50db = $&err_50db"
echo "hand.gain_err_pct_50db_first_order = $&err_50db_first_order"

* ---------- open loop: dc gain at zero output and swing within 6 dB of the peak gain
dc Vdol -3m 3m 0.25u
foreach m lin tanh hard hard40
  let y = v(qp_$m) - v(qn_$m)
  let g = deriv(y)
  let gpk = vecmax(g)
  let gn = g / gpk
  meas dc g0 find g at = 0
  let dc_gain_db = db(g0)
  let peak_gain_db = db(gpk)
  echo "{$m}.dc_gain_db = $&dc_gain_db"
  echo "{$m}.peak_gain_db = $&peak_gain_db"
  if vecmin(gn) < 0.501187
    * 6 dB below the peak is 10^(-6/20) = 0.501187 of it
    meas dc y_lo find y when gn = 0.501187 rise = 1
    meas dc y_hi find y when gn = 0.501187 fall = 1
    let swing_vpp = y_hi - y_lo
    echo "{$m}.y6_neg_v = $&y_lo"
    echo "{$m}.y6_pos_v = $&y_hi"
    echo "{$m}.swing_vpp = $&swing_vpp"
  else
    echo "{$m}.swing_vpp: no 6 dB point inside the sweep (no compression)"
  end
end

* ---------- MDAC: settle time, final output and gain error, both signs
* amplify edge: phi2 at its 50 % point (101 ns + half of 0.1 ns); the phase ends 500 ns later
tran 10p 601.05n 0 20p
let t_edge = 101.05n
let y_ideal = 2 * vd_cs
foreach m lin tanh hard hard40
  let yp = v(op_{$m}_pos) - v(on_{$m}_pos)
  let yn = v(op_{$m}_neg) - v(on_{$m}_neg)
  meas tran yfin_p find yp at = 601.05n
  meas tran yfin_n find yn at = 601.05n
  let ep = abs(yp - yfin_p)
  let en = abs(yn - yfin_n)
  * the last time the error crosses the 0.8 mV band edge is the settle time; it holds from then on
  meas tran ts_p when ep = 0.8m cross = last from = 101.05n
  meas tran ts_n when en = 0.8m cross = last from = 101.05n
  let settle_ns_pos = (ts_p - t_edge) * 1e9
  let settle_ns_neg = (ts_n - t_edge) * 1e9
  let settle_ns = settle_ns_pos
  if settle_ns_neg > settle_ns_pos
    let settle_ns = settle_ns_neg
  end
  let gain_err_pct_pos = 100 * (1 - yfin_p / y_ideal)
  let gain_err_pct_neg = 100 * (1 - yfin_n / (-y_ideal))
  echo "{$m}.settle_ns_pos = $&settle_ns_pos"
  echo "{$m}.settle_ns_neg = $&settle_ns_neg"
  echo "{$m}.settle_ns = $&settle_ns"
  echo "{$m}.out_v_pos = $&yfin_p"
  echo "{$m}.out_v_neg = $&yfin_n"
  echo "{$m}.gain_err_pct_pos = $&gain_err_pct_pos"
  echo "{$m}.gain_err_pct_neg = $&gain_err_pct_neg"
  * what a row would gate: the worse magnitude of the two signs (a lone max must not pass by a negative value)
  let gain_err_pct = abs(gain_err_pct_pos)
  if abs(gain_err_pct_neg) > gain_err_pct
    let gain_err_pct = abs(gain_err_pct_neg)
  end
  echo "{$m}.gain_err_pct = $&gain_err_pct"
end
quit
.endc

.end
