* Bench pieces around felt4: felt_scan with felt_ctrl in d_cosim, its clock, bridges and drivers
* bench_drv comes from felt_io.spice, which this file includes: a deck includes this file
* instead of felt_io.spice, not beside it.
.include felt_io.spice

* SEQUENCER
* felt_scan, with felt_ctrl inside, runs in Icarus through d_cosim; the 50 MHz clock stays
* event-driven. RST, SEL, DLY, ON and PARK reach the blocks through VDDA inverters; DONE,
* BUSY, ERRO, ERRS and FM are at VDDD levels. COUNTk carries channel k's count as 1 uV a clock.
.subckt bench_scan VDDD VDDA VSS RSTN START MASK3 MASK2 MASK1 MASK0 SINGLE CH1 CH0 NR5 NR4
+ NR3 NR2 NR1 NR0 CMP RST SEL DLY1 DLY0 ON0 ON1 ON2 ON3 PARK0 PARK1 PARK2 PARK3 DONE BUSY
+ ERRO0 ERRO1 ERRO2 ERRO3 ERRS0 ERRS1 ERRS2 ERRS3 FM0 FM1 FM2 FM3 COUNT0 COUNT1 COUNT2
+ COUNT3
vcl  clkc VSS 1
aclk clkc clk clkosc
.model clkosc d_osc(cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p)

* the comparator sees a controller input: two VDDA inverters
xrx VDDA VSS CMP cmp_rx bench_drv
ain [RSTN START MASK3 MASK2 MASK1 MASK0 SINGLE CH1 CH0 NR5 NR4 NR3 NR2 NR1 NR0 cmp_rx]
+ [drstn dstart dm3 dm2 dm1 dm0 dsgl dch1 dch0 dn5 dn4 dn3 dn2 dn1 dn0 dcmp] inbridge
.model inbridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

ascan [clk drstn dstart dm3 dm2 dm1 dm0 dsgl dch1 dch0 dn5 dn4 dn3 dn2 dn1 dn0 dcmp]
+ [drst dsel ddly1 ddly0 don0 don1 don2 don3 dpk0 dpk1 dpk2 dpk3 ddone dbusy deo0 deo1 deo2
+ deo3 des0 des1 des2 des3 dfm0 dfm1 dfm2 dfm3 c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8
+ c0_9 c0_10 c0_11 c0_12 c0_13 c0_14 c0_15 c0_16 c0_17 c0_18 c0_19 c0_20 c0_21 c0_22 c0_23
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c1_9 c1_10 c1_11 c1_12 c1_13 c1_14 c1_15
+ c1_16 c1_17 c1_18 c1_19 c1_20 c1_21 c1_22 c1_23 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7
+ c2_8 c2_9 c2_10 c2_11 c2_12 c2_13 c2_14 c2_15 c2_16 c2_17 c2_18 c2_19 c2_20 c2_21 c2_22
+ c2_23 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 c3_7 c3_8 c3_9 c3_10 c3_11 c3_12 c3_13 c3_14
+ c3_15 c3_16 c3_17 c3_18 c3_19 c3_20 c3_21 c3_22 c3_23] scan
.model scan d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/felt_scan.vvp"]

* outputs: 1 ns edges at the VDDD rail, then VDDA inverters into the blocks
aout [drst dsel ddly1 ddly0 don0 don1 don2 don3 dpk0 dpk1 dpk2 dpk3 ddone dbusy deo0 deo1
+ deo2 deo3 des0 des1 des2 des3 dfm0 dfm1 dfm2 dfm3]
+ [arst asel adly1 adly0 aon0 aon1 aon2 aon3 apk0 apk1 apk2 apk3 DONE BUSY ERRO0 ERRO1 ERRO2
+ ERRO3 ERRS0 ERRS1 ERRS2 ERRS3 FM0 FM1 FM2 FM3] outbridge
.model outbridge dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
xdrst    VDDA VSS arst  RST   bench_drv
xdsel    VDDA VSS asel  SEL   bench_drv
xddly1   VDDA VSS adly1 DLY1  bench_drv
xddly0   VDDA VSS adly0 DLY0  bench_drv
xdon0    VDDA VSS aon0  ON0   bench_drv
xdon1    VDDA VSS aon1  ON1   bench_drv
xdon2    VDDA VSS aon2  ON2   bench_drv
xdon3    VDDA VSS aon3  ON3   bench_drv
xdpark0  VDDA VSS apk0  PARK0 bench_drv
xdpark1  VDDA VSS apk1  PARK1 bench_drv
xdpark2  VDDA VSS apk2  PARK2 bench_drv
xdpark3  VDDA VSS apk3  PARK3 bench_drv

* counts
.model cntbridge dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
acnt0 [c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c0_9 c0_10 c0_11 c0_12 c0_13 c0_14 c0_15
+ c0_16 c0_17 c0_18 c0_19 c0_20 c0_21 c0_22 c0_23]
+ [v0_0 v0_1 v0_2 v0_3 v0_4 v0_5 v0_6 v0_7 v0_8 v0_9 v0_10 v0_11 v0_12 v0_13 v0_14 v0_15
+ v0_16 v0_17 v0_18 v0_19 v0_20 v0_21 v0_22 v0_23] cntbridge
bcnt0 COUNT0 VSS v = 1e-6*(
+ 1*v(v0_0) + 2*v(v0_1) + 4*v(v0_2) + 8*v(v0_3) + 16*v(v0_4) + 32*v(v0_5) + 64*v(v0_6) +
+ 128*v(v0_7) + 256*v(v0_8) + 512*v(v0_9) + 1024*v(v0_10) + 2048*v(v0_11) + 4096*v(v0_12) +
+ 8192*v(v0_13) + 16384*v(v0_14) + 32768*v(v0_15) + 65536*v(v0_16) + 131072*v(v0_17) +
+ 262144*v(v0_18) + 524288*v(v0_19) + 1048576*v(v0_20) + 2097152*v(v0_21) +
+ 4194304*v(v0_22) + 8388608*v(v0_23))
rcnt0 COUNT0 VSS 1meg
acnt1 [c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c1_9 c1_10 c1_11 c1_12 c1_13 c1_14 c1_15
+ c1_16 c1_17 c1_18 c1_19 c1_20 c1_21 c1_22 c1_23]
+ [v1_0 v1_1 v1_2 v1_3 v1_4 v1_5 v1_6 v1_7 v1_8 v1_9 v1_10 v1_11 v1_12 v1_13 v1_14 v1_15
+ v1_16 v1_17 v1_18 v1_19 v1_20 v1_21 v1_22 v1_23] cntbridge
bcnt1 COUNT1 VSS v = 1e-6*(
+ 1*v(v1_0) + 2*v(v1_1) + 4*v(v1_2) + 8*v(v1_3) + 16*v(v1_4) + 32*v(v1_5) + 64*v(v1_6) +
+ 128*v(v1_7) + 256*v(v1_8) + 512*v(v1_9) + 1024*v(v1_10) + 2048*v(v1_11) + 4096*v(v1_12) +
+ 8192*v(v1_13) + 16384*v(v1_14) + 32768*v(v1_15) + 65536*v(v1_16) + 131072*v(v1_17) +
+ 262144*v(v1_18) + 524288*v(v1_19) + 1048576*v(v1_20) + 2097152*v(v1_21) +
+ 4194304*v(v1_22) + 8388608*v(v1_23))
rcnt1 COUNT1 VSS 1meg
acnt2 [c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 c2_9 c2_10 c2_11 c2_12 c2_13 c2_14 c2_15
+ c2_16 c2_17 c2_18 c2_19 c2_20 c2_21 c2_22 c2_23]
+ [v2_0 v2_1 v2_2 v2_3 v2_4 v2_5 v2_6 v2_7 v2_8 v2_9 v2_10 v2_11 v2_12 v2_13 v2_14 v2_15
+ v2_16 v2_17 v2_18 v2_19 v2_20 v2_21 v2_22 v2_23] cntbridge
bcnt2 COUNT2 VSS v = 1e-6*(
+ 1*v(v2_0) + 2*v(v2_1) + 4*v(v2_2) + 8*v(v2_3) + 16*v(v2_4) + 32*v(v2_5) + 64*v(v2_6) +
+ 128*v(v2_7) + 256*v(v2_8) + 512*v(v2_9) + 1024*v(v2_10) + 2048*v(v2_11) + 4096*v(v2_12) +
+ 8192*v(v2_13) + 16384*v(v2_14) + 32768*v(v2_15) + 65536*v(v2_16) + 131072*v(v2_17) +
+ 262144*v(v2_18) + 524288*v(v2_19) + 1048576*v(v2_20) + 2097152*v(v2_21) +
+ 4194304*v(v2_22) + 8388608*v(v2_23))
rcnt2 COUNT2 VSS 1meg
acnt3 [c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 c3_7 c3_8 c3_9 c3_10 c3_11 c3_12 c3_13 c3_14 c3_15
+ c3_16 c3_17 c3_18 c3_19 c3_20 c3_21 c3_22 c3_23]
+ [v3_0 v3_1 v3_2 v3_3 v3_4 v3_5 v3_6 v3_7 v3_8 v3_9 v3_10 v3_11 v3_12 v3_13 v3_14 v3_15
+ v3_16 v3_17 v3_18 v3_19 v3_20 v3_21 v3_22 v3_23] cntbridge
bcnt3 COUNT3 VSS v = 1e-6*(
+ 1*v(v3_0) + 2*v(v3_1) + 4*v(v3_2) + 8*v(v3_3) + 16*v(v3_4) + 32*v(v3_5) + 64*v(v3_6) +
+ 128*v(v3_7) + 256*v(v3_8) + 512*v(v3_9) + 1024*v(v3_10) + 2048*v(v3_11) + 4096*v(v3_12) +
+ 8192*v(v3_13) + 16384*v(v3_14) + 32768*v(v3_15) + 65536*v(v3_16) + 131072*v(v3_17) +
+ 262144*v(v3_18) + 524288*v(v3_19) + 1048576*v(v3_20) + 2097152*v(v3_21) +
+ 4194304*v(v3_22) + 8388608*v(v3_23))
rcnt3 COUNT3 VSS 1meg
.ends bench_scan
