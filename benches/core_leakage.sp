felt core leakage: current into SNS_IN with the reset switch open, OUT at 0.75 V and 1.25 V
.param vdd=1.8

vdda VDDA 0 {vdd}

* BIAS LINES AND TAPS
* The contract's unit diodes at 1 uA stand in for felt_bias; the taps are held as the ladder holds them.
ipb PB 0 1u
xpb PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
inb VDDA NB 1u
xnb NB NB 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vvg    VG     0 0.7
vstart VSTART 0 0.75
vstop  VSTOP  0 1.25

* CORE, SWITCH OPEN
* SNS_IN and OUT held by sources; the OTA's INN sits on SNS_IN as at the top.
xlow  VDDA 0 PB NB VG sn_low  sn_low  out_low  VSTART VSTOP 0 0 0 0 cmp_low  felt_core
xhigh VDDA 0 PB NB VG sn_high sn_high out_high VSTART VSTOP 0 0 0 0 cmp_high felt_core
vsn_low   sn_low   0 0.7
vsn_high  sn_high  0 0.7
vout_low  out_low  0 0.75
vout_high out_high 0 1.25
ccl cmp_low  0 5f
cch cmp_high 0 5f

.control
op
let il = abs(i(vsn_low))*1e12
let ih = abs(i(vsn_high))*1e12
echo "ileak_low_pa = $&il"
echo "ileak_high_pa = $&ih"
let ileak_pa = il
if ih > il
  let ileak_pa = ih
end
echo "ileak_pa = $&ileak_pa"
.endc
.end
