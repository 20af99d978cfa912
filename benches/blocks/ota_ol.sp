felt_ota open-loop gain and supply current
.param vdd=1.8
.param vset=0.75 iload=0
Vdd vdda 0 {vdd}
* bias from felt_bias on its own supply, so the OTA's current stays apart
Vbias vddb 0 {vdd}
XBIAS vddb 0 pb nb felt_bias
Vinp inp 0 0.7
* DC servo through a very slow low-pass sets OUT = vset, open at every measured frequency
Eerr e 0 out 0 1
Rf e f 1
Cf f 0 1e9
Esv ndc 0 f 0 1
Vtg ndc2 ndc {-vset}
Eadd inn0 0 ndc2 0 1
Vac inn inn0x dc 0 ac 1
Vg0 inn0x inn0b 0.7
Rlink inn0b inn0 1m
* sensor current leaving OUT
Il out 0 {iload}
Cl out 0 5.6p
XDUT vdda 0 pb nb inp inn out felt_ota
.control
set wr_singlescale
let a0min = 1000
foreach vsv 0.75 1.25
  foreach ilv 0 5e-6
    alterparam vset = $vsv
    alterparam iload = $ilv
    reset
    op
    echo "op_out = $&v(out) at iload $ilv"
    ac dec 10 0.1 1e9
    meas ac a0 find vdb(out) at=1
    meas ac a1 find vdb(xdut.x) at=1
    meas ac ugf when vdb(out)=0
    echo "a0_db_case = $&a0 a1_db_case = $&a1 ugf_case_mhz = $&ugf"
    if a0 < a0min
      let a0min = a0
    end
  end
end
echo "a0_db = $&a0min"
alterparam vset = 1.0
alterparam iload = 0
reset
op
let iddua = -i(vdd)*1e6
echo "idd_ua = $&iddua"
.endc
.end
