felt4 detuned ripple: channel 0 at 1 MOhm, the others parked at 100 kOhm, under 50 mV square ripple at 9.95 and 10.05 MHz, four phases each
.include ../spice/felt4.spice
.include felt_io.spice

.param vdd=1.8 ripple=0 phase=0 period=100n
.param rsens=1meg rpark=100k r1=100k park1=1 rline=1m

* A ripple period 0.5% off 100 ns puts the stop crossing half a period from where
* the start crossing's phase would put it, so the two crossings' errors add.
.include felt4_rig.spice

.control
set wr_singlescale
set wr_vecnames
save v(CMP) v(SEL) v(end_run)
* each transient ends 0.2 us after its stop crossing (end_run, felt4_rig.spice)
stop when v(end_run) > 0.8
tran 2n 15u
wrdata detuned4_none.dat v(CMP) v(SEL)
alterparam ripple=50m
alterparam period=100.5025n
alterparam phase=0
reset
tran 2n 15u
wrdata detuned4_low_0.dat v(CMP) v(SEL)
alterparam phase=25.1256n
reset
tran 2n 15u
wrdata detuned4_low_1.dat v(CMP) v(SEL)
alterparam phase=50.2513n
reset
tran 2n 15u
wrdata detuned4_low_2.dat v(CMP) v(SEL)
alterparam phase=75.3769n
reset
tran 2n 15u
wrdata detuned4_low_3.dat v(CMP) v(SEL)
alterparam period=99.5025n
alterparam phase=0
reset
tran 2n 15u
wrdata detuned4_high_0.dat v(CMP) v(SEL)
alterparam phase=24.8756n
reset
tran 2n 15u
wrdata detuned4_high_1.dat v(CMP) v(SEL)
alterparam phase=49.7513n
reset
tran 2n 15u
wrdata detuned4_high_2.dat v(CMP) v(SEL)
alterparam phase=74.6269n
reset
tran 2n 15u
wrdata detuned4_high_3.dat v(CMP) v(SEL)
.endc
.end
