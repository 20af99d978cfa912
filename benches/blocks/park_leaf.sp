felt_park on its extracted layout: loop gain (opened at INP for ac), offset at 0, 5 and 16 uA, source limit into a short, supply current, load steps and release from a short
* The copies of park.sp, without device probes, so that it runs on the extracted layout.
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
* COPY 6: VPK held 0.1 V low, limiter bank B on: what the amplifier sources in regulation
VD6 VDDA VD6 0
X6 VD6 0 PB NB VG OUT6 felt_park
VCAP OUT6 0 0.6
* COPY 7: three 20 MOhm sensors with 60 pF, twice the cables, for margin
VD7 VDDA VD7 0
X7 VD7 0 PB NB INP7 OUT7 felt_park
CF7 OUT7 F7 1
LF7 F7 0 1G
EI7 INP7 T7 F7 0 1
VT7 T7 VG 0 AC 1
R7A OUT7 VSR 20meg
R7B OUT7 VSR 20meg
R7C OUT7 VSR 20meg
C7 OUT7 0 60p
* TRANSIENT COPIES: the op and ac see them at rest, the transient drives them
.model SWP sw vt=0.5 vh=0.1 ron=1 roff=1e12
* COPY S: three 20 MOhm sensors, 30 pF; 5 uA on at 5 us and off at 15 us, 16 uA on at 25 us and off at 35 us
XS VDDA 0 PB NB VG OS felt_park
RSA OS VSR 20meg
RSB OS VSR 20meg
RSC OS VSR 20meg
CS OS 0 30p
IS5 OS VSR PWL(0 0 5u 0 5.01u 5u 15u 5u 15.01u 0)
IS16 OS VSR PWL(0 0 25u 0 25.01u 16u 35u 16u 35.01u 0)
* COPY M: two 100 kOhm sensors (10 uA), 30 pF; 5 uA more from 5 us to 15 us
XM VDDA 0 PB NB VG OM felt_park
RMA OM VSR 100k
RMB OM VSR 100k
CM OM 0 30p
IM5 OM VSR PWL(0 0 5u 0 5.01u 5u 15u 5u 15.01u 0)
* COPY H: three 20 MOhm sensors, 30 pF, shorted to SNS_DRV from 5 us to 25 us
XH VDDA 0 PB NB VG OH felt_park
RHA OH VSR 20meg
RHB OH VSR 20meg
RHC OH VSR 20meg
CH OH 0 30p
SH OH VSR SWH 0 SWP
VSWH SWH 0 PWL(0 0 5u 0 5.01u 1 25u 1 25.01u 0)
* COPY K: two 100 kOhm sensors, 30 pF, shorted from 5 us to 25 us
XK VDDA 0 PB NB VG OK felt_park
RKA OK VSR 100k
RKB OK VSR 100k
CK OK 0 30p
SK OK VSR SWH 0 SWP
* COPY 8: no cables, no load: every channel selected or masked, VPK carries felt_mux's own nodes
VD8 VDDA VD8 0
X8 VD8 0 PB NB INP8 OUT8 felt_park
CF8 OUT8 F8 1
LF8 F8 0 1G
EI8 INP8 T8 F8 0 1
VT8 T8 VG 0 AC 1
C8 OUT8 0 0.5p
.control
save v(OS) v(OM) v(OH) v(OK) v(VDDA) v(VD1) v(OUT1) v(OUT2) v(OUT3) v(OUT4) v(OUT7) v(OUT8) v(INP8) v(INP1) v(INP2) v(INP3) v(INP7) i(VD1) i(VD2) i(VD3) i(VD4) i(VD5) i(VSC) i(VCAP)
+ v(x1.sl)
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
let icap_ua = abs(i(VCAP))*1e6
let idd_ua = abs(i(VD3))*1e6
let idd16_ua = abs(i(VD1))*1e6
let idd20m_ua = abs(i(VD2))*1e6
let idd5_ua = abs(i(VD4))*1e6
let iddshort_ua = abs(i(VD5))*1e6
let vlim16_mv = (v(VD1) - v(x1.sl))*1000
* LOOP GAIN
ac dec 20 0.1 100meg
let t1 = v(OUT1)/(v(INP1) - v(OUT1))
let t2 = v(OUT2)/(v(INP2) - v(OUT2))
let t3 = v(OUT3)/(v(INP3) - v(OUT3))
let t7 = v(OUT7)/(v(INP7) - v(OUT7))
let m7 = abs(t7)
let p7 = 180/pi*cph(t7)
meas ac ugf7 when m7=1 fall=1
meas ac ph7 find p7 at=ugf7
* cph may start a turn off at 0.1 Hz, where the loop gain is measured across a tiny difference: margins are taken modulo 360 deg
let pm_60p_deg = 180 + ph7
let pm_60p_deg = pm_60p_deg - 360*floor((pm_60p_deg + 180)/360)
let t8 = v(OUT8)/(v(INP8) - v(OUT8))
let m8 = abs(t8)
let p8 = 180/pi*cph(t8)
meas ac ugf8 when m8=1 fall=last
meas ac ph8 find p8 at=ugf8
let pm_nocable_deg = 180 + ph8
let pm_nocable_deg = pm_nocable_deg - 360*floor((pm_nocable_deg + 180)/360)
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
let pm_16u_deg = pm_16u_deg - 360*floor((pm_16u_deg + 180)/360)
let pm_20m_deg = 180 + ph2
let pm_20m_deg = pm_20m_deg - 360*floor((pm_20m_deg + 180)/360)
let pm_noload_deg = 180 + ph3
let pm_noload_deg = pm_noload_deg - 360*floor((pm_noload_deg + 180)/360)
compose pms values pm_16u_deg pm_20m_deg pm_noload_deg pm_nocable_deg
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
echo "pm_nocable_deg = $&pm_nocable_deg"
let ugf_nocable_mhz = ugf8/1e6
echo "ugf_nocable_mhz = $&ugf_nocable_mhz"
echo "ugf_16u_mhz = $&ugf_16u_mhz"
echo "ugf_20m_mhz = $&ugf_20m_mhz"
echo "ugf_noload_mhz = $&ugf_noload_mhz"
echo "a0_db = $&a0_db"
echo "ilimit_ua = $&op1.ilimit_ua"
echo "icap_ua = $&op1.icap_ua"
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
* LOAD STEPS AND RELEASE FROM A SHORT (fixed 5 ns steps)
* Each step: excursion from the value before it, and the time after it until VPK stays
* within 2 mV of the value 10 us later. Release: the time until VPK stays within 5 mV of
* VG, and how far it rises above VG.
* the ac copies' 1 F and 1 GH made short so that they rest at their operating points
foreach n 1 2 3 7 8
  alter lf$n = 1e-9
  alter cf$n = 1e-12
end
tran 5n 45u 0 5n
let w = (time ge 5u) * (time lt 15u - 20n)
let vb = vecmax((time ge 5u - 0.5u) * (time lt 5u) * v(OS))
let va = vecmax((time ge 15u - 0.5u) * (time lt 15u - 20n) * v(OS))
let pk_s5on = vecmax(w*abs(v(OS) - vb))*1000
let st_s5on = (vecmax(w*(abs(v(OS) - va) gt 2m)*time) - 5u)*1e6
let w = (time ge 15u) * (time lt 25u - 20n)
let vb = vecmax((time ge 15u - 0.5u) * (time lt 15u) * v(OS))
let va = vecmax((time ge 25u - 0.5u) * (time lt 25u - 20n) * v(OS))
let pk_s5off = vecmax(w*abs(v(OS) - vb))*1000
let st_s5off = (vecmax(w*(abs(v(OS) - va) gt 2m)*time) - 15u)*1e6
let w = (time ge 5u) * (time lt 15u - 20n)
let vb = vecmax((time ge 5u - 0.5u) * (time lt 5u) * v(OM))
let va = vecmax((time ge 15u - 0.5u) * (time lt 15u - 20n) * v(OM))
let pk_m5on = vecmax(w*abs(v(OM) - vb))*1000
let st_m5on = (vecmax(w*(abs(v(OM) - va) gt 2m)*time) - 5u)*1e6
let w = (time ge 15u) * (time lt 25u - 20n)
let vb = vecmax((time ge 15u - 0.5u) * (time lt 15u) * v(OM))
let va = vecmax((time ge 25u - 0.5u) * (time lt 25u - 20n) * v(OM))
let pk_m5off = vecmax(w*abs(v(OM) - vb))*1000
let st_m5off = (vecmax(w*(abs(v(OM) - va) gt 2m)*time) - 15u)*1e6
let w = (time ge 25u) * (time lt 35u - 20n)
let vb = vecmax((time ge 25u - 0.5u) * (time lt 25u) * v(OS))
let va = vecmax((time ge 35u - 0.5u) * (time lt 35u - 20n) * v(OS))
let pk_s16on = vecmax(w*abs(v(OS) - vb))*1000
let st_s16on = (vecmax(w*(abs(v(OS) - va) gt 2m)*time) - 25u)*1e6
let w = (time ge 35u) * (time lt 45u - 20n)
let vb = vecmax((time ge 35u - 0.5u) * (time lt 35u) * v(OS))
let va = vecmax((time ge 45u - 0.5u) * (time lt 45u - 20n) * v(OS))
let pk_s16off = vecmax(w*abs(v(OS) - vb))*1000
let st_s16off = (vecmax(w*(abs(v(OS) - va) gt 2m)*time) - 35u)*1e6
compose pk5 values pk_s5on pk_s5off pk_m5on pk_m5off
compose st5 values st_s5on st_s5off st_m5on st_m5off
compose pk16 values pk_s16on pk_s16off
compose st16 values st_s16on st_s16off
let peak_step_mv = vecmax(pk5)
let settle_step_us = vecmax(st5)
let peak16_mv = vecmax(pk16)
let settle16_us = vecmax(st16)
let w = time ge 25u
let rec_h = (vecmax(w*(abs(v(OH) - 0.7) gt 5m)*time) - 25u)*1e6
let rec_k = (vecmax(w*(abs(v(OK) - 0.7) gt 5m)*time) - 25u)*1e6
let ovs_h = abs(vecmax(w*v(OH)) - 0.7)*1000
let ovs_k = abs(vecmax(w*v(OK)) - 0.7)*1000
compose recs values rec_h rec_k
compose ovss values ovs_h ovs_k
let recover_short_us = vecmax(recs)
let overshoot_short_mv = vecmax(ovss)
echo "settle_step_us = $&settle_step_us"
echo "peak_step_mv = $&peak_step_mv"
echo "settle16_us = $&settle16_us"
echo "peak16_mv = $&peak16_mv"
echo "recover_short_us = $&recover_short_us"
echo "overshoot_short_mv = $&overshoot_short_mv"
echo "settle_5on_us = $&st_s5on"
echo "settle_5off_us = $&st_s5off"
echo "settle_10to15_us = $&st_m5on"
echo "settle_15to10_us = $&st_m5off"
echo "recover_short_20m_us = $&rec_h"
echo "recover_short_100k_us = $&rec_k"
echo "overshoot_short_20m_mv = $&ovs_h"
echo "overshoot_short_100k_mv = $&ovs_k"
.endc
.end
