felt ripple: 1 MOhm ramp time with no ripple, then a 50 mV, 10 MHz square ripple on VDDA at four phases
.include ../spice/felt.spice
.include felt_io.spice

.param vdd=1.8 ripple=0 phase=0 period=100n

.include ripple_rig.spice

.control
set wr_singlescale
set wr_vecnames
save v(CMP) v(SEL) v(end_run)
* each transient ends 0.2 us after its stop crossing (end_run, ripple_rig.spice)
stop when v(end_run) > 0.8
tran 2n 15u
wrdata ripple_none.dat v(CMP) v(SEL)
alterparam ripple=50m
alterparam phase=0
reset
tran 2n 15u
wrdata ripple_0.dat v(CMP) v(SEL)
alterparam phase=25n
reset
tran 2n 15u
wrdata ripple_25.dat v(CMP) v(SEL)
alterparam phase=50n
reset
tran 2n 15u
wrdata ripple_50.dat v(CMP) v(SEL)
alterparam phase=75n
reset
tran 2n 15u
wrdata ripple_75.dat v(CMP) v(SEL)
.endc
.end
