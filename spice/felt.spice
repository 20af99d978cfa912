* felt: bias, ladder, sensor buffer and core; both INN joints are closed here
.include felt_core.spice

.subckt felt VDDA VSS VREF SNS_DRV SNS_IN RST DLY1 DLY0 SEL CMP
xbias  VDDA VSS PB NB felt_bias
xlad   VREF VSS VSTOP VSTART VG VSR felt_ladder
* the buffer's INN senses SNS_DRV at the pin, on a line of its own
xbuf   VDDA VSS PB NB VSR SNS_DRV SNS_DRV felt_buf
xcore  VDDA VSS PB NB VG SNS_IN SNS_IN OUT VSTART VSTOP RST DLY1 DLY0 SEL CMP felt_core
.ends felt
