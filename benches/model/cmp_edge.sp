felt model: comparator delay at INN = 0.75 V and 1.25 V on rising and falling 0.5 V/us ramps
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
* From 50 mV beyond INN at 20 ns, crossing INN at 120 ns.
VRL irl 0 PWL(0 0.70 20n 0.70 320n 0.85)
VRH irh 0 PWL(0 1.20 20n 1.20 320n 1.35)
VFL ifl 0 PWL(0 0.80 20n 0.80 320n 0.65)
VFH ifh 0 PWL(0 1.30 20n 1.30 320n 1.15)
XRL vd 0 PB NB irl innl orl felt_cmp
XRH vd 0 PB NB irh innh orh felt_cmp
XFL vd 0 PB NB ifl innl ofl felt_cmp
XFH vd 0 PB NB ifh innh ofh felt_cmp

* controller input on every output; each starts on the side its input gives
CRL orl 0 5f
CRH orh 0 5f
CFL ofl 0 5f
CFH ofh 0 5f
.nodeset v(orl)=0 v(orh)=0 v(ofl)={vdd} v(ofh)={vdd}

.control
foreach tc 27 -40 105
  foreach vc 1.8 1.62 1.98
    let nominal = ($tc eq 27) and ($vc eq 1.8)
    let extreme = ($tc ne 27) and ($vc ne 1.8)
    if nominal or extreme
      alterparam vdd = $vc
      reset
      option temp = $tc
      save v(hv) v(orl) v(orh) v(ofl) v(ofh)
      tran 0.05n 0.2u
      meas tran trl when v(orl)=v(hv) rise=1
      meas tran trh when v(orh)=v(hv) rise=1
      meas tran tfl when v(ofl)=v(hv) fall=1
      meas tran tfh when v(ofh)=v(hv) fall=1
      let rise_lo = (trl - 120n) * 1e9
      let rise_hi = (trh - 120n) * 1e9
      let fall_lo = (tfl - 120n) * 1e9
      let fall_hi = (tfh - 120n) * 1e9
      echo "at $tc $vc cmp_rise_500_lo_ns = $&rise_lo"
      echo "at $tc $vc cmp_rise_500_hi_ns = $&rise_hi"
      echo "at $tc $vc cmp_fall_500_lo_ns = $&fall_lo"
      echo "at $tc $vc cmp_fall_500_hi_ns = $&fall_hi"
      delete all
    end
  end
end
.endc
.end
