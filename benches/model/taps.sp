felt model: release delay of the reset switch from RST falling to its NMOS gate falling, DLY = 0 to 3
.include header.spice
.include cells.spice

* CONDITIONS
* The deck sets its own temperature and supply after the header: 27 C and 1.8 V here,
* then each extreme of -40 and 105 C with 1.62 and 1.98 V in the loop below.
.temp 27
.param vdd=1.8

Vdd vdda 0 {vdd}
Vhi dhi 0 {vdd}
Vsum sum 0 0.7

* RST falls at 20 ns with 100 ps edges; each copy holds its own DLY code, B behind 10 kOhm and 1 pF.
Vrst rst 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
X0 vdda 0 rst 0 0 sum b0 felt_rst
X1 vdda 0 rst 0 dhi sum b1 felt_rst
X2 vdda 0 rst dhi 0 sum b2 felt_rst
X3 vdda 0 rst dhi dhi sum b3 felt_rst
Rb0 b0 sum 10k
Rb1 b1 sum 10k
Rb2 b2 sum 10k
Rb3 b3 sum 10k
Cb0 b0 0 1p
Cb1 b1 0 1p
Cb2 b2 0 1p
Cb3 b3 0 1p

.control
foreach tc 27 -40 105
  foreach vc 1.8 1.62 1.98
    let nominal = ($tc eq 27) and ($vc eq 1.8)
    let extreme = ($tc ne 27) and ($vc ne 1.8)
    if nominal or extreme
      alterparam vdd = $vc
      reset
      option temp = $tc
      save v(rst) v(x0.gn) v(x1.gn) v(x2.gn) v(x3.gn)
      tran 20p 34n
      let vh = $vc / 2
      meas tran d0 trig v(rst) val=$&vh fall=1 targ v(x0.gn) val=$&vh fall=1
      meas tran d1 trig v(rst) val=$&vh fall=1 targ v(x1.gn) val=$&vh fall=1
      meas tran d2 trig v(rst) val=$&vh fall=1 targ v(x2.gn) val=$&vh fall=1
      meas tran d3 trig v(rst) val=$&vh fall=1 targ v(x3.gn) val=$&vh fall=1
      let tap0 = d0 * 1e9
      let tap1 = d1 * 1e9
      let tap2 = d2 * 1e9
      let tap3 = d3 * 1e9
      echo "at $tc $vc rst_tap0_ns = $&tap0"
      echo "at $tc $vc rst_tap1_ns = $&tap1"
      echo "at $tc $vc rst_tap2_ns = $&tap2"
      echo "at $tc $vc rst_tap3_ns = $&tap3"
      delete all
    end
  end
end
.endc
.end
