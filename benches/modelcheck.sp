felt model check: every device of felt and of felt4 at one operating point
.include ../spice/felt.spice
.include ../spice/felt4.spice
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

* FELT4: channel 0 selected, 1 and 2 parked, 3 masked with its sensor shorted
vref4 vref4_s 0 1.25
rref4 vref4_s VREF4 1k
r40 DRV4 S40 1meg
r41 DRV4 S41 100k
r42 DRV4 S42 20meg
r43 DRV4 S43 1
xdut4 VDDA 0 VREF4 DRV4 DRV4 S40 S41 S42 S43 ON0 ON1 ON2 ON3 PARK0 PARK1 PARK2 PARK3
+ RST DLY1 DLY0 SEL CMP4 felt4
xon0 VDDA 0 VDDA ON0 bench_drv
xon1 VDDA 0 0 ON1 bench_drv
xon2 VDDA 0 0 ON2 bench_drv
xon3 VDDA 0 0 ON3 bench_drv
xpk0 VDDA 0 0 PARK0 bench_drv
xpk1 VDDA 0 VDDA PARK1 bench_drv
xpk2 VDDA 0 VDDA PARK2 bench_drv
xpk3 VDDA 0 0 PARK3 bench_drv

.control
op
echo "pb_v = $&v(xdut.pb)"
echo "nb_v = $&v(xdut.nb)"
echo "out_v = $&v(xdut.out)"
echo "vpk_v = $&v(xdut4.vpk)"
.endc
.end
