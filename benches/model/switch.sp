felt model: reset switch leakage into the summing node with the switch open, and its on resistance
.include header.spice
.include cells.spice

* CONDITIONS
* The deck sets its own temperature and supply after the header: 27 C and 1.8 V here,
* then each extreme of -40 and 105 C with 1.62 and 1.98 V in the loop below.
.temp 27
.param vdd=1.8

Vdd vdda 0 {vdd}
Vopen ropen 0 0
Vclosed rclosed 0 {vdd}

* LEAKAGE
* A on the summing node at 0.7 V, B on OUT at either end of its swing. Current from the
* switch into A flows on into VALO and VAHI, so it reads positive.
VALO alo 0 0.7
VBLO blo 0 0.75
XLO vdda 0 ropen 0 0 alo blo felt_rst
VAHI ahi 0 0.7
VBHI bhi 0 1.25
XHI vdda 0 ropen 0 0 ahi bhi felt_rst

* ON RESISTANCE
VAON aon 0 0.7
VBON bon 0 0.701
XON vdda 0 rclosed 0 0 aon bon felt_rst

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
      let leak_lo = i(VALO) * 1e12
      let leak_hi = i(VAHI) * 1e12
      let ron = 1e-3 / abs(i(VAON))
      echo "at $tc $vc rst_leak_lo_pa = $&leak_lo"
      echo "at $tc $vc rst_leak_hi_pa = $&leak_hi"
      echo "at $tc $vc rst_ron_ohm = $&ron"
    end
  end
end
.endc
.end
