felt_cmp block bench: trip points, hysteresis and offset at INN = 0.75 V and 1.25 V, supply current
.param vdd=1.8
* bias lines (bench only): 1 uA into the contract diodes
VDDB vb 0 {vdd}
IPB PB 0 1u
XPB PB PB vb vb sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
INB vb NB 1u
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* comparator at INN = 0.75 V, own supply for its current
V1 vd1 0 {vdd}
VN1 inn1 0 0.75
VP1 inp1 0 PWL(0 0.735 2u 0.735 62u 0.765 122u 0.735 124u 0.735)
X1 vd1 0 PB NB inp1 inn1 out1 felt_cmp
CL1 out1 0 5f
EH1 hv1 0 vd1 0 0.5
* comparator at INN = 1.25 V
V2 vd2 0 {vdd}
VN2 inn2 0 1.25
VP2 inp2 0 PWL(0 1.235 2u 1.235 62u 1.265 122u 1.235 124u 1.235)
X2 vd2 0 PB NB inp2 inn2 out2 felt_cmp
CL2 out2 0 5f
EH2 hv2 0 vd2 0 0.5
.control
save v(inp1) v(out1) v(inp2) v(out2) v(hv1) v(hv2) i(V1) i(V2)
tran 20n 124u
meas tran m_up1 find v(inp1) when v(out1)=v(hv1) rise=1
meas tran m_dn1 find v(inp1) when v(out1)=v(hv1) fall=1
meas tran m_up2 find v(inp2) when v(out2)=v(hv2) rise=1
meas tran m_dn2 find v(inp2) when v(out2)=v(hv2) fall=1
meas tran m_ilo avg i(V1) from=1u to=2u
meas tran m_ihi avg i(V1) from=120u to=121u
let up1 = (m_up1 - 0.75) * 1000
let dn1 = (m_dn1 - 0.75) * 1000
let up2 = (m_up2 - 1.25) * 1000
let dn2 = (m_dn2 - 1.25) * 1000
let hyst_lo_mv = up1 - dn1
let hyst_hi_mv = up2 - dn2
let hyst_min_mv = min(vecmin(hyst_lo_mv), vecmin(hyst_hi_mv))
let hyst_max_mv = max(vecmax(hyst_lo_mv), vecmax(hyst_hi_mv))
let offset_lo_mv = (up1 + dn1) / 2
let offset_hi_mv = (up2 + dn2) / 2
let offset_mv = max(abs(offset_lo_mv), abs(offset_hi_mv))
let doffset_mv = abs(offset_hi_mv - offset_lo_mv)
let idd_lo = -m_ilo * 1e6
let idd_hi = -m_ihi * 1e6
let idd_ua = max(idd_lo, idd_hi)
echo "trip_up_lo_mv = $&up1"
echo "trip_dn_lo_mv = $&dn1"
echo "trip_up_hi_mv = $&up2"
echo "trip_dn_hi_mv = $&dn2"
echo "hyst_lo_mv = $&hyst_lo_mv"
echo "hyst_hi_mv = $&hyst_hi_mv"
echo "hyst_min_mv = $&hyst_min_mv"
echo "hyst_max_mv = $&hyst_max_mv"
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_mv = $&offset_mv"
echo "doffset_mv = $&doffset_mv"
echo "idd_outlo_ua = $&idd_lo"
echo "idd_outhi_ua = $&idd_hi"
echo "idd_ua = $&idd_ua"
.endc
.end
