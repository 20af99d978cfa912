felt_rst release delay: RST falling to the switch NMOS gate falling, DLY = 0..3
.param vdd=1.8
.param s1=0 s0=0
Vdd vdda 0 {vdd}
Vrst rst 0 pwl(0 0 5n 0 5.1n {vdd} 40n {vdd} 40.1n 0)
Vd1 d1 0 {s1*vdd}
Vd0 d0 0 {s0*vdd}
Va a 0 0.7
Rb b a 10k
Cb b 0 1p
XDUT vdda 0 rst d1 d0 a b felt_rst
.save v(vdda) v(rst) v(xdut.gn) v(xdut.gp)
.control
set wr_singlescale
let dl = vector(4)

foreach code 0 1 2 3
  if $code = 0
    alterparam s1 = 0
    alterparam s0 = 0
  end
  if $code = 1
    alterparam s1 = 0
    alterparam s0 = 1
  end
  if $code = 2
    alterparam s1 = 1
    alterparam s0 = 0
  end
  if $code = 3
    alterparam s1 = 1
    alterparam s0 = 1
  end
  reset
  tran 10p 70n
  let vh = 0.5*v(vdda)[0]
  let d = -1
  meas tran d trig v(rst) val=$&vh fall=1 targ v(xdut.gn) val=$&vh fall=1
  let dn = d*1e9
  let dl[$code] = dn
end
let tap = (dl[3] - dl[0])/3
echo "tap_ns = $&tap"
let s1n = dl[1] - dl[0]
let s2n = dl[2] - dl[1]
let s3n = dl[3] - dl[2]
let dd = dl[0]
echo "dly0_ns = $&dd"
let dd = dl[1]
echo "dly1_ns = $&dd"
let dd = dl[2]
echo "dly2_ns = $&dd"
let dd = dl[3]
echo "dly3_ns = $&dd"
echo "step1_ns = $&s1n"
echo "step2_ns = $&s2n"
echo "step3_ns = $&s3n"
* Release phases over one 20 ns clock: the taps after the rising edge, then after the
* falling edge 10 ns later. The widest gap between neighbours is the phase step.
let gap = 10 - (dl[3] - dl[0])
let phase_gap_ns = s1n
if s2n > phase_gap_ns
  let phase_gap_ns = s2n
end
if s3n > phase_gap_ns
  let phase_gap_ns = s3n
end
if gap > phase_gap_ns
  let phase_gap_ns = gap
end
echo "phase_gap_ns = $&phase_gap_ns"
.endc
.end
