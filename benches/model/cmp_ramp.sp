felt model: comparator delay at INN = 0.75 V and 1.25 V on rising 50 mV/us and 2.5 mV/us ramps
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

* RAMPS
* 50 mV/us from INN - 10 mV crosses INN at 300 ns, 2.5 mV/us from INN - 5 mV at 2.1 us.
VML iml 0 PWL(0 0.74 100n 0.74 600n 0.765)
VMH imh 0 PWL(0 1.24 100n 1.24 600n 1.265)
VSL isl 0 PWL(0 0.745 100n 0.745 6.1u 0.760)
VSH ish 0 PWL(0 1.245 100n 1.245 6.1u 1.260)
XML vd 0 PB NB iml innl oml felt_cmp
XMH vd 0 PB NB imh innh omh felt_cmp
XSL vd 0 PB NB isl innl osl felt_cmp
XSH vd 0 PB NB ish innh osh felt_cmp

* controller input on every output; each starts low
CML oml 0 5f
CMH omh 0 5f
CSL osl 0 5f
CSH osh 0 5f
.nodeset v(oml)=0 v(omh)=0 v(osl)=0 v(osh)=0

.control
foreach tc 27 -40 105
  foreach vc 1.8 1.62 1.98
    let nominal = ($tc eq 27) and ($vc eq 1.8)
    let extreme = ($tc ne 27) and ($vc ne 1.8)
    if nominal or extreme
      alterparam vdd = $vc
      reset
      option temp = $tc
      save v(hv) v(oml) v(omh) v(osl) v(osh)
      tran 2n 4.5u
      meas tran tml when v(oml)=v(hv) rise=1
      meas tran tmh when v(omh)=v(hv) rise=1
      meas tran tsl when v(osl)=v(hv) rise=1
      meas tran tsh when v(osh)=v(hv) rise=1
      let mid_lo = (tml - 300n) * 1e9
      let mid_hi = (tmh - 300n) * 1e9
      let slow_lo = (tsl - 2.1u) * 1e9
      let slow_hi = (tsh - 2.1u) * 1e9
      echo "at $tc $vc cmp_rise_50_lo_ns = $&mid_lo"
      echo "at $tc $vc cmp_rise_50_hi_ns = $&mid_hi"
      echo "at $tc $vc cmp_rise_2.5_lo_ns = $&slow_lo"
      echo "at $tc $vc cmp_rise_2.5_hi_ns = $&slow_hi"
      delete all
    end
  end
end
.endc
.end
