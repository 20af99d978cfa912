felt_cint capacitance
.param vdd=1.8
Vt top 0 dc 0.7 ac 1
Vb bot 0 dc 1.0
XDUT top bot felt_cint
.control
set wr_singlescale
ac lin 1 1Meg 1Meg
let c = abs(imag(i(vt)))/(2*pi*1e6)*1e12
echo "cint_pf = $&c"
.endc
.end
