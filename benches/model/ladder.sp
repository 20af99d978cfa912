felt model: ladder taps from VREF 1.25 V through 1 kOhm, at 27 C and 1.8 V and at the four extremes
.include header.spice
.include cells.spice

* CONDITIONS
* The deck sets its own temperature and supply after the header: 27 C and 1.8 V here,
* then each extreme of -40 and 105 C with 1.62 and 1.98 V in the loop below.
.temp 27
.param vdd=1.8

VR VR 0 1.25
RS VR VREF 1k
XL VREF 0 VSTOP VSTART VG VSR felt_ladder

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
      echo "at $tc $vc vstop = $&v(VSTOP)"
      echo "at $tc $vc vstart = $&v(VSTART)"
      echo "at $tc $vc vg = $&v(VG)"
      echo "at $tc $vc vsr = $&v(VSR)"
    end
  end
end
.endc
.end
