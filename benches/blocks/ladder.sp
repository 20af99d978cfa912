felt_ladder taps and ratio, VREF 1.25 V through 1 kOhm
.param vdd=1.8
VR VR 0 1.25
RS VR VREF 1k
XL VREF 0 VSTOP VSTART VG VSR felt_ladder
.control
save v(VREF) v(VSTOP) v(VSTART) v(VG) v(VSR) i(VR)
op
let vstop = v(VSTOP)
let vstart = v(VSTART)
let vg = v(VG)
let vsr = v(VSR)
let ratio = (vstop - vstart)/(vg - vsr)
let iref_ua = abs(i(VR))*1e6
let runit_kohm = (vstop/25)/(iref_ua*1e-6)/1000
echo "vstop = $&vstop"
echo "vstart = $&vstart"
echo "vg = $&vg"
echo "vsr = $&vsr"
echo "ratio = $&ratio"
let ratio_err_ppm = abs(ratio - 1)*1e6
echo "ratio_err_ppm = $&ratio_err_ppm"
echo "iref_ua = $&iref_ua"
echo "runit_kohm = $&runit_kohm"
.endc
.end
