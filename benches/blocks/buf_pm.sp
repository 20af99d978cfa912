felt_buf phase margin in unity gain, loop broken at INN, 10 pF and a 20 MOhm sensor on OUT
* Same loop-break method as buf_loop.sp, without device probes, so that it runs on the
* extracted layout.
.param vdd=1.8
VDD VDDA 0 {vdd}
* BIAS: the contract's unit diodes at 1 uA stand in for felt_bias (not drawn in this configuration)
IPB PB 0 1u
XPB PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
INB VDDA NB 1u
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
VINP INP 0 0.2
VSG SG 0 0.7
* copy 1: sensor 100 kOhm, copy 2: 20 MOhm; loop closed at DC through 1 GH, opened for ac
X1 VDDA 0 PB NB INP INN1 OUT1 felt_buf
L1 OUT1 INN1 1G
CI1 INN1 AC1 1
VA1 AC1 0 0 AC 1
CL1 OUT1 0 10p
RS1 OUT1 SG 100k
X2 VDDA 0 PB NB INP INN2 OUT2 felt_buf
L2 OUT2 INN2 1G
CI2 INN2 AC2 1
VA2 AC2 0 0 AC 1
CL2 OUT2 0 10p
RS2 OUT2 SG 20meg
.control
save v(OUT1) v(OUT2) v(INN1) v(INN2)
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
let pm_100k_deg = 180 + ph1
let pm_deg = 180 + ph2
let ugf_20m_mhz = ugf2/1e6
echo "pm_deg = $&pm_deg"
echo "pm_100k_deg = $&pm_100k_deg"
echo "ugf_20m_mhz = $&ugf_20m_mhz"
.endc
.end
