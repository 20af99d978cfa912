felt demo: one reading of a sensor by the whole circuit and its controller, ramps and length set from outside
.include ../spice/felt.spice
.include felt_io.spice

* nr2..nr0 give nramp, the reading's ramps less one; the run ends soon after DONE.
.param vdd=1.8 vddd=1.8 rsens=1meg nr2=0 nr1=0 nr0=1 tstop=30u

* SUPPLIES AND REFERENCE
vdda  VDDA 0 {vdd}
vdddd VDDD 0 {vddd}
vref  vref_s 0 1.25
rref  vref_s VREF 1k

* SENSOR
rsns SNS_DRV SNS_IN {rsens}
csd  SNS_DRV 0 10p
csi  SNS_IN 0 10p

xdut VDDA 0 VREF SNS_DRV SNS_IN RST DLY1 DLY0 SEL CMP felt

* CONTROLLER
vrstn RSTN  0 pwl(0 0 200n 0 201n {vddd})
vstrt START 0 pwl(0 0 1u 0 1.001u {vddd} 1.1u {vddd} 1.101u 0)
vnr5 NR5 0 0
vnr4 NR4 0 0
vnr3 NR3 0 0
vnr2 NR2 0 {nr2*vddd}
vnr1 NR1 0 {nr1*vddd}
vnr0 NR0 0 {nr0*vddd}
xctl VDDD VDDA 0 RSTN START NR5 NR4 NR3 NR2 NR1 NR0 CMP RST SEL DLY1 DLY0 DONE ERRO ERRS COUNT bench_ctrl

* END OF RUN
* A delayed copy of DONE ends the run about 70 ns after the reading is done.
edone done_copy 0 DONE 0 1
rdone done_copy done_late 100k
cdone done_late 0 1p
bdone end_run 0 v = time > 2u ? v(done_late) : 0

* A step of at most 1 ns, the controller's time unit (see convert.sp).
.tran 2n {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(DONE) v(COUNT) v(ERRO) v(ERRS) v(end_run)
stop when v(end_run) > 0.8
run
wrdata demo.dat v(DONE) v(COUNT) v(ERRO) v(ERRS)
.endc
.end
