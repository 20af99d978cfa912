felt model check: every device of the whole circuit at one operating point
.include ../spice/felt.spice
.include felt_io.spice

.param vdd=1.8 vddd=1.8

vdda VDDA 0 {vdd}
vref vref_s 0 1.25
rref vref_s VREF 1k
rsns SNS_DRV SNS_IN 1meg
xdut VDDA 0 VREF SNS_DRV SNS_IN RST DLY1 DLY0 SEL CMP felt

* DIGITAL INPUTS through the bench drivers, held: reset closed, tap 3, VSTART selected
vrst RSTI 0 {vdd}
vd1  D1I  0 {vdd}
vd0  D0I  0 {vdd}
vsel SELI 0 0
xdr  VDDA 0 RSTI RST  bench_drv
xd1  VDDA 0 D1I  DLY1 bench_drv
xd0  VDDA 0 D0I  DLY0 bench_drv
xds  VDDA 0 SELI SEL  bench_drv

.control
op
echo "pb_v = $&v(xdut.pb)"
echo "nb_v = $&v(xdut.nb)"
echo "out_v = $&v(xdut.out)"
.endc
.end
