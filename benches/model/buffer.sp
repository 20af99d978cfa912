felt model: sensor drive buffer output against VSR with 100 kOhm and 20 MOhm sensors
.include header.spice
.include cells.spice

* CONDITIONS
* The deck sets its own temperature and supply after the header: 27 C and 1.8 V here,
* then each extreme of -40 and 105 C with 1.62 and 1.98 V in the loop below.
.temp 27
.param vdd=1.8

VDD VDDA 0 {vdd}
XBIAS VDDA 0 PB NB felt_bias
VINP INP 0 0.2
VSG SG 0 0.7

* unity gain as in felt, the sensor current returning from the summing node at 0.7 V
X1 VDDA 0 PB NB INP OUT1 OUT1 felt_buf
CL1 OUT1 0 10p
RS1 OUT1 SG 100k
X2 VDDA 0 PB NB INP OUT2 OUT2 felt_buf
CL2 OUT2 0 10p
RS2 OUT2 SG 20meg

.control
foreach tc 27 -40 105
  foreach vc 1.8 1.62 1.98
    let nominal = ($tc eq 27) and ($vc eq 1.8)
    let extreme = ($tc ne 27) and ($vc ne 1.8)
    if nominal or extreme
      alterparam vdd = $vc
      reset
      option temp = $tc
      op
      let vos_100k = (v(OUT1) - v(INP)) * 1000
      let vos_20m = (v(OUT2) - v(INP)) * 1000
      echo "at $tc $vc buf_vos_100k_mv = $&vos_100k"
      echo "at $tc $vc buf_vos_20m_mv = $&vos_20m"
    end
  end
end
.endc
.end
