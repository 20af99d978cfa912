felt4 crosstalk: channel 0 at 1 MOhm with its neighbours open, parked at 100 kOhm, and with channel 1 shorted and masked
.include ../spice/felt4.spice
.include felt_io.spice

* 100 Ohm in the shared drive line between SNS_DRV and the sensors' common node; the
* sense line joins SNS_SENSE at that node and carries no current.
.param vdd=1.8 ripple=0 phase=0 period=100n
.param rsens=1meg rpark=1e15 r1=1e15 park1=1 rline=100

.include felt4_rig.spice

.control
set wr_singlescale
set wr_vecnames
save v(CMP) v(SEL) v(end_run)
* each transient ends 0.2 us after its stop crossing (end_run, felt4_rig.spice)
stop when v(end_run) > 0.8
tran 2n 15u
wrdata crosstalk_open.dat v(CMP) v(SEL)
alterparam rpark=100k
alterparam r1=100k
reset
tran 2n 15u
wrdata crosstalk_parked.dat v(CMP) v(SEL)
alterparam r1=1
alterparam park1=0
reset
tran 2n 15u
wrdata crosstalk_masked.dat v(CMP) v(SEL)
.endc
.end
