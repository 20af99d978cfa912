felt model: whole circuit on 330 kOhm and 4.7 MOhm ramps at the corner, resistances that neither the trim nor the agreement uses
.include header.spice
.include cells.spice
.include ../../spice/felt.spice
.include ../felt_io.spice
* felt.spice brings the schematic felt_core as well: ngspice keeps the first definition, the
* drawn core from cells.spice, and warns of the second.

* CONDITIONS
* The corner's own temperature and supply, as the header sets them.
.param rsns=330k

* SUPPLY, REFERENCE
vdda VDDA 0 {vdd}
vref vref_s 0 1.25
rref vref_s VREF 1k

* SENSOR
rsns SNS_DRV SNS_IN {rsns}
csd  SNS_DRV 0 10p
csi  SNS_IN 0 10p

xdut VDDA 0 VREF SNS_DRV SNS_IN RST DLY1 DLY0 SEL CMP felt

* RESET AND REFERENCE SELECT
* Timed by the bench: release at 0.5 us, VSTOP selected once OUT is about 0.15 V up the ramp.
.param tsel={0.5u + 0.3*rsns*10p}
vrst  rst_s 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vsel  sel_s 0 pwl(0 0 {tsel} 0 {tsel+1n} {vdd})
xdrst VDDA 0 rst_s RST  bench_drv
xdsel VDDA 0 sel_s SEL  bench_drv
xdd1  VDDA 0 0     DLY1 bench_drv
xdd0  VDDA 0 0     DLY0 bench_drv
xrx   VDDA 0 CMP   cmp_rx bench_drv

.control
set wr_singlescale
set wr_vecnames
save v(CMP) v(SEL)
foreach rv 330k 4700k
  alterparam rsns = $rv
  reset
  let stop = 1u + 1.4 * $rv * 10p
  tran 2n $&stop
  wrdata ramp_{$rv}.dat v(CMP) v(SEL)
end
.endc
.end
