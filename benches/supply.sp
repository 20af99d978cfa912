felt supply: 1 MOhm ramp time at a 1.62 V and at a 1.98 V analog supply
.include ../spice/felt.spice
.include felt_io.spice

.param vsup=1.62

* SUPPLY, REFERENCE
vdda VDDA 0 {vsup}
vref vref_s 0 1.25
rref vref_s VREF 1k

* SENSOR
rsns SNS_DRV SNS_IN 1meg
csd  SNS_DRV 0 10p
csi  SNS_IN 0 10p

xdut VDDA 0 VREF SNS_DRV SNS_IN RST DLY1 DLY0 SEL CMP felt

* RESET AND REFERENCE SELECT
* Timed by the bench: release at 0.5 us, VSTOP selected at 3 us, between the two crossings.
vrst  rst_s 0 pwl(0 {vsup} 0.5u {vsup} 0.501u 0)
vsel  sel_s 0 pwl(0 0 3u 0 3.001u {vsup})
xdrst VDDA 0 rst_s RST  bench_drv
xdsel VDDA 0 sel_s SEL  bench_drv
xdd1  VDDA 0 0     DLY1 bench_drv
xdd0  VDDA 0 0     DLY0 bench_drv
xrx   VDDA 0 CMP   cmp_rx bench_drv

.control
set wr_singlescale
set wr_vecnames
save v(CMP) v(SEL)
tran 2n 15u
wrdata supply_low.dat v(CMP) v(SEL)
alterparam vsup=1.98
reset
tran 2n 15u
wrdata supply_high.dat v(CMP) v(SEL)
.endc
.end
