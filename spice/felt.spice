* felt: bias, ladder, sensor buffer and core; both INN joints are closed here
.include felt_core.spice

.subckt felt VDDA VSS VREF SNS_DRV SNS_IN RST DLY1 DLY0 SEL CMP
xbias  VDDA VSS PB NB felt_bias
xlad   VREF VSS VSTOP VSTART VG VSR felt_ladder
xbuf   VDDA VSS PB NB VSR SNS_DRV SNS_DRV felt_buf
xcore  VDDA VSS PB NB VG SNS_IN SNS_IN OUT VSTART VSTOP RST DLY1 DLY0 SEL CMP felt_core

* wire loads
cw_pb     PB     VSS 20f
cw_nb     NB     VSS 20f
cw_vstop  VSTOP  VSS 10f
cw_vstart VSTART VSS 10f
cw_vg     VG     VSS 10f
cw_vsr    VSR    VSS 10f
.ends felt
