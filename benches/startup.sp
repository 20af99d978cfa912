felt startup: bias current after VDDA ramps from 0 V in 1 us and in 1 ms, over its settled value; VREF up first
.include ../spice/felt_core.spice
.include felt_io.spice

.param vdd=1.8 vstart=1 ramp=1u delay=1n

* SUPPLY
* vstart = 1 gives the operating point at full supply; the ramps start from 0 V after
* delay. VREF is up from the start. VDDA comes from a source that only sources
* current (1 Ohm while it pulls up, open while VDDA is above its set point), so a
* junction from the ladder into VDDA would lift VDDA instead of being absorbed.
vset SET 0 pwl(0 {vstart*vdd} {delay} {vstart*vdd} {delay+ramp} {vdd})
bsup 0 VDDA i = max(v(SET) - v(VDDA), 0)
rsup VDDA 0 100meg
vref vref_s 0 1.25
rref vref_s VREF 1k

* WHOLE CIRCUIT, IDLE IN RESET
xbias VDDA 0 PB NB felt_bias
xlad  VREF 0 VSTOP VSTART VG VSR felt_ladder
xbuf  VDDA 0 PB NB VSR SNS_DRV SNS_DRV felt_buf
xcore VDDA 0 PB NB VG SNS_IN SNS_IN OUT VSTART VSTOP RST DLY1 DLY0 SEL CMP felt_core
rsns  SNS_DRV SNS_IN 1meg
csd   SNS_DRV 0 10p
csi   SNS_IN 0 10p
xdrst VDDA 0 VDDA RST  bench_drv
xdsel VDDA 0 0    SEL  bench_drv
xdd1  VDDA 0 0    DLY1 bench_drv
xdd0  VDDA 0 0    DLY0 bench_drv
xrx   VDDA 0 CMP  cmp_rx bench_drv

* BIAS PROBE
* a unit sink on NB, as each block's own mirrors are
xpn  dn NB 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 nf=1
vpn  VDDA dn 0

.control
set wr_singlescale
set wr_vecnames
op
wrdata startup_op.dat i(vpn)
alterparam vstart=0
reset
tran 10n 40u
wrdata startup_fast.dat i(vpn) v(VDDA)
* VDDA held at 0 V for 20 us under a live reference, then a 1 us ramp
alterparam delay=20u
reset
tran 10n 60u
wrdata startup_late.dat i(vpn) v(VDDA)
alterparam delay=1n
alterparam ramp=1m
reset
tran 1u 1.1m
wrdata startup_slow.dat i(vpn) v(VDDA)
.endc
.end
