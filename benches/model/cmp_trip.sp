felt model: comparator trip points and hysteresis at INN = 0.75 V and 1.25 V
.include header.spice
.include cells.spice

* CONDITIONS
* The deck sets its own temperature and supply after the header: 27 C and 1.8 V here,
* then each extreme of -40 and 105 C with 1.62 and 1.98 V in the loop below.
.temp 27
.param vdd=1.8

VDD vd 0 {vdd}
XBIAS vd 0 PB NB felt_bias
EH hv 0 vd 0 0.5
VNL innl 0 0.75
VNH innh 0 1.25

* TRIANGLE
* 2 mV/us from INN - 15 mV to INN + 15 mV and back.
VTL itl 0 PWL(0 0.735 1u 0.735 16u 0.765 31u 0.735)
VTH ith 0 PWL(0 1.235 1u 1.235 16u 1.265 31u 1.235)
XTL vd 0 PB NB itl innl otl felt_cmp
XTH vd 0 PB NB ith innh oth felt_cmp

* controller input on every output; each starts low
CTL otl 0 5f
CTH oth 0 5f
.nodeset v(otl)=0 v(oth)=0

.control
foreach tc 27 -40 105
  foreach vc 1.8 1.62 1.98
    let nominal = ($tc eq 27) and ($vc eq 1.8)
    let extreme = ($tc ne 27) and ($vc ne 1.8)
    if nominal or extreme
      alterparam vdd = $vc
      reset
      option temp = $tc
      save v(hv) v(itl) v(ith) v(otl) v(oth)
      tran 10n 31u
      meas tran vup_l find v(itl) when v(otl)=v(hv) rise=1
      meas tran vdn_l find v(itl) when v(otl)=v(hv) fall=1
      meas tran vup_h find v(ith) when v(oth)=v(hv) rise=1
      meas tran vdn_h find v(ith) when v(oth)=v(hv) fall=1
      let up_lo = (vup_l - 0.75) * 1000
      let dn_lo = (vdn_l - 0.75) * 1000
      let up_hi = (vup_h - 1.25) * 1000
      let dn_hi = (vdn_h - 1.25) * 1000
      echo "at $tc $vc cmp_trip_up_lo_mv = $&up_lo"
      echo "at $tc $vc cmp_trip_dn_lo_mv = $&dn_lo"
      echo "at $tc $vc cmp_trip_up_hi_mv = $&up_hi"
      echo "at $tc $vc cmp_trip_dn_hi_mv = $&dn_hi"
      delete all
    end
  end
end
.endc
.end
