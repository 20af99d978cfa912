felt integrator loop gain: felt_ota + felt_cint + felt_rst, loop broken at the OTA's INN
.param vdd=1.8
.param vset=1.25 rs=100k gsv=1 vrst=0 vr0=0
Vdd vdda 0 {vdd}
* bias from felt_bias on its own supply, so the OTA's current stays apart
Vbias vddb 0 {vdd}
XBIAS vddb 0 pb nb felt_bias
Vvg vg 0 0.7
XOTA vdda 0 pb nb vg inn out felt_ota
* probe: v(inn) = v(sns) + ac; loop gain T = -v(sns)/v(inn)
Vlg inn sns dc 0 ac 1
XCI sns out felt_cint
Rbig sns out 1G
Csns sns 0 10p
Rsns sns drv {rs}
Cdrv drv 0 10p
Vdrv drv 0 0.2
Ccmp out 0 0.5p
* reset switch, closed when vrst = vdd; DLY = 0
Vrst rst 0 pwl(0 {vr0*vdd} 20n {vr0*vdd} 20.2n {vrst*vdd})
.nodeset v(sns)=0.7 v(xota.x)=0.62 v(inn)=0.7 v(out)={vset}
XRST vdda 0 rst 0 0 sns out felt_rst
* DC current into SNS_IN that sets OUT = vset: the sensor current plus a servo bounded to 20% behind a 1e9 s low-pass (fixed in ac and tran)
Eerr e 0 out 0 1
Rf e f 1
Cf f 0 1e9
Bsv 0 sns I = {gsv}*(0.5/{rs} - ({vset}-0.7)/1e9 + (0.1/{rs}+1n)*tanh(200*(v(f)-{vset})))
.control
set wr_singlescale
let pmmin = 999
let pmr = 999
let tsw = 0
foreach rv 100k 20Meg
  foreach vv 0.75 1.25
    alterparam rs = $rv
    alterparam vset = $vv
    reset
    op
    echo "op R=$rv OUT=$vv: vout = $&v(out) vsns = $&v(sns) vx = $&v(xota.x)"
    ac dec 40 1k 300Meg
    let lg = -v(sns)/v(inn)
    let lgdb = db(lg)
    let lgph = 180/pi*cph(lg)
    let ugf = -1
    let ph = -999
    meas ac ugf when lgdb=0
    meas ac ph find lgph when lgdb=0
    let pmc = 180 + ph
    let ugfm = ugf/1e6
    echo "case R=$rv OUT=$vv: pm_case_deg = $&pmc ugf_mhz = $&ugfm"
    if pmc < pmmin
      let pmmin = pmc
    end
  end
end
echo "pm_deg = $&pmmin"
foreach rv 100k 20Meg
  alterparam rs = $rv
  alterparam vrst = 1
  alterparam vr0 = 1
  alterparam gsv = 0
  reset
  op
  echo "reset R=$rv: out_op = $&v(out) sns_op = $&v(sns)"
  ac dec 40 1k 300Meg
  let lg = -v(sns)/v(inn)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  let ugf = -1
  let ph = -999
  meas ac ugf when lgdb=0
  meas ac ph find lgph when lgdb=0
  let pmc = 180 + ph
  let ugfm = ugf/1e6
  echo "reset R=$rv: pm_reset_case_deg = $&pmc ugf_reset_mhz = $&ugfm"
  if pmc < pmr
    let pmr = pmc
  end
end
echo "pm_reset_deg = $&pmr"
* reset transient: OUT at 1.25 V, the switch closes at 20 ns; settling of OUT to 1 mV
foreach rv 100k 20Meg
  alterparam rs = $rv
  alterparam vset = 1.25
  alterparam gsv = 1
  alterparam vrst = 1
  alterparam vr0 = 0
  reset
  tran 0.5n 420n
  let vfin = v(out)[length(v(out))-1]
  let errv = abs(v(out) - vfin)
  let ts = 420n
  meas tran ts when errv=1m cross=last
  let tsn = (ts - 20n)*1e9
  echo "reset R=$rv: settle_case_ns = $&tsn out_final = $&vfin"
  if tsn > tsw
    let tsw = tsn
  end
end
echo "t_settle_ns = $&tsw"
.endc
.end
