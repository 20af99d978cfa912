felt4 leakage: current into the summing node at 105 C with channel 0 selected, the others parked or masked with shorted sensors
.include ../spice/felt_core.spice
.include felt_io.spice

.param vdd=1.8

vdda VDDA 0 {vdd}

* TAP REFERENCE
* A lone ladder on its own source: the level that each rig's VG must hold.
vreft vreft_s 0 1.25
rreft vreft_s vref_t 1k
xlreft vref_t 0 vstop_t vstart_t vg_tap vsr_tap felt_ladder

* RIG
* felt4 with channel 0 closed and no sensor on SNS0, so that everything joined to the
* summing node leaks into the source that holds SNS_IN; channels 1 to 3 parked on
* 100 kOhm (park=1, rsns=100k) or masked with their sensors shorted (park=0, rsns=1).
.subckt leak4_rig VDDA VSS SNS_IN OUT park=1 rsns=100k
vref  vref_s VSS 1.25
rref  vref_s VREF 1k
xbias VDDA VSS PB NB felt_bias
xlad  VREF VSS VSTOP VSTART VG VSR felt_ladder
xbuf  VDDA VSS PB NB VSR SNS_DRV SNS_DRV felt_buf
xpark VDDA VSS PB NB VG VPK felt_park
xmux  VDDA VSS ON0 ON1 ON2 ON3 PARK0 PARK1 PARK2 PARK3 SNS_IN VPK SNS0 SNS1 SNS2 SNS3 felt_mux
xcore VDDA VSS PB NB VG SNS_IN SNS_IN OUT VSTART VSTOP RST DLY1 DLY0 SEL CMP felt_core
r1 SNS_DRV SNS1 {rsns}
r2 SNS_DRV SNS2 {rsns}
r3 SNS_DRV SNS3 {rsns}
vpk pk_s VSS {park*vdd}
xdon0 VDDA VSS VDDA ON0 bench_drv
xdon1 VDDA VSS VSS ON1 bench_drv
xdon2 VDDA VSS VSS ON2 bench_drv
xdon3 VDDA VSS VSS ON3 bench_drv
xdpk0 VDDA VSS VSS PARK0 bench_drv
xdpk1 VDDA VSS pk_s PARK1 bench_drv
xdpk2 VDDA VSS pk_s PARK2 bench_drv
xdpk3 VDDA VSS pk_s PARK3 bench_drv
xdrst VDDA VSS VSS RST  bench_drv
xdsel VDDA VSS VSS SEL  bench_drv
xdd1  VDDA VSS VSS DLY1 bench_drv
xdd0  VDDA VSS VSS DLY0 bench_drv
xrx   VDDA VSS CMP cmp_rx bench_drv
.ends leak4_rig

* PARKED AND MASKED, OUT AT EACH END OF ITS SWING
xpl VDDA 0 sn_pl out_low  leak4_rig park=1 rsns=100k
xph VDDA 0 sn_ph out_high leak4_rig park=1 rsns=100k
xml VDDA 0 sn_ml out_low  leak4_rig park=0 rsns=1
xmh VDDA 0 sn_mh out_high leak4_rig park=0 rsns=1
vsn_pl sn_pl 0 0.7
vsn_ph sn_ph 0 0.7
vsn_ml sn_ml 0 0.7
vsn_mh sn_mh 0 0.7
vout_low  out_low 0 0.75
vout_high out_high 0 1.25

.control
set wr_singlescale
set wr_vecnames
op
wrdata leakage4.dat i(vsn_pl) i(vsn_ph) i(vsn_ml) i(vsn_mh) v(vg_tap) v(xpl.vg) v(xph.vg) v(xml.vg) v(xmh.vg)
.endc
.end
