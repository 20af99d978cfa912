* felt4: felt's bias, ladder, buffer and core with the channel multiplexer and the parking amplifier
.include felt_core.spice

.subckt felt4 VDDA VSS VREF SNS_DRV SNS_SENSE SNS0 SNS1 SNS2 SNS3 ON0 ON1 ON2 ON3
+ PARK0 PARK1 PARK2 PARK3 RST DLY1 DLY0 SEL CMP
xbias  VDDA VSS PB NB felt_bias
xlad   VREF VSS VSTOP VSTART VG VSR felt_ladder
* the buffer's INN is its own pin, joined at the sensors' common node outside the macro
xbuf   VDDA VSS PB NB VSR SNS_SENSE SNS_DRV felt_buf
xpark  VDDA VSS PB NB VG VPK felt_park
xmux   VDDA VSS ON0 ON1 ON2 ON3 PARK0 PARK1 PARK2 PARK3 SNS_IN VPK SNS0 SNS1 SNS2 SNS3 felt_mux
xcore  VDDA VSS PB NB VG SNS_IN SNS_IN OUT VSTART VSTOP RST DLY1 DLY0 SEL CMP felt_core
.ends felt4
