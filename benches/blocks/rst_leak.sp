felt_rst leakage into A with the switch open, and Ron with it closed
.param vdd=1.8
.param vb=0.75 vr=0
Vdd vdda 0 {vdd}
Vrst rst 0 {vr*vdd}
Vd1 d1 0 0
Vd0 d0 0 0
Va a 0 0.7
Vb b 0 {vb}
XDUT vdda 0 rst d1 d0 a b felt_rst
.control
set wr_singlescale
let lmax = 0
foreach vbv 0.75 1.25
  alterparam vb = $vbv
  alterparam vr = 0
  reset
  op
  let il = abs(i(va))*1e12
  echo "case vb $vbv ileak_case_pa = $&il  gn = $&v(xdut.gn) gp = $&v(xdut.gp)"
  if il > lmax
    let lmax = il
  end
end
echo "ileak_pa = $&lmax"
alterparam vb = 0.701
alterparam vr = 1
reset
op
let ron = 1e-3/abs(i(vb))
echo "ron_ohm = $&ron"
.endc
.end
