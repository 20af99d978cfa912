felt stability: integrator and buffer loop gains by Tian's probe at the INN joints
.include ../spice/felt_core.spice

.param vdd=1.8

* RIG
* One whole circuit, its two INN joints probed. The integrator's output is set by a DC
* servo current into SNS_IN, across 1 GOhm over Cint; the servo's low-pass is open at AC.
* The servo's current is limited to 20 uA, four times the 100 kOhm sensor's 5 uA:
* unlimited, it drove one mismatch sample at tt into a false operating point with OUT
* below ground when gmin stepping failed.
.subckt stab_rig VDDA VSS rsens=1meg vout=1.0 servo=1 rdc=1g rst=0 ai=0 ab=0
* Each rig has its own reference source and 1 kOhm: a shared VREF sags under seven
* ladders and takes every loop off its operating point.
vref  vref_s VSS 1.25
rref  vref_s VREF 1k
xbias VDDA VSS PB NB felt_bias
xlad  VREF VSS VSTOP VSTART VG VSR felt_ladder
xbuf  VDDA VSS PB NB VSR INNB SNS_DRV felt_buf
xcore VDDA VSS PB NB VG INN SNS_IN OUT VSTART VSTOP RST VSS VSS VSS CMP felt_core
vrst  RST VSS {rst*vdd}
xrx   VDDA VSS CMP cmp_rx bench_drv

rsns SNS_DRV SNS_IN {rsens}
csd  SNS_DRV VSS 10p
csi  SNS_IN VSS 10p

vpi  SNS_IN INN dc 0 ac {ai}
ipi  VSS SNS_IN dc 0 ac 0
vpb  SNS_DRV INNB dc 0 ac {ab}
ipb  VSS SNS_DRV dc 0 ac 0

rdc  OUT SNS_IN {rdc}
bsv  err VSS v = {servo}*(v(OUT) - {vout})
rlp  err lp 1g
clp  lp VSS 1
bsvi VSS SNS_IN i = 20u*tanh(v(lp)*10m/20u)
.ends stab_rig

.include felt_io.spice

vdda VDDA 0 {vdd}

* TAP REFERENCE
* A lone ladder on its own source: the levels that every rig's VG and SNS_DRV must hold.
vreft vreft_s 0 1.25
rreft vreft_s vref_t 1k
xlreft vref_t 0 vstop_t vstart_t vg_tap vsr_tap felt_ladder

* INTEGRATOR: 100 kOhm and 20 MOhm, OUT at 0.75 V and 1.25 V
xi1 VDDA 0 stab_rig rsens=100k vout=0.75 ai=1
xi2 VDDA 0 stab_rig rsens=100k vout=1.25 ai=1
xi3 VDDA 0 stab_rig rsens=20meg vout=0.75 ai=1
xi4 VDDA 0 stab_rig rsens=20meg vout=1.25 ai=1

* INTEGRATOR IN RESET: the switch closed, no servo
xi5 VDDA 0 stab_rig rsens=100k servo=0 rdc=1e15 rst=1 ai=1

* BUFFER: 100 kOhm and 20 MOhm
xb1 VDDA 0 stab_rig rsens=100k ab=1
xb2 VDDA 0 stab_rig rsens=20meg ab=1

* Each servo's output level is given to the operating point: without it one mismatch
* sample at tt found no operating point and left OUT below ground.
.nodeset v(xi1.out)=0.75 v(xi2.out)=1.25 v(xi3.out)=0.75 v(xi4.out)=1.25
+ v(xi1.sns_in)=0.7 v(xi2.sns_in)=0.7 v(xi3.sns_in)=0.7 v(xi4.sns_in)=0.7

.control
set wr_singlescale
set wr_vecnames
op
wrdata stability_op.dat v(vg_tap) v(vsr_tap)
+ v(xi1.out) v(xi2.out) v(xi3.out) v(xi4.out) v(xi5.out)
+ v(xi1.vg) v(xi2.vg) v(xi3.vg) v(xi4.vg) v(xi5.vg) v(xb1.vg) v(xb2.vg)
+ v(xi1.sns_drv) v(xi2.sns_drv) v(xi3.sns_drv) v(xi4.sns_drv) v(xi5.sns_drv) v(xb1.sns_drv) v(xb2.sns_drv)
ac dec 20 10 1g
let i1 = v(xi1.sns_in)
let i2 = v(xi2.sns_in)
let i3 = v(xi3.sns_in)
let i4 = v(xi4.sns_in)
let i5 = v(xi5.sns_in)
let b1 = v(xb1.sns_drv)
let b2 = v(xb2.sns_drv)
wrdata stability_v.dat real(i1) imag(i1) real(i2) imag(i2) real(i3) imag(i3) real(i4) imag(i4) real(i5) imag(i5) real(b1) imag(b1) real(b2) imag(b2)
* second run: current injected instead of voltage
alter @v.xi1.vpi[acmag] = 0
alter @v.xi2.vpi[acmag] = 0
alter @v.xi3.vpi[acmag] = 0
alter @v.xi4.vpi[acmag] = 0
alter @v.xi5.vpi[acmag] = 0
alter @v.xb1.vpb[acmag] = 0
alter @v.xb2.vpb[acmag] = 0
alter @i.xi1.ipi[acmag] = 1
alter @i.xi2.ipi[acmag] = 1
alter @i.xi3.ipi[acmag] = 1
alter @i.xi4.ipi[acmag] = 1
alter @i.xi5.ipi[acmag] = 1
alter @i.xb1.ipb[acmag] = 1
alter @i.xb2.ipb[acmag] = 1
ac dec 20 10 1g
let i1 = i(v.xi1.vpi)
let i2 = i(v.xi2.vpi)
let i3 = i(v.xi3.vpi)
let i4 = i(v.xi4.vpi)
let i5 = i(v.xi5.vpi)
let b1 = i(v.xb1.vpb)
let b2 = i(v.xb2.vpb)
wrdata stability_i.dat real(i1) imag(i1) real(i2) imag(i2) real(i3) imag(i3) real(i4) imag(i4) real(i5) imag(i5) real(b1) imag(b1) real(b2) imag(b2)
.endc
.end
