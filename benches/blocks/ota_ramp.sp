felt integrator ramp: input error VG - SNS_IN during the ramp (felt_ota + felt_cint + felt_rst, released at 300 ns)
.param vdd=1.8
.param rs=100k
Vdd vdda 0 {vdd}
* bias from felt_bias itself, so the lag follows its current over T and V
XBIAS vdda 0 pb nb felt_bias
* integrator: INP at VG, INN on the summing node
Vvg vg 0 0.7
XOTA vdda 0 pb nb vg sns out felt_ota
XCI sns out felt_cint
* reset switch closed until 300 ns, DLY = 0
Vrst rst 0 pwl(0 {vdd} 300n {vdd} 300.2n 0)
XRST vdda 0 rst 0 0 sns out felt_rst
* sensor with 10 pF on each pin, driven side at VSR = 0.2 V
Csns sns 0 10p
Rsns sns drv {rs}
Cdrv drv 0 10p
Vdrv drv 0 0.2
* comparator gate and wiring on OUT
Ccmp out 0 0.5p
.nodeset v(sns)=0.7 v(out)=0.7
.control
set wr_singlescale
save v(out) v(sns) v(vg)
* 100 kOhm: slope 0.5 V/us, OUT 0.8 V at ~0.5 us, 1.2 V at ~1.3 us (1.45 us with Cint high)
tran 1n 1.8u
let verr = (v(vg) - v(sns))*1000
meas tran t08 when v(out)=0.8 rise=1
meas tran t12 when v(out)=1.2 rise=1
meas tran vg_err_mv avg verr from=$&t08 to=$&t12
meas tran vg_err_pk_mv max verr from=300n to=$&t12
let tr_ns = (t12 - t08)*1e9
echo "ramp_100k_ns = $&tr_ns"
* the lag's time offset: the summing-node error over the sensor's 0.5 V, times R C
let lag_ns = vg_err_mv/500 * 100e3 * 10e-12 * 1e9
echo "lag_100k_ns = $&lag_ns"
* 1 MOhm: slope 50 mV/us
alterparam rs = 1Meg
reset
tran 5n 12.5u
let verr = (v(vg) - v(sns))*1000
meas tran t08m when v(out)=0.8 rise=1
meas tran t12m when v(out)=1.2 rise=1
meas tran vg_err_1m_mv avg verr from=$&t08m to=$&t12m
.endc
.end
