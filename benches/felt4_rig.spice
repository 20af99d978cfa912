* felt4 rig: channel 0 read, its neighbours parked, open or masked; released and switched by the bench
* Parameters: vdd, ripple (peak to peak), phase (delay of the first edge), period; rsens
* (channel 0), rpark (channels 2 and 3), r1 (channel 1), park1 (channel 1 parked, 1, or
* masked, 0), rline (drive line from SNS_DRV to the sensors' common node).

* SUPPLY WITH RIPPLE, REFERENCE
vdda VDDA 0 pulse({vdd-ripple/2} {vdd+ripple/2} {phase} 1n 1n {period/2-1n} {period})
vref vref_s 0 1.25
rref vref_s VREF 1k

* SENSORS
* The drive ends meet at SNS_COM, beyond the pin and the drive line; the sense line joins
* SNS_SENSE there and carries no sensor current.
rline SNS_DRV SNS_COM {rline}
rsense SNS_COM SNS_SENSE 1m
r0  SNS_COM SNS0 {rsens}
r1  SNS_COM SNS1 {r1}
r2  SNS_COM SNS2 {rpark}
r3  SNS_COM SNS3 {rpark}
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

* CHANNELS: 0 selected, 2 and 3 parked, 1 parked or masked
vpk1 pk1_s 0 {park1*vdd}
xdon0 VDDA 0 VDDA  ON0   bench_drv
xdon1 VDDA 0 0     ON1   bench_drv
xdon2 VDDA 0 0     ON2   bench_drv
xdon3 VDDA 0 0     ON3   bench_drv
xdpk0 VDDA 0 0     PARK0 bench_drv
xdpk1 VDDA 0 pk1_s PARK1 bench_drv
xdpk2 VDDA 0 VDDA  PARK2 bench_drv
xdpk3 VDDA 0 VDDA  PARK3 bench_drv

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
