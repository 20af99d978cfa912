felt model: integrator OTA input offset at OUT 0.75 V and 1.25 V, with the sensor current of 100 kOhm and of 20 MOhm
.include header.spice
.include cells.spice

* CONDITIONS
* The deck sets its own temperature and supply after the header: 27 C and 1.8 V here,
* then each extreme of -40 and 105 C with 1.62 and 1.98 V in the loop below.
.temp 27
.param vdd=1.8
.param vset=0.75 iload=5u

Vdd vdda 0 {vdd}
XBIAS vdda 0 pb nb felt_bias
Vinp inp 0 0.7

* SERVO
* A DC loop through a 1e9 s low-pass moves INN until OUT sits at vset.
Eerr e 0 out 0 1
Rf e f 1
Cf f 0 1e9
Eadd inn 0 vol='v(f)-vset+0.7'
Il out 0 {iload}
Cl out 0 5.6p
XDUT vdda 0 pb nb inp inn out felt_ota

.control
foreach tc 27 -40 105
  foreach vc 1.8 1.62 1.98
    let nominal = ($tc eq 27) and ($vc eq 1.8)
    let extreme = ($tc ne 27) and ($vc ne 1.8)
    if nominal or extreme
      foreach vs 0.75 1.25
        foreach il 5u 25n
          alterparam vset = $vs
          alterparam iload = $il
          alterparam vdd = $vc
          reset
          option temp = $tc
          op
          let vos = (v(inn) - v(inp)) * 1000
          echo "at $tc $vc ota_vos_out{$vs}_i{$il}_mv = $&vos"
        end
      end
    end
  end
end
.endc
.end
