felt_buf loop gain (broken at INN), offset, load regulation, current
.param vdd=1.8
* bias from felt_bias, so margins and current follow the corner
VDD VDDA 0 {vdd}
XBIAS VDDA 0 PB NB felt_bias
VINP INP 0 0.2
VSG SG 0 0.7
* copy 1: sensor 100 kOhm, copy 2: 20 MOhm; 10 pF on OUT; loop closed at DC through 1 GH, opened for ac
VD1 VDDA VD1 0
X1 VD1 0 PB NB INP INN1 OUT1 felt_buf
L1 OUT1 INN1 1G
CI1 INN1 AC1 1
VA1 AC1 0 0 AC 1
CL1 OUT1 0 10p
RS1 OUT1 SG 100k
VD2 VDDA VD2 0
X2 VD2 0 PB NB INP INN2 OUT2 felt_buf
L2 OUT2 INN2 1G
CI2 INN2 AC2 1
VA2 AC2 0 0 AC 1
CL2 OUT2 0 10p
RS2 OUT2 SG 20meg
.control
save v(OUT1) v(OUT2) v(INN1) v(INN2) i(VD1) i(VD2)
+ @m.x2.xmt0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xmt0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.x2.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.x2.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x2.xmp2.msky130_fd_pr__pfet_01v8[vds] @m.x2.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x2.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.x2.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x2.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.x2.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmn30.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmn30.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmo0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xmo0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.x1.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.x1.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x2.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.x2.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x2.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.x2.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
op
let vos1 = (v(OUT1) - 0.2)*1000
let vos2 = (v(OUT2) - 0.2)*1000
let vos_mv = abs(vos2)
if abs(vos1) > vos_mv
  let vos_mv = abs(vos1)
end
let dvout_mv = abs(v(OUT1) - v(OUT2))*1000
let idd_ua = abs(i(VD2))*1e6
let idd100k_ua = abs(i(VD1))*1e6
* saturation margins |Vds| - |Vdsat| in mV (pair and loads at 20 MOhm; output stage and pair at 100 kOhm, its heavier case)
let sat_mt_mv = (abs(@m.x2.xmt0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xmt0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let sat_mp1_mv = (abs(@m.x2.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x2.xmp1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let sat_mp2_mv = (abs(@m.x2.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x2.xmp2.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let sat_mn1_mv = (abs(@m.x2.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xmn1.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let sat_mn2_mv = (abs(@m.x2.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xmn2.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let sat_mn3_mv = (abs(@m.x1.xmn30.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmn30.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let sat_mo_mv = (abs(@m.x1.xmo0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmo0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let sat_mp1_100k_mv = (abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
* the mirror's cascodes, at 20 MOhm and MC2 also at 100 kOhm, where the output stage's gate rises
let sat_mc1_mv = (abs(@m.x2.xmc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xmc1.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let sat_mc2_mv = (abs(@m.x2.xmc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xmc2.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let sat_mc2_100k_mv = (abs(@m.x1.xmc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmc2.msky130_fd_pr__nfet_01v8[vdsat]))*1000
ac dec 20 0.1 100meg
let t1 = -v(OUT1)/v(INN1)
let t2 = -v(OUT2)/v(INN2)
let m1 = abs(t1)
let m2 = abs(t2)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
meas ac ugf1 when m1=1 fall=1
meas ac ugf2 when m2=1 fall=1
meas ac ph1 find p1 at=ugf1
meas ac ph2 find p2 at=ugf2
meas ac a0_1 find m1 at=0.1
meas ac a0_2 find m2 at=0.1
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pm_deg = pm1
if pm2 < pm1
  let pm_deg = pm2
end
let ugf_mhz = ugf1/1e6
if ugf2 < ugf1
  let ugf_mhz = ugf2/1e6
end
let pm_100k_deg = pm1
let pm_20m_deg = pm2
let ugf_100k_mhz = ugf1/1e6
let ugf_20m_mhz = ugf2/1e6
let a0_db = 20*log10(a0_2)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_100k_deg = $&pm_100k_deg"
echo "pm_20m_deg = $&pm_20m_deg"
echo "ugf_100k_mhz = $&ugf_100k_mhz"
echo "ugf_20m_mhz = $&ugf_20m_mhz"
echo "a0_db = $&a0_db"
echo "dvout_mv = $&op1.dvout_mv"
echo "vos_mv = $&op1.vos_mv"
echo "idd_ua = $&op1.idd_ua"
echo "idd100k_ua = $&op1.idd100k_ua"
echo "sat_mt_mv = $&op1.sat_mt_mv"
echo "sat_mp1_mv = $&op1.sat_mp1_mv"
echo "sat_mp2_mv = $&op1.sat_mp2_mv"
echo "sat_mn1_mv = $&op1.sat_mn1_mv"
echo "sat_mn2_mv = $&op1.sat_mn2_mv"
echo "sat_mn3_mv = $&op1.sat_mn3_mv"
echo "sat_mo_mv = $&op1.sat_mo_mv"
echo "sat_mp1_100k_mv = $&op1.sat_mp1_100k_mv"
echo "sat_mc1_mv = $&op1.sat_mc1_mv"
echo "sat_mc2_mv = $&op1.sat_mc2_mv"
echo "sat_mc2_100k_mv = $&op1.sat_mc2_100k_mv"
compose sats values $&op1.sat_mt_mv $&op1.sat_mp1_mv $&op1.sat_mp2_mv $&op1.sat_mn1_mv $&op1.sat_mn2_mv $&op1.sat_mn3_mv $&op1.sat_mo_mv $&op1.sat_mp1_100k_mv $&op1.sat_mc1_mv $&op1.sat_mc2_mv $&op1.sat_mc2_100k_mv
let sat_min_mv = vecmin(sats)
echo "sat_min_mv = $&sat_min_mv"
.endc
.end
