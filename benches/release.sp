felt release: 100 kOhm read over eight ramps, one at each release phase, by the whole circuit and its controller
.include ../spice/felt.spice
.include felt_io.spice

.param vdd=1.8 vddd=1.8

* SUPPLIES AND REFERENCE
vdda  VDDA 0 {vdd}
vdddd VDDD 0 {vddd}
vref  vref_s 0 1.25
rref  vref_s VREF 1k

* SENSOR
rsns SNS_DRV SNS_IN 100k
csd  SNS_DRV 0 10p
csi  SNS_IN 0 10p

xdut VDDA 0 VREF SNS_DRV SNS_IN RST DLY1 DLY0 SEL CMP felt

* CONTROLLER: nramp = 7, eight ramps
vrstn RSTN  0 pwl(0 0 200n 0 201n {vddd})
vstrt START 0 pwl(0 0 1u 0 1.001u {vddd} 1.1u {vddd} 1.101u 0)
vnr5 NR5 0 0
vnr4 NR4 0 0
vnr3 NR3 0 0
vnr2 NR2 0 {vddd}
vnr1 NR1 0 {vddd}
vnr0 NR0 0 {vddd}
xctl VDDD VDDA 0 RSTN START NR5 NR4 NR3 NR2 NR1 NR0 CMP RST SEL DLY1 DLY0 DONE ERRO ERRS COUNT bench_ctrl

.control
* A step of at most 1 ns, the controller's time unit, so that no rejected step takes
* ngspice back behind the time that Icarus has reached.
set wr_singlescale
set wr_vecnames
save v(DONE) v(COUNT) v(START) v(RST) v(SEL) v(CMP) i(vdda)
tran 5n 18u 0 1n
wrdata release.dat v(DONE) v(COUNT) v(START) v(RST) v(SEL) v(CMP) i(vdda)
.endc
.end
