felt noise: integrator output noise and comparator input noise, referred to the crossings as time jitter (an estimate from .noise)
.param vdd=1.8 vset=1.0 rs=1meg gsv=1 flow=50k

* INTEGRATOR WITH ITS SENSOR, SWITCH OPEN
* felt_bias, felt_ota, felt_cint and felt_rst; the sensor's far pin at an ideal VSR.
Vdd vdda 0 {vdd}
Vbias vddb 0 {vdd}
XBIAS vddb 0 pb nb felt_bias
Vvg vg 0 dc 0.7 ac 1
XOTA vdda 0 pb nb vg sns out felt_ota
XCI sns out felt_cint
Vrst rst 0 0
XRST vdda 0 rst 0 0 sns out felt_rst
Csns sns 0 10p
Rsns sns drv {rs}
Cdrv drv 0 10p
Vdrv drv 0 0.2
Ccmp out 0 0.5p

* OUT held at vset by a noiseless current into SNS_IN: the sensor's own current plus a
* bounded servo behind a 1e9 s low-pass, open at every analysed frequency.
Eerr e 0 out 0 1
Rf e f 1
Cf f 0 1e9
Bsv 0 sns I = {gsv}*(0.5/{rs} - ({vset}-0.7)/1e9 + (0.1/{rs}+1n)*tanh(200*(v(f)-{vset})))
.nodeset v(sns)=0.7 v(out)={vset} v(xota.x)=0.62

* COMPARATOR just below its trip at VSTART, its input noise referred to INP
XCMP vdda 0 pb nb cinp cinn ccmp felt_cmp
Vcinn cinn 0 0.75
Vcinp cinp 0 dc 0.74 ac 1
Ccl ccmp 0 5f

.control
* OUT's noise from half a window's inverse (slower noise moves a whole reading) to
* 20 MHz, the OTA's and the comparator's bandwidth, over the ramp's slope.
foreach r 100k 1meg 20meg
  alterparam rs = $r
  reset
  op
  echo "op rs=$r out=$&v(out) sns=$&v(sns)"
  let rc = $r * 10e-12
  let f1 = 1/(2*rc)
  set rcval = "$&rc"
  noise v(out) vvg dec 20 $&f1 20meg
  let vout = onoise_total*1e6
  let jitter = onoise_total / (0.5 / $rcval) * 1e9
  echo "out_noise_{$r}_uv = $&vout"
  echo "jitter_{$r}_ns = $&jitter"
  setplot const
end
noise v(xcmp.x) vcinp dec 20 50k 20meg
let vcmp = inoise_total*1e6
let jcmp = inoise_total / 0.05 * 1e3
echo "cmp_in_noise_uv = $&vcmp"
echo "cmp_jitter_1meg_ns = $&jcmp"
.endc
.end
