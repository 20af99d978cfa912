felt leakage: current into the summing node with the reset switch open, OUT at 0.75 V and 1.25 V
.include ../spice/felt_core.spice
.include felt_io.spice

.param vdd=1.8

vdda VDDA 0 {vdd}

* TAP REFERENCE
* A lone ladder on its own source: the level that each rig's VG must hold.
vreft vreft_s 0 1.25
rreft vreft_s vref_t 1k
xlreft vref_t 0 vstop_t vstart_t vg_tap vsr_tap felt_ladder

* CORE WITH OUT AT EACH END OF ITS SWING
* SNS_IN is held at 0.70 V and OUT by a source; the summing node takes what the sources give.
.subckt leak_rig VDDA VSS SNS_IN OUT
* its own reference source and 1 kOhm, as the whole circuit has
vref  vref_s VSS 1.25
rref  vref_s VREF 1k
xbias VDDA VSS PB NB felt_bias
xlad  VREF VSS VSTOP VSTART VG VSR felt_ladder
xcore VDDA VSS PB NB VG SNS_IN SNS_IN OUT VSTART VSTOP RST DLY1 DLY0 SEL CMP felt_core
xdrst VDDA VSS VSS RST  bench_drv
xdsel VDDA VSS VSS SEL  bench_drv
xdd1  VDDA VSS VSS DLY1 bench_drv
xdd0  VDDA VSS VSS DLY0 bench_drv
xrx   VDDA VSS CMP cmp_rx bench_drv
.ends leak_rig

xlow  VDDA 0 sn_low out_low leak_rig
xhigh VDDA 0 sn_high out_high leak_rig
vsn_low  sn_low 0 0.7
vsn_high sn_high 0 0.7
vout_low  out_low 0 0.75
vout_high out_high 0 1.25

.control
set wr_singlescale
set wr_vecnames
op
wrdata leakage.dat i(vsn_low) i(vsn_high) v(vg_tap) v(xlow.vg) v(xhigh.vg)
.endc
.end
