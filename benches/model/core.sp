felt model: drawn core on a 100 kOhm ramp, integrating capacitance, lag, reset settling and the comparator in place
.include header.spice
.include cells.spice

* CONDITIONS
* The deck sets its own temperature and supply after the header: 27 C and 1.8 V here,
* then each extreme of -40 and 105 C with 1.62 and 1.98 V in the loop below.
.temp 27
.param vdd=1.8

Vdd VDDA 0 {vdd}
XBIAS VDDA 0 PB NB felt_bias
VVG VG 0 0.7
VSTA VSTART 0 0.75
VSTO VSTOP 0 1.25

* SENSOR
* 100 kOhm with 10 pF on its summing-node pin, driven at VSR = 0.2 V.
VDRV DRV 0 0.2
RSNS SNS DRV 100k
CSNS SNS 0 10p

XCORE VDDA 0 PB NB VG SNS SNS OUT VSTART VSTOP RST 0 0 SEL CMP felt_core
CCMP CMP 0 5f

* SEQUENCE
* Release at 300 ns, VSTOP selected at 650 ns, reset and VSTART again at 1.85 us, after the
* stop crossing (about 1.6 us with the high capacitor corner).
Vrst RST 0 pwl(0 {vdd} 300n {vdd} 301n 0 1.85u 0 1.851u {vdd})
Vsel SEL 0 pwl(0 0 650n 0 651n {vdd} 1.85u {vdd} 1.851u 0)

.control
set wr_singlescale
foreach tc 27 -40 105
  foreach vc 1.8 1.62 1.98
    let nominal = ($tc eq 27) and ($vc eq 1.8)
    let extreme = ($tc ne 27) and ($vc ne 1.8)
    if nominal or extreme
      alterparam vdd = $vc
      reset
      option temp = $tc
      save v(OUT) v(SNS) v(CMP)
      tran 1n 2.45u
      let vh = $vc / 2
      let isns = (v(SNS) - 0.2) / 100k
      let verr = 0.7 - v(SNS)
      meas tran vsns_rst avg v(SNS) from=200n to=300n
      meas tran vout_rst avg v(OUT) from=200n to=300n
      meas tran t08 when v(OUT)=0.8 rise=1
      meas tran t12 when v(OUT)=1.2 rise=1
      meas tran sns08 find v(SNS) at=t08
      meas tran sns12 find v(SNS) at=t12
      meas tran charge integ isns from=t08 to=t12
      meas tran verr_ramp avg verr from=t08 to=t12
      meas tran tstart when v(OUT)=0.75 rise=1
      meas tran tstop when v(OUT)=1.25 rise=1
      meas tran cstart when v(CMP)=vh rise=1
      meas tran csel when v(CMP)=vh fall=1
      meas tran cstop when v(CMP)=vh rise=2
      meas tran creset when v(CMP)=vh fall=2
      meas tran vout_pk find v(OUT) at=1.85u
      meas tran vout_end avg v(OUT) from=2.4u to=2.45u
      let cint = charge / (0.4 - (sns12 - sns08)) * 1e12
      let slope = 0.4 / (t12 - t08)
      let vos = (vsns_rst - 0.7) * 1000
      let lag = (verr_ramp + vos / 1000) / slope * 1e9
      echo "at $tc $vc core_cint_pf = $&cint"
      echo "at $tc $vc core_vos_mv = $&vos"
      echo "at $tc $vc core_lag_ns = $&lag"
      let pedestal = (vout_rst - vsns_rst) * 1000
      echo "at $tc $vc core_pedestal_mv = $&pedestal"
      let dly_start = (cstart - tstart) * 1e9
      let dly_stop = (cstop - tstop) * 1e9
      let sel_fall = (csel - 651n) * 1e9
      let reset_fall = (creset - 1.851u) * 1e9
      echo "at $tc $vc core_cmp_start_ns = $&dly_start"
      echo "at $tc $vc core_cmp_stop_ns = $&dly_stop"
      echo "at $tc $vc core_sel_fall_ns = $&sel_fall"
      echo "at $tc $vc core_reset_fall_ns = $&reset_fall"
      echo "at $tc $vc core_out_peak_v = $&vout_pk"
      echo "at $tc $vc core_out_reset_v = $&vout_end"
      let settle = abs(v(OUT) - vout_end)
      meas tran tsettle when settle=1m cross=last
      let settle_ns = (tsettle - 1.851u) * 1e9
      echo "at $tc $vc core_settle_ns = $&settle_ns"
      delete all
    end
  end
end
.endc
.end
