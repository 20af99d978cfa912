felt4 idle: the integrator in reset with every ON path open and every channel parked, before and after channel 0 is read for 2 us
.include ../spice/felt4.spice
.include felt_io.spice

.param vdd=1.8

vdda VDDA 0 {vdd}
vref vref_s 0 1.25
rref vref_s VREF 1k

* SENSORS: channel 0 at 1 MOhm, 1 to 3 at 100 kOhm, 10 pF on every pin
rline SNS_DRV SNS_COM 1m
rsense SNS_COM SNS_SENSE 1m
r0 SNS_COM SNS0 1meg
r1 SNS_COM SNS1 100k
r2 SNS_COM SNS2 100k
r3 SNS_COM SNS3 100k
csd SNS_COM 0 10p
cs0 SNS0 0 10p
cs1 SNS1 0 10p
cs2 SNS2 0 10p
cs3 SNS3 0 10p

* CONTROLS: ON0 closed from 3 to 5 us, PARK0 open around it; RST high throughout
von0 on0_s 0 pwl(0 0 3u 0 3.01u {vdd} 5u {vdd} 5.01u 0)
vpk0 pk0_s 0 pwl(0 {vdd} 2.9u {vdd} 2.91u 0 5.1u 0 5.11u {vdd})
xdut VDDA 0 VREF SNS_DRV SNS_SENSE SNS0 SNS1 SNS2 SNS3 ON0 ON1 ON2 ON3
+ PARK0 PARK1 PARK2 PARK3 RST DLY1 DLY0 SEL CMP felt4
xdon0 VDDA 0 on0_s ON0   bench_drv
xdon1 VDDA 0 0     ON1   bench_drv
xdon2 VDDA 0 0     ON2   bench_drv
xdon3 VDDA 0 0     ON3   bench_drv
xdpk0 VDDA 0 pk0_s PARK0 bench_drv
xdpk1 VDDA 0 VDDA  PARK1 bench_drv
xdpk2 VDDA 0 VDDA  PARK2 bench_drv
xdpk3 VDDA 0 VDDA  PARK3 bench_drv
xdrst VDDA 0 VDDA  RST   bench_drv
xdsel VDDA 0 0     SEL   bench_drv
xdd1  VDDA 0 0     DLY1  bench_drv
xdd0  VDDA 0 0     DLY0  bench_drv
xrx   VDDA 0 CMP   cmp_rx bench_drv

.control
save v(CMP)
tran 2n 8u 0 2n
* The comparator's output while no path is closed, before channel 0 is read and after its
* path has opened again. In reset OUT sits about 49 mV under the comparator's reference
* (VSTART, SEL low), so a reset loop that oscillates swings OUT across it and CMP toggles;
* a quiet one leaves CMP at its rail. Only pins are probed, so that the bench also runs on
* a layout whose inner nets lose their names.
meas tran cmp_before pp v(CMP) from=1.5u to=2.9u
meas tran cmp_after pp v(CMP) from=6u to=8u
let idle_cmp_pp_mv = 1000*max(cmp_before, cmp_after)
echo "idle_cmp_pp_mv = $&idle_cmp_pp_mv"
.endc
.end
