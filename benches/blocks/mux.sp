felt_mux leakage into the summing node with a channel selected and with every channel open, and the closed path's resistance
.param vdd=1.8
Vdd vdda 0 {vdd}
Vhi hi 0 {vdd}
Vdrv drv 0 0.2

* SELECTED
* Channel 0 closed, SNS0 joined only through its path, so that its leakage reaches SNS_IN;
* channels 1 to 3 parked, each sensor 100 kOhm to the drive line. Current from the mux into
* SNS_IN flows on into VIN_S and reads positive.
VIN_S in_s 0 0.7
VPK_S pk_s 0 0.7
XSEL vdda 0 hi 0 0 0 0 hi hi hi in_s pk_s s0_s s1_s s2_s s3_s felt_mux
R1_S s1_s drv 100k
R2_S s2_s drv 100k
R3_S s3_s drv 100k

* OPEN
* Every channel open and parked.
VIN_O in_o 0 0.7
VPK_O pk_o 0 0.7
XOPEN vdda 0 0 0 0 0 hi hi hi hi in_o pk_o s0_o s1_o s2_o s3_o felt_mux
R0_O s0_o drv 100k
R1_O s1_o drv 100k
R2_O s2_o drv 100k
R3_O s3_o drv 100k

* MASKED
* Channel 0 closed as above; channels 1 to 3 masked with shorted sensors (SNSk on the drive
* line, ON and PARK open).
VIN_M in_m 0 0.7
VPK_M pk_m 0 0.7
XMASK vdda 0 hi 0 0 0 0 0 0 0 in_m pk_m s0_m drv drv drv felt_mux

* ON RESISTANCE
* Channel 0 closed with a 100 kOhm sensor (5 uA at VG), channels 1 to 3 parked.
VIN_R in_r 0 0.7
VPK_R pk_r 0 0.7
XRON vdda 0 hi 0 0 0 0 hi hi hi in_r pk_r s0_r s1_r s2_r s3_r felt_mux
R0_R s0_r drv 100k
R1_R s1_r drv 100k
R2_R s2_r drv 100k
R3_R s3_r drv 100k

.control
op
let isel = i(VIN_S)*1e12
let iopen = i(VIN_O)*1e12
let imask = i(VIN_M)*1e12
let sel = abs(isel)
let open = abs(iopen)
let mask = abs(imask)
let worst = sel
if open > sel
  let worst = open
end
let isns = (v(s0_r) - 0.2)/100e3
let ron = (0.7 - v(s0_r))/isns
echo "isel_signed_pa = $&isel"
echo "iopen_signed_pa = $&iopen"
echo "imasked_signed_pa = $&imask"
echo "ileak_sel_pa = $&sel"
echo "ileak_open_pa = $&open"
echo "ileak_masked_pa = $&mask"
echo "ileak_pa = $&worst"
echo "ron_ohm = $&ron"
.endc
.end
