felt4 stability: integrator through the selected path, buffer with four sensors, parking amplifier with three
.include ../spice/felt_core.spice

.param vdd=1.8

* RIG
* felt4 with channel 0 selected and channels 1 to 3 parked, every sensor with 10 pF on
* each pin. The integrator's output is set by a DC servo current into SNS_IN, across
* 1 GOhm over Cint, as in the single-channel bench; the buffer's sense line and the OTA's
* INN are broken by Tian's probes. The parking amplifier's loop closes inside its cell, so
* in its own rigs (pkl=1) its input follows VPK at AC through 1 F and 1 GH and carries the
* test signal: the loop gain is v(VPK) / (v(INP) - v(VPK)) with every load in place.
.subckt stab4_rig VDDA VSS rsens=1meg rpark=100k vout=1.0 servo=1 rdc=1g ai=0 ab=0 ap=0 pkl=0
vref  vref_s VSS 1.25
rref  vref_s VREF 1k
xbias VDDA VSS PB NB felt_bias
xlad  VREF VSS VSTOP VSTART VG VSR felt_ladder
xbuf  VDDA VSS PB NB VSR SNS_SENSE SNS_DRV felt_buf
xpark VDDA VSS PB NB PKIN VPK felt_park
xmux  VDDA VSS ON0 ON1 ON2 ON3 PARK0 PARK1 PARK2 PARK3 SNS_IN VPK SNS0 SNS1 SNS2 SNS3 felt_mux
xcore VDDA VSS PB NB VG INN SNS_IN OUT VSTART VSTOP VSS VSS VSS VSS CMP felt_core
xrx   VDDA VSS CMP cmp_rx bench_drv
xdon0 VDDA VSS VDDA ON0 bench_drv
xdon1 VDDA VSS VSS ON1 bench_drv
xdon2 VDDA VSS VSS ON2 bench_drv
xdon3 VDDA VSS VSS ON3 bench_drv
xdpk0 VDDA VSS VSS PARK0 bench_drv
xdpk1 VDDA VSS VDDA PARK1 bench_drv
xdpk2 VDDA VSS VDDA PARK2 bench_drv
xdpk3 VDDA VSS VDDA PARK3 bench_drv

r0  SNS_DRV SNS0 {rsens}
r1  SNS_DRV SNS1 {rpark}
r2  SNS_DRV SNS2 {rpark}
r3  SNS_DRV SNS3 {rpark}
cd0 SNS_DRV VSS 10p
cd1 SNS_DRV VSS 10p
cd2 SNS_DRV VSS 10p
cd3 SNS_DRV VSS 10p
cs0 SNS0 VSS 10p
cs1 SNS1 VSS 10p
cs2 SNS2 VSS 10p
cs3 SNS3 VSS 10p

* probes
vpi  SNS_IN INN dc 0 ac {ai}
ipi  VSS SNS_IN dc 0 ac 0
vpb  SNS_DRV SNS_SENSE dc 0 ac {ab}
ipb  VSS SNS_DRV dc 0 ac 0
cpf  VPK pkf 1
lpf  pkf VSS 1g
epk  PKIN pkt pkf VSS {pkl}
vpk  pkt VG dc 0 ac {ap}

* servo
rdc  OUT SNS_IN {rdc}
bsv  err VSS v = {servo}*(v(OUT) - {vout})
rlp  err lp 1g
clp  lp VSS 1
bsvi VSS SNS_IN i = 20u*tanh(v(lp)*10m/20u)
.ends stab4_rig

.include felt_io.spice

vdda VDDA 0 {vdd}

* TAP REFERENCE
vreft vreft_s 0 1.25
rreft vreft_s vref_t 1k
xlreft vref_t 0 vstop_t vstart_t vg_tap vsr_tap felt_ladder

* INTEGRATOR THROUGH THE SELECTED PATH: 100 kOhm and 20 MOhm, OUT at 0.75 V and 1.25 V
xi1 VDDA 0 stab4_rig rsens=100k vout=0.75 ai=1
xi2 VDDA 0 stab4_rig rsens=100k vout=1.25 ai=1
xi3 VDDA 0 stab4_rig rsens=20meg vout=0.75 ai=1
xi4 VDDA 0 stab4_rig rsens=20meg vout=1.25 ai=1

* BUFFER: four 100 kOhm and four 20 MOhm sensors, 40 pF on SNS_DRV
xb1 VDDA 0 stab4_rig rsens=100k rpark=100k ab=1
xb2 VDDA 0 stab4_rig rsens=20meg rpark=20meg ab=1

* PARKING AMPLIFIER: three parked sensors at 100 kOhm and at 20 MOhm, 30 pF of cables
xp1 VDDA 0 stab4_rig rsens=1meg rpark=100k ap=1 pkl=1
xp2 VDDA 0 stab4_rig rsens=1meg rpark=20meg ap=1 pkl=1

.nodeset v(xi1.out)=0.75 v(xi2.out)=1.25 v(xi3.out)=0.75 v(xi4.out)=1.25
+ v(xi1.sns_in)=0.7 v(xi2.sns_in)=0.7 v(xi3.sns_in)=0.7 v(xi4.sns_in)=0.7

.control
set wr_singlescale
set wr_vecnames
op
wrdata stability_op.dat v(vg_tap) v(vsr_tap)
+ v(xi1.vg) v(xi2.vg) v(xi3.vg) v(xi4.vg) v(xb1.vg) v(xb2.vg) v(xp1.vg) v(xp2.vg)
+ v(xi1.sns_drv) v(xi2.sns_drv) v(xi3.sns_drv) v(xi4.sns_drv) v(xb1.sns_drv) v(xb2.sns_drv)
ac dec 20 10 1g
let i1 = v(xi1.sns_in)
let i2 = v(xi2.sns_in)
let i3 = v(xi3.sns_in)
let i4 = v(xi4.sns_in)
let b1 = v(xb1.sns_drv)
let b2 = v(xb2.sns_drv)
wrdata stability_v.dat real(i1) imag(i1) real(i2) imag(i2) real(i3) imag(i3) real(i4) imag(i4) real(b1) imag(b1) real(b2) imag(b2)
let t1 = v(xp1.vpk)/(v(xp1.pkin) - v(xp1.vpk))
let t2 = v(xp2.vpk)/(v(xp2.pkin) - v(xp2.vpk))
let m1 = abs(t1)
let m2 = abs(t2)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
meas ac ugp1 when m1=1 fall=1
meas ac ugp2 when m2=1 fall=1
meas ac php1 find p1 at=ugp1
meas ac php2 find p2 at=ugp2
let pmp1 = 180 + php1
let pmp2 = 180 + php2
let park_pm_deg = pmp1
if pmp2 < pmp1
  let park_pm_deg = pmp2
end
echo "park_100k_pm_deg = $&pmp1"
echo "park_20m_pm_deg = $&pmp2"
echo "park_pm_deg = $&park_pm_deg"
* second run: current injected instead of voltage
alter @v.xi1.vpi[acmag] = 0
alter @v.xi2.vpi[acmag] = 0
alter @v.xi3.vpi[acmag] = 0
alter @v.xi4.vpi[acmag] = 0
alter @v.xb1.vpb[acmag] = 0
alter @v.xb2.vpb[acmag] = 0
alter @i.xi1.ipi[acmag] = 1
alter @i.xi2.ipi[acmag] = 1
alter @i.xi3.ipi[acmag] = 1
alter @i.xi4.ipi[acmag] = 1
alter @i.xb1.ipb[acmag] = 1
alter @i.xb2.ipb[acmag] = 1
ac dec 20 10 1g
let i1 = i(v.xi1.vpi)
let i2 = i(v.xi2.vpi)
let i3 = i(v.xi3.vpi)
let i4 = i(v.xi4.vpi)
let b1 = i(v.xb1.vpb)
let b2 = i(v.xb2.vpb)
wrdata stability_i.dat real(i1) imag(i1) real(i2) imag(i2) real(i3) imag(i3) real(i4) imag(i4) real(b1) imag(b1) real(b2) imag(b2)
.endc
.end
