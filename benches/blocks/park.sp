felt_park loop gain (opened at INP for ac), offset at 0, 5 and 16 uA, source limit into a short, supply current
.param vdd=1.8
* bias from felt_bias, so margins, limit and current follow the corner
VDD VDDA 0 {vdd}
XBIAS VDDA 0 PB NB felt_bias
VVG VG 0 0.7
VVS VSR 0 0.2
* Each copy's INP follows its OUT for ac through 1 F and 1 GH (a DC short to VG), so the pair
* sees only the test signal and v(OUT)/(v(INP)-v(OUT)) is the loop gain with the load in place.
* COPY 1: 16 uA, three 100 kOhm sensors (10 pF a pin) and 1 uA more
VD1 VDDA VD1 0
X1 VD1 0 PB NB INP1 OUT1 felt_park
CF1 OUT1 F1 1
LF1 F1 0 1G
EI1 INP1 T1 F1 0 1
VT1 T1 VG 0 AC 1
R1A OUT1 VSR 100k
R1B OUT1 VSR 100k
R1C OUT1 VSR 100k
C1A OUT1 0 10p
C1B OUT1 0 10p
C1C OUT1 0 10p
I1 OUT1 VSR 1u
* COPY 2: three 20 MOhm sensors, 75 nA
VD2 VDDA VD2 0
X2 VD2 0 PB NB INP2 OUT2 felt_park
CF2 OUT2 F2 1
LF2 F2 0 1G
EI2 INP2 T2 F2 0 1
VT2 T2 VG 0 AC 1
R2A OUT2 VSR 20meg
R2B OUT2 VSR 20meg
R2C OUT2 VSR 20meg
C2A OUT2 0 10p
C2B OUT2 0 10p
C2C OUT2 0 10p
* COPY 3: no load, the cables alone
VD3 VDDA VD3 0
X3 VD3 0 PB NB INP3 OUT3 felt_park
CF3 OUT3 F3 1
LF3 F3 0 1G
EI3 INP3 T3 F3 0 1
VT3 T3 VG 0 AC 1
C3 OUT3 0 30p
* COPY 4: 5 uA, one 100 kOhm sensor
VD4 VDDA VD4 0
X4 VD4 0 PB NB VG OUT4 felt_park
R4 OUT4 VSR 100k
C4 OUT4 0 30p
* COPY 5: a parked sensor shorted, OUT tied to 0.2 V
VD5 VDDA VD5 0
X5 VD5 0 PB NB VG OUT5 felt_park
VSC OUT5 VSR 0
* COPY 6: three 20 MOhm sensors with 60 pF, twice the cables, for margin
VD6 VDDA VD6 0
X6 VD6 0 PB NB INP6 OUT6 felt_park
CF6 OUT6 F6 1
LF6 F6 0 1G
EI6 INP6 T6 F6 0 1
VT6 T6 VG 0 AC 1
R6A OUT6 VSR 20meg
R6B OUT6 VSR 20meg
R6C OUT6 VSR 20meg
C6 OUT6 0 60p
.control
save v(VDDA) v(VD1) v(OUT1) v(OUT2) v(OUT3) v(OUT4) v(OUT6) v(INP1) v(INP2) v(INP3) v(INP6) i(VD1) i(VD2) i(VD3) i(VD4) i(VD5) i(VSC)
+ v(x1.sl)
+ @m.x1.xmt.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x2.xmt.msky130_fd_pr__nfet_01v8[vds] @m.x2.xmt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xm1a0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xm1a0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.x2.xm1a0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x2.xm1a0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.x1.xm1b0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xm1b0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.x2.xm1b0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x2.xm1b0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.x1.xml10.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xml10.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.x2.xml10.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xml10.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.x1.xml20.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xml20.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.x2.xml20.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xml20.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.x1.xmp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.x2.xmp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.x1.xmka.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xmka.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.x2.xmka.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x2.xmka.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.x1.xmkb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xmkb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.x2.xmkb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x2.xmkb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.x1.xms0.msky130_fd_pr__nfet_01v8[vds] @m.x1.xms0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x2.xms0.msky130_fd_pr__nfet_01v8[vds] @m.x2.xms0.msky130_fd_pr__nfet_01v8[vdsat]
op
* OFFSETS
let vos16 = (v(OUT1) - 0.7)*1000
let vos20m = (v(OUT2) - 0.7)*1000
let vos0 = (v(OUT3) - 0.7)*1000
let vos5 = (v(OUT4) - 0.7)*1000
let iload16_ua = ((v(OUT1) - 0.2)*3/100e3 + 1e-6)*1e6
let iload5_ua = (v(OUT4) - 0.2)/100e3*1e6
compose vosv values abs(vos16) abs(vos20m) abs(vos0) abs(vos5)
let vos_mv = vecmax(vosv)
* LIMIT AND SUPPLY
let ilimit_ua = abs(i(VSC))*1e6
let idd_ua = abs(i(VD3))*1e6
let idd16_ua = abs(i(VD1))*1e6
let idd20m_ua = abs(i(VD2))*1e6
let idd5_ua = abs(i(VD4))*1e6
let iddshort_ua = abs(i(VD5))*1e6
* SATURATION MARGINS |Vds| - |Vdsat| in mV, at 16 uA (copy 1) and at 75 nA (copy 2)
let s1 = abs(@m.x1.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let s2 = abs(@m.x2.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let sat_tail_mv = 1000*min(s1, s2)
let s1 = abs(@m.x1.xm1a0.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xm1a0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let s2 = abs(@m.x2.xm1a0.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x2.xm1a0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_m1a_mv = 1000*min(s1, s2)
let s1 = abs(@m.x1.xm1b0.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xm1b0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let s2 = abs(@m.x2.xm1b0.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x2.xm1b0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_m1b_mv = 1000*min(s1, s2)
let s1 = abs(@m.x1.xml10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xml10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let s2 = abs(@m.x2.xml10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xml10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_ml1_mv = 1000*min(s1, s2)
let s1 = abs(@m.x1.xml20.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xml20.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let s2 = abs(@m.x2.xml20.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xml20.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_ml2_mv = 1000*min(s1, s2)
let s1 = abs(@m.x1.xmp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let s2 = abs(@m.x2.xmp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_mp_mv = 1000*min(s1, s2)
let s1 = abs(@m.x1.xms0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xms0.msky130_fd_pr__nfet_01v8[vdsat])
let s2 = abs(@m.x2.xms0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xms0.msky130_fd_pr__nfet_01v8[vdsat])
let sat_ms_mv = 1000*min(s1, s2)
let s1 = abs(@m.x1.xmka.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmka.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let s2 = abs(@m.x2.xmka.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x2.xmka.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_mka_mv = 1000*min(s1, s2)
let s1 = abs(@m.x1.xmkb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmkb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let s2 = abs(@m.x2.xmkb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x2.xmkb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_mkb_mv = 1000*min(s1, s2)
compose sats values sat_tail_mv sat_m1a_mv sat_m1b_mv sat_mka_mv sat_mkb_mv sat_ml1_mv sat_ml2_mv sat_mp_mv sat_ms_mv
let sat_min_mv = vecmin(sats)
let vlim16_mv = (v(VD1) - v(x1.sl))*1000
* LOOP GAIN
ac dec 20 0.1 100meg
let t1 = v(OUT1)/(v(INP1) - v(OUT1))
let t2 = v(OUT2)/(v(INP2) - v(OUT2))
let t3 = v(OUT3)/(v(INP3) - v(OUT3))
let t6 = v(OUT6)/(v(INP6) - v(OUT6))
let m6 = abs(t6)
let p6 = 180/pi*cph(t6)
meas ac ugf6 when m6=1 fall=1
meas ac ph6 find p6 at=ugf6
let pm_60p_deg = 180 + ph6
let m1 = abs(t1)
let m2 = abs(t2)
let m3 = abs(t3)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let p3 = 180/pi*cph(t3)
meas ac ugf1 when m1=1 fall=1
meas ac ugf2 when m2=1 fall=1
meas ac ugf3 when m3=1 fall=1
meas ac ph1 find p1 at=ugf1
meas ac ph2 find p2 at=ugf2
meas ac ph3 find p3 at=ugf3
meas ac a0_2 find m2 at=0.1
let pm_16u_deg = 180 + ph1
let pm_20m_deg = 180 + ph2
let pm_noload_deg = 180 + ph3
compose pms values pm_16u_deg pm_20m_deg pm_noload_deg
let pm_deg = vecmin(pms)
compose ugfs values ugf1 ugf2 ugf3
let ugf_mhz = vecmin(ugfs)/1e6
let ugf_16u_mhz = ugf1/1e6
let ugf_20m_mhz = ugf2/1e6
let ugf_noload_mhz = ugf3/1e6
let a0_db = 20*log10(a0_2)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_16u_deg = $&pm_16u_deg"
echo "pm_20m_deg = $&pm_20m_deg"
echo "pm_noload_deg = $&pm_noload_deg"
echo "pm_60p_deg = $&pm_60p_deg"
echo "ugf_16u_mhz = $&ugf_16u_mhz"
echo "ugf_20m_mhz = $&ugf_20m_mhz"
echo "ugf_noload_mhz = $&ugf_noload_mhz"
echo "a0_db = $&a0_db"
echo "ilimit_ua = $&op1.ilimit_ua"
echo "vos_mv = $&op1.vos_mv"
echo "vos_0_mv = $&op1.vos0"
echo "vos_20m_mv = $&op1.vos20m"
echo "vos_5_mv = $&op1.vos5"
echo "vos_16_mv = $&op1.vos16"
echo "iload16_ua = $&op1.iload16_ua"
echo "iload5_ua = $&op1.iload5_ua"
echo "idd_ua = $&op1.idd_ua"
echo "idd20m_ua = $&op1.idd20m_ua"
echo "idd5_ua = $&op1.idd5_ua"
echo "idd16_ua = $&op1.idd16_ua"
echo "iddshort_ua = $&op1.iddshort_ua"
echo "vlim16_mv = $&op1.vlim16_mv"
echo "sat_tail_mv = $&op1.sat_tail_mv"
echo "sat_m1a_mv = $&op1.sat_m1a_mv"
echo "sat_m1b_mv = $&op1.sat_m1b_mv"
echo "sat_ml1_mv = $&op1.sat_ml1_mv"
echo "sat_ml2_mv = $&op1.sat_ml2_mv"
echo "sat_mp_mv = $&op1.sat_mp_mv"
echo "sat_mka_mv = $&op1.sat_mka_mv"
echo "sat_mkb_mv = $&op1.sat_mkb_mv"
echo "sat_ms_mv = $&op1.sat_ms_mv"
echo "sat_min_mv = $&op1.sat_min_mv"
.endc
.end
