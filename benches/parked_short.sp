felt4 parked short: channels 0 and 2 scanned, then again with channel 2's sensor shorted while parked
.include ../spice/felt4.spice
.include felt4_io.spice

.param vdd=1.8 vddd=1.8

* SUPPLIES AND REFERENCE
vdda  VDDA 0 {vdd}
vdddd VDDD 0 {vddd}
vref  vref_s 0 1.25
rref  vref_s VREF 1k

* SENSORS
* Channel 0 at 1 MOhm, 1 and 3 at 100 kOhm and masked, 2 at 100 kOhm until the bench
* shorts it at 19 us, after the first scan, while it is parked.
rline SNS_DRV SNS_COM 1m
rsense SNS_COM SNS_SENSE 1m
r0 SNS_COM SNS0 1meg
r1 SNS_COM SNS1 100k
r2 SNS_COM SNS2 100k
r3 SNS_COM SNS3 100k
.model swshort sw vt=0.5 vh=0.1 ron=1 roff=1e15
vshort short 0 pwl(0 0 19u 0 19.01u 1)
s2 SNS_COM SNS2 short 0 swshort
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

* SEQUENCER: channels 1 and 3 masked, one ramp a channel; scans started at 1 us and 20 us
vrstn RSTN  0 pwl(0 0 200n 0 201n {vddd})
vstrt START 0 pwl(0 0 1u 0 1.001u {vddd} 1.1u {vddd} 1.101u 0 20u 0 20.001u {vddd} 20.1u {vddd} 20.101u 0)
vhi HI 0 {vddd}
vlo LO 0 0
xscn VDDD VDDA 0 RSTN START HI LO HI LO LO LO LO LO LO LO LO LO LO CMP
+ RST SEL DLY1 DLY0 ON0 ON1 ON2 ON3 PARK0 PARK1 PARK2 PARK3 DONE BUSY
+ ERRO0 ERRO1 ERRO2 ERRO3 ERRS0 ERRS1 ERRS2 ERRS3 FM0 FM1 FM2 FM3 COUNT0 COUNT1 COUNT2 COUNT3 bench_scan

* END OF RUN after the second scan's flags have been read out
edone done_copy 0 DONE 0 1
rdone done_copy done_late 100k
cdone done_late 0 1p
bdone end_run 0 v = time > 22u ? v(done_late) : 0

.control
set wr_singlescale
set wr_vecnames
save v(ON0) v(SEL) v(CMP) v(DONE) v(ERRO0) v(ERRO1) v(ERRO2) v(ERRO3) v(ERRS0) v(ERRS1) v(ERRS2) v(ERRS3)
+ v(FM0) v(FM1) v(FM2) v(FM3) v(end_run)
stop when v(end_run) > 0.8
* 2 ns steps at most, as the other whole-circuit transients take
tran 5n 80u 0 2n
wrdata parked_short.dat v(ON0) v(SEL) v(CMP) v(DONE) v(ERRO0) v(ERRO1) v(ERRO2) v(ERRO3)
+ v(ERRS0) v(ERRS1) v(ERRS2) v(ERRS3) v(FM0) v(FM1) v(FM2) v(FM3)
.endc
.end
