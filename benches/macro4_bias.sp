felt4 macro: the bias across the selected 1 MOhm sensor and across a parked 100 kOhm sensor in reset, against their share of VREF, the drawn macro alone
.include ../spice/felt4.spice
.include felt_io.spice

.param vdd=1.8

vdda VDDA 0 {vdd}
vref vref_s 0 1.25
rref vref_s VREF 1k

* SENSORS: the drive and sense lines joined at the common node; channel 0 at 1 MOhm,
* channels 1 to 3 at 100 kOhm, 10 pF on every pin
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

* IN RESET, CHANNEL 0 SELECTED, THE OTHERS PARKED
xdut VDDA 0 VREF SNS_DRV SNS_SENSE SNS0 SNS1 SNS2 SNS3 ON0 ON1 ON2 ON3
+ PARK0 PARK1 PARK2 PARK3 RST DLY1 DLY0 SEL CMP felt4
xdon0 VDDA 0 VDDA ON0   bench_drv
xdon1 VDDA 0 0    ON1   bench_drv
xdon2 VDDA 0 0    ON2   bench_drv
xdon3 VDDA 0 0    ON3   bench_drv
xdpk0 VDDA 0 0    PARK0 bench_drv
xdpk1 VDDA 0 VDDA PARK1 bench_drv
xdpk2 VDDA 0 VDDA PARK2 bench_drv
xdpk3 VDDA 0 VDDA PARK3 bench_drv
xdrst VDDA 0 VDDA RST   bench_drv
xdsel VDDA 0 0    SEL   bench_drv
xdd1  VDDA 0 0    DLY1  bench_drv
xdd0  VDDA 0 0    DLY0  bench_drv
xrx   VDDA 0 CMP  cmp_rx bench_drv

.control
op
* VG - VSR is ten of the ladder's 25 units below VREF's pin
let share_mv = v(VREF)*400
let bias_mv = (v(SNS0) - v(SNS_COM))*1000
let bias_err_mv = abs(bias_mv - share_mv)
let park_mv = (v(SNS1) - v(SNS_COM))*1000
let park_err_mv = abs(park_mv - share_mv)
echo "sensor_bias_mv = $&bias_mv"
echo "vref_share_mv = $&share_mv"
echo "bias_err_mv = $&bias_err_mv"
echo "parked_bias_mv = $&park_mv"
echo "parked_err_mv = $&park_err_mv"
let idd_ua = abs(i(vdda))*1e6
echo "idd_reset_ua = $&idd_ua"
.endc
.end
