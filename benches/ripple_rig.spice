* felt ripple rig: the whole circuit on a rippled VDDA, released and switched by the bench
* Parameters: vdd, ripple (peak to peak), phase (delay of the first edge), period.

* SUPPLY WITH RIPPLE, REFERENCE
vdda VDDA 0 pulse({vdd-ripple/2} {vdd+ripple/2} {phase} 1n 1n {period/2-1n} {period})
vref vref_s 0 1.25
rref vref_s VREF 1k

* SENSOR
rsns SNS_DRV SNS_IN 1meg
csd  SNS_DRV 0 10p
csi  SNS_IN 0 10p

xdut VDDA 0 VREF SNS_DRV SNS_IN RST DLY1 DLY0 SEL CMP felt

* RESET AND REFERENCE SELECT
* Timed by the bench: release at 0.5 us, VSTOP selected at 3 us, between the two crossings.
vrst  rst_s 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vsel  sel_s 0 pwl(0 0 3u 0 3.001u {vdd})
xdrst VDDA 0 rst_s RST  bench_drv
xdsel VDDA 0 sel_s SEL  bench_drv
xdd1  VDDA 0 0     DLY1 bench_drv
xdd0  VDDA 0 0     DLY0 bench_drv
xrx   VDDA 0 CMP   cmp_rx bench_drv

* END OF RUN
* CMP high after 4 us is the stop crossing, since SEL has turned CMP low at 3 us; end_run
* rises about 0.2 us later, and the bench's stop ends the transient there.
bend end_raw 0 v = time > 4u ? (v(CMP) > {vdd/2} ? 1 : 0) : 0
rend end_raw end_run 100k
cend end_run 0 1p
