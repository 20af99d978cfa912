felt4 scan: four channels at 100 kOhm, 330 kOhm, 1 MOhm and 2.2 MOhm, then four at 100 kOhm, whole circuit and sequencer
.include ../spice/felt4.spice
.include felt4_io.spice

.param vdd=1.8 vddd=1.8

* SUPPLIES AND REFERENCE
vdda  VDDA 0 {vdd}
vdddd VDDD 0 {vddd}
vref  vref_s 0 1.25
rref  vref_s VREF 1k

* SENSORS
* The bench swaps every sensor for 100 kOhm at 58 us, between the two scans, while the
* sequencer is idle and every channel parked. The drive ends meet at SNS_COM, where the
* sense line joins.
rline SNS_DRV SNS_COM 1m
rsense SNS_COM SNS_SENSE 1m
.model swsensor sw vt=0.5 vh=0.1 ron=1m roff=1e15
vfirst first 0 pwl(0 1 58u 1 58.01u 0)
vsecond second 0 pwl(0 0 58u 0 58.01u 1)
sa0 SNS_COM a0 first 0 swsensor
ra0 a0 SNS0 100k
sa1 SNS_COM a1 first 0 swsensor
ra1 a1 SNS1 330k
sa2 SNS_COM a2 first 0 swsensor
ra2 a2 SNS2 1meg
sa3 SNS_COM a3 first 0 swsensor
ra3 a3 SNS3 2.2meg
sb0 SNS_COM b0 second 0 swsensor
rb0 b0 SNS0 100k
sb1 SNS_COM b1 second 0 swsensor
rb1 b1 SNS1 100k
sb2 SNS_COM b2 second 0 swsensor
rb2 b2 SNS2 100k
sb3 SNS_COM b3 second 0 swsensor
rb3 b3 SNS3 100k
cd0 SNS_COM 0 10p
cd1 SNS_COM 0 10p
cd2 SNS_COM 0 10p
cd3 SNS_COM 0 10p
cs0 SNS0 0 10p
cs1 SNS1 0 10p
cs2 SNS2 0 10p
cs3 SNS3 0 10p

xdut VDDA 0 VREF SNS_DRV SNS_SENSE SNS0 SNS1 SNS2 SNS3 ON0 ON1 ON2 ON3
+ PARK0 PARK1 PARK2 PARK3 RST DLY1 DLY0 SEL CMP felt4

* SEQUENCER: no mask, one ramp a channel; scans started at 1 us and 60 us
vrstn RSTN  0 pwl(0 0 200n 0 201n {vddd})
vstrt START 0 pwl(0 0 1u 0 1.001u {vddd} 1.1u {vddd} 1.101u 0 60u 0 60.001u {vddd} 60.1u {vddd} 60.101u 0)
vmask MASK 0 0
vnr1 NR1 0 0
vnr0 NR0 0 0
xscn VDDD VDDA 0 RSTN START MASK MASK MASK MASK MASK MASK MASK NR1 NR1 NR1 NR1 NR1 NR0 CMP
+ RST SEL DLY1 DLY0 ON0 ON1 ON2 ON3 PARK0 PARK1 PARK2 PARK3 DONE BUSY
+ ERRO0 ERRO1 ERRO2 ERRO3 ERRS0 ERRS1 ERRS2 ERRS3 FM0 FM1 FM2 FM3 COUNT0 COUNT1 COUNT2 COUNT3 bench_scan

* END OF RUN
* A delayed copy of DONE, armed after 62 us, ends the run once the second scan's counts
* have been read out; ngspice then reports the transient as interrupted.
edone done_copy 0 DONE 0 1
rdone done_copy done_late 100k
cdone done_late 0 1p
bdone end_run 0 v = time > 62u ? v(done_late) : 0

.control
* A step of at most 1 ns, the controller's time unit, so that no rejected step takes
* ngspice back behind the time that Icarus has reached.
set wr_singlescale
set wr_vecnames
save v(DONE) v(START) v(COUNT0) v(COUNT1) v(COUNT2) v(COUNT3) v(ERRO0) v(ERRO1) v(ERRO2) v(ERRO3)
+ v(ERRS0) v(ERRS1) v(ERRS2) v(ERRS3) i(vdda) v(end_run)
stop when v(end_run) > 0.8
* 2 ns steps at most, as the other whole-circuit transients take
tran 5n 90u 0 2n
wrdata scan4.dat v(DONE) v(START) v(COUNT0) v(COUNT1) v(COUNT2) v(COUNT3) v(ERRO0) v(ERRO1) v(ERRO2) v(ERRO3)
+ v(ERRS0) v(ERRS1) v(ERRS2) v(ERRS3) i(vdda)
.endc
.end
