felt span: 100 kOhm over eight ramps (every release phase), then 20 MOhm over one, whole circuit and controller
.include ../spice/felt.spice
.include felt_io.spice

.param vdd=1.8 vddd=1.8

* SUPPLIES AND REFERENCE
vdda  VDDA 0 {vdd}
vdddd VDDD 0 {vddd}
vref  vref_s 0 1.25
rref  vref_s VREF 1k

* SENSORS
* The bench swaps the sensor between the two readings, while the integrator is held in reset.
s1   SNS_DRV s1n pick1 0 swsensor
r1   s1n SNS_IN 100k
s2   SNS_DRV s2n pick2 0 swsensor
r2   s2n SNS_IN 20meg
.model swsensor sw vt=0.5 vh=0.1 ron=1m roff=1e15
vp1  pick1 0 pwl(0 1 18u 1 18.01u 0)
vp2  pick2 0 pwl(0 0 18u 0 18.01u 1)
csd  SNS_DRV 0 10p
csi  SNS_IN 0 10p

xdut VDDA 0 VREF SNS_DRV SNS_IN RST DLY1 DLY0 SEL CMP felt

* CONTROLLER: nramp = 7, then 0
* The 20 MOhm ramp lasts up to 260 us (ss_cold, Cint 12% high on the extracted core).
vrstn RSTN  0 pwl(0 0 200n 0 201n {vddd})
vstrt START 0 pwl(0 0 1u 0 1.001u {vddd} 1.1u {vddd} 1.101u 0 22u 0 22.001u {vddd} 22.1u {vddd} 22.101u 0)
vnr5 NR5 0 0
vnr4 NR4 0 0
vnr3 NR3 0 0
vnr2 NR2 0 pwl(0 {vddd} 18u {vddd} 18.001u 0)
vnr1 NR1 0 pwl(0 {vddd} 18u {vddd} 18.001u 0)
vnr0 NR0 0 pwl(0 {vddd} 18u {vddd} 18.001u 0)
xctl VDDD VDDA 0 RSTN START NR5 NR4 NR3 NR2 NR1 NR0 CMP RST SEL DLY1 DLY0 DONE ERRO ERRS COUNT bench_ctrl

* END OF RUN
* A delayed copy of DONE, armed after 100 us, ends the run about 70 ns after the 20 MOhm
* reading is done (40 of the 300 us at tt), once its count has been read out. ngspice
* then reports the transient as interrupted.
edone done_copy 0 DONE 0 1
rdone done_copy done_late 100k
cdone done_late 0 1p
bdone end_run 0 v = time > 100u ? v(done_late) : 0

.control
* A step of at most 1 ns, the controller's time unit, so that no rejected step takes
* ngspice back behind the time that Icarus has reached.
set wr_singlescale
set wr_vecnames
save v(DONE) v(COUNT) v(START) v(RST) v(SEL) v(CMP) i(vdda) v(end_run)
stop when v(end_run) > 0.8
tran 5n 300u 0 1n
wrdata span.dat v(DONE) v(COUNT) v(START) v(RST) v(SEL) v(CMP) i(vdda)
.endc
.end
