* Bench pieces around felt: the controller in d_cosim, its clock, bridges and drivers

* DRIVER
* A controller output crosses to a block input through two VDDA inverters of kit devices.
.subckt bench_drv VDD VSS IN OUT
xn1 MID IN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 nf=1
xp1 MID IN  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 nf=1
xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 nf=1
xp2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 nf=1
cw_mid MID VSS 2f
cw_out OUT VSS 5f
.ends bench_drv

* CONTROLLER
* felt_ctrl runs in Icarus through d_cosim; the 50 MHz clock stays event-driven.
* COUNT carries the count as 1 uV a clock.
.subckt bench_ctrl VDDD VDDA VSS RSTN START NR5 NR4 NR3 NR2 NR1 NR0 CMP RST SEL DLY1 DLY0 DONE ERRO ERRS COUNT
vcl  clkc VSS 1
aclk clkc clk clkosc
.model clkosc d_osc(cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p)


* the comparator sees a controller input: two VDDA inverters
xrx VDDA VSS CMP cmp_rx bench_drv
ain [RSTN START cmp_rx NR5 NR4 NR3 NR2 NR1 NR0] [drstn dstart dcmp dn5 dn4 dn3 dn2 dn1 dn0] inbridge
.model inbridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

actl [clk drstn dstart dcmp dn5 dn4 dn3 dn2 dn1 dn0]
+ [drst dsel ddly1 ddly0 ddone dbusy derro derrs c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/felt_ctrl.vvp"]

* outputs: 1 ns edges at the VDDD rail, then VDDA inverters into the blocks
aout [drst dsel ddly1 ddly0 ddone derro derrs] [arst asel adly1 adly0 DONE ERRO ERRS] outbridge
.model outbridge dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
xdrst  VDDA VSS arst  RST  bench_drv
xdsel  VDDA VSS asel  SEL  bench_drv
xddly1 VDDA VSS adly1 DLY1 bench_drv
xddly0 VDDA VSS adly0 DLY0 bench_drv

acnt [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23]
+ [v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 v18 v19 v20 v21 v22 v23] cntbridge
.model cntbridge dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
bcnt COUNT VSS v = 1e-6*(
+ 1*v(v0) + 2*v(v1) + 4*v(v2) + 8*v(v3) + 16*v(v4) + 32*v(v5) +
+ 64*v(v6) + 128*v(v7) + 256*v(v8) + 512*v(v9) + 1024*v(v10) + 2048*v(v11) +
+ 4096*v(v12) + 8192*v(v13) + 16384*v(v14) + 32768*v(v15) + 65536*v(v16) + 131072*v(v17) +
+ 262144*v(v18) + 524288*v(v19) + 1048576*v(v20) + 2097152*v(v21) + 4194304*v(v22) + 8388608*v(v23))
rcnt COUNT VSS 1meg
.ends bench_ctrl
