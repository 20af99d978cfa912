felt4 ripple: channel 0 at 1 MOhm, the others parked at 100 kOhm, with no ripple, then a 50 mV, 10 MHz square ripple on VDDA at four phases
.include ../spice/felt4.spice
.include felt_io.spice

.param vdd=1.8 ripple=0 phase=0 period=100n
.param rsens=1meg rpark=100k r1=100k park1=1 rline=1m

.include felt4_rig.spice

.control
set wr_singlescale
set wr_vecnames
save v(CMP) v(SEL) v(end_run)
* each transient ends 0.2 us after its stop crossing (end_run, felt4_rig.spice)
stop when v(end_run) > 0.8
tran 2n 15u
wrdata ripple4_none.dat v(CMP) v(SEL)
alterparam ripple=50m
alterparam phase=0
reset
tran 2n 15u
wrdata ripple4_0.dat v(CMP) v(SEL)
alterparam phase=25n
reset
tran 2n 15u
wrdata ripple4_25.dat v(CMP) v(SEL)
alterparam phase=50n
reset
tran 2n 15u
wrdata ripple4_50.dat v(CMP) v(SEL)
alterparam phase=75n
reset
tran 2n 15u
wrdata ripple4_75.dat v(CMP) v(SEL)
.endc
.end
