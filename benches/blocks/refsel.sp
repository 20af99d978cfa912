felt_refsel block bench: on resistance of each gate at 0.75 V and 1.25 V, charge moved into the ladder taps on SEL edges
.param vdd=1.8
VDD vd 0 {vdd}
* Ron: Y forced 1 mV above the tap, A and B at the same level, current read in VYn
VSL sl 0 0
VSH sh 0 {vdd}
VA1 a1 0 0.75
VY1 y1 0 0.751
X1 vd 0 sl a1 a1 y1 felt_refsel
VA2 a2 0 1.25
VY2 y2 0 1.251
X2 vd 0 sl a2 a2 y2 felt_refsel
VA3 a3 0 0.75
VY3 y3 0 0.751
X3 vd 0 sh a3 a3 y3 felt_refsel
VA4 a4 0 1.25
VY4 y4 0 1.251
X4 vd 0 sh a4 a4 y4 felt_refsel
* charge (q_inj_fc leaves out the 100 fF x 0.5 V = 50 fC that Y's load must draw from B on the rise and return to A on the fall): taps VSTART 0.75 V and VSTOP 1.25 V behind 10 kOhm with 5 pF each, Y loaded by 100 fF (comparator gate)
VSEL sel 0 PWL(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
VTA ta 0 0.75
VTB tb 0 1.25
RA ta a 10k
RB tb b 10k
CA a 0 5p
CB b 0 5p
XQ vd 0 sel a b y felt_refsel
CY y 0 100f
.control
op
let ron_a_lo = 1e-3 / abs(i(VY1))
let ron_a_hi = 1e-3 / abs(i(VY2))
let ron_b_lo = 1e-3 / abs(i(VY3))
let ron_b_hi = 1e-3 / abs(i(VY4))
let ron_max = max(max(ron_a_lo, ron_a_hi), max(ron_b_lo, ron_b_hi))
echo "ron_a_lo_ohm = $&ron_a_lo"
echo "ron_a_hi_ohm = $&ron_a_hi"
echo "ron_b_lo_ohm = $&ron_b_lo"
echo "ron_b_hi_ohm = $&ron_b_hi"
echo "ron_max_ohm = $&ron_max"
save v(a) v(b) v(y) v(sel) i(VTA) i(VTB) i(VDD)
tran 0.05n 5u
* charge into each tap = integral of the current that the 10 kOhm returns to the source afterwards
let ia = (v(a) - 0.75) / 10k
let ib = (v(b) - 1.25) / 10k
meas tran qa_r integ ia from=0.95u to=2.9u
meas tran qb_r integ ib from=0.95u to=2.9u
meas tran qa_f integ ia from=2.95u to=4.9u
meas tran qb_f integ ib from=2.95u to=4.9u
meas tran dva_max max v(a) from=0.95u to=4.9u
meas tran dva_min min v(a) from=0.95u to=4.9u
meas tran dvb_max max v(b) from=0.95u to=4.9u
meas tran dvb_min min v(b) from=0.95u to=4.9u
meas tran ty_r when v(y)=1.24 rise=1
meas tran ty_f when v(y)=0.76 fall=1
let q_a_rise_fc = qa_r * 1e15
let q_b_rise_fc = qb_r * 1e15
let q_a_fall_fc = qa_f * 1e15
let q_b_fall_fc = qb_f * 1e15
let q_fc = max(max(abs(q_a_rise_fc), abs(q_b_rise_fc)), max(abs(q_a_fall_fc), abs(q_b_fall_fc)))
let dv_tap_mv = 1e3 * max(max(abs(dva_max - 0.75), abs(dva_min - 0.75)), max(abs(dvb_max - 1.25), abs(dvb_min - 1.25)))
let ysettle_r_ns = (ty_r - 1e-6) * 1e9
let ysettle_f_ns = (ty_f - 3e-6) * 1e9
echo "q_a_rise_fc = $&q_a_rise_fc"
echo "q_b_rise_fc = $&q_b_rise_fc"
echo "q_a_fall_fc = $&q_a_fall_fc"
echo "q_b_fall_fc = $&q_b_fall_fc"
let q_inj_fc = max(max(abs(q_a_rise_fc), abs(q_b_rise_fc + 50)), max(abs(q_a_fall_fc - 50), abs(q_b_fall_fc)))
echo "q_fc = $&q_fc"
echo "q_inj_fc = $&q_inj_fc"
echo "dv_tap_mv = $&dv_tap_mv"
echo "y_settle_rise_ns = $&ysettle_r_ns"
echo "y_settle_fall_ns = $&ysettle_f_ns"
.endc
.end
