felt macro: the bias across a 1 MOhm sensor in reset against its share of VREF, the drawn macro alone
.include ../spice/felt.spice
.include felt_io.spice

.param vdd=1.8

vdda VDDA 0 {vdd}
vref vref_s 0 1.25
rref vref_s VREF 1k

* SENSOR
rsns SNS_DRV SNS_IN 1meg
csd  SNS_DRV 0 10p
csi  SNS_IN 0 10p

* IN RESET: the OTA holds SNS_IN at VG through the closed switch
xdut VDDA 0 VREF SNS_DRV SNS_IN RST DLY1 DLY0 SEL CMP felt
xdrst VDDA 0 VDDA RST  bench_drv
xdsel VDDA 0 0    SEL  bench_drv
xdd1  VDDA 0 0    DLY1 bench_drv
xdd0  VDDA 0 0    DLY0 bench_drv
xrx   VDDA 0 CMP  cmp_rx bench_drv

.control
op
* VG - VSR is ten of the ladder's 25 units below VREF's pin
let bias_mv = (v(SNS_IN) - v(SNS_DRV))*1000
let share_mv = v(VREF)*400
let bias_err_mv = abs(bias_mv - share_mv)
echo "sensor_bias_mv = $&bias_mv"
echo "vref_share_mv = $&share_mv"
echo "bias_err_mv = $&bias_err_mv"
let idd_ua = abs(i(vdda))*1e6
echo "idd_reset_ua = $&idd_ua"
.endc
.end
