felt_cmp block bench: delay on 0.5 V/us and 2.5 mV/us ramps at INN = 0.75 V and 1.25 V, recovery from 0.5 V overdrive, VDDA ripple
.param vdd=1.8
* bias lines (bench only): 1 uA into the contract diodes, on a clean supply
VDDB vb 0 {vdd}
IPB PB 0 1u
XPB PB PB vb vb sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
INB vb NB 1u
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
VDD vd 0 {vdd}
EH hv 0 vd 0 0.5
* fast ramp 0.5 V/us from INN - 50 mV: crosses INN at 200 ns
VNL innl 0 0.75
VNH innh 0 1.25
VPFL ipfl 0 PWL(0 0.70 100n 0.70 400n 0.85)
VPFH ipfh 0 PWL(0 1.20 100n 1.20 400n 1.35)
XFL vd 0 PB NB ipfl innl ofl felt_cmp
XFH vd 0 PB NB ipfh innh ofh felt_cmp
CFL ofl 0 5f
CFH ofh 0 5f
* slow ramp 2.5 mV/us from INN - 5 mV: crosses INN at 2.1 us
VPSL ipsl 0 PWL(0 0.745 100n 0.745 6.1u 0.760)
VPSH ipsh 0 PWL(0 1.245 100n 1.245 6.1u 1.260)
XSL vd 0 PB NB ipsl innl osl felt_cmp
XSH vd 0 PB NB ipsh innh osh felt_cmp
CSL osl 0 5f
CSH osh 0 5f
* recovery 1: INP = 1.25 V, INN = 0.75 V (0.5 V overdrive), at 1 us INN steps up by 0.51 V (1 ns edge)
VPR1 ipr1 0 1.25
VNR1 inr1 0 PWL(0 0.75 1u 0.75 1.001u 1.26)
XR1 vd 0 PB NB ipr1 inr1 or1 felt_cmp
CR1 or1 0 5f
* recovery 2 (the ramp's own case): INP = 0.76 V just past VSTART, at 1 us INN steps 0.75 -> 1.25 V
VPR2 ipr2 0 0.76
VNR2 inr2 0 PWL(0 0.75 1u 0.75 1.001u 1.25)
XR2 vd 0 PB NB ipr2 inr2 or2 felt_cmp
CR2 or2 0 5f
* ripple: 50 mV 10 MHz square on VDDA (2 ns edges), 50 mV/us ramp (1 MOhm) from INN - 10 mV
VDR vdr 0 PULSE({vdd-0.025} {vdd+0.025} 0 2n 2n 48n 100n)
EHR hvr 0 vdr 0 0.5
VPML ipml 0 PWL(0 0.74 100n 0.74 600n 0.765)
VPMH ipmh 0 PWL(0 1.24 100n 1.24 600n 1.265)
XML vd 0 PB NB ipml innl oml felt_cmp
XMH vd 0 PB NB ipmh innh omh felt_cmp
XRL vdr 0 PB NB ipml innl orl felt_cmp
XRH vdr 0 PB NB ipmh innh orh felt_cmp
CML oml 0 5f
CMH omh 0 5f
CRL orl 0 5f
CRH orh 0 5f
.control
save v(hv) v(hvr) v(ofl) v(ofh) v(osl) v(osh) v(or1) v(or2) v(oml) v(omh) v(orl) v(orh) i(VDD)
tran 0.05n 1.3u
meas tran tfl when v(ofl)=v(hv) rise=1
meas tran tfh when v(ofh)=v(hv) rise=1
meas tran tr1 when v(or1)=v(hv) fall=1
meas tran tr2 when v(or2)=v(hv) fall=1
meas tran tml when v(oml)=v(hv) rise=1
meas tran tmh when v(omh)=v(hv) rise=1
meas tran trl when v(orl)=v(hvr) rise=1
meas tran trh when v(orh)=v(hvr) rise=1
let dly_lo_ns = (tfl - 200e-9) * 1e9
let dly_hi_ns = (tfh - 200e-9) * 1e9
let ddly_ns = abs(dly_hi_ns - dly_lo_ns)
let rec1_ns = (tr1 - 1e-6) * 1e9
let rec2_ns = (tr2 - 1e-6) * 1e9
let rec_ns = max(rec1_ns, rec2_ns)
let dly_mid_lo_ns = (tml - 300e-9) * 1e9
let dly_mid_hi_ns = (tmh - 300e-9) * 1e9
let rip_lo_mv = abs(trl - tml) * 5e4 * 1e3
let rip_hi_mv = abs(trh - tmh) * 5e4 * 1e3
let rip_shift_mv = max(rip_lo_mv, rip_hi_mv)
let rip_dshift_mv = abs(trh - trl - tmh + tml) * 5e4 * 1e3
echo "dly_lo_ns = $&dly_lo_ns"
echo "dly_hi_ns = $&dly_hi_ns"
echo "ddly_ns = $&ddly_ns"
echo "rec1_ns = $&rec1_ns"
echo "rec2_ns = $&rec2_ns"
echo "rec_ns = $&rec_ns"
echo "dly_1meg_lo_ns = $&dly_mid_lo_ns"
echo "dly_1meg_hi_ns = $&dly_mid_hi_ns"
echo "rip_lo_mv = $&rip_lo_mv"
echo "rip_hi_mv = $&rip_hi_mv"
echo "rip_shift_mv = $&rip_shift_mv"
echo "rip_dshift_mv = $&rip_dshift_mv"
tran 1n 8u
meas tran tsl when v(osl)=v(hv) rise=1
meas tran tsh when v(osh)=v(hv) rise=1
let dly_slow_lo_ns = (tsl - 2.1e-6) * 1e9
let dly_slow_hi_ns = (tsh - 2.1e-6) * 1e9
let ddly_slow_ns = abs(dly_slow_hi_ns - dly_slow_lo_ns)
echo "dly_slow_lo_ns = $&dly_slow_lo_ns"
echo "dly_slow_hi_ns = $&dly_slow_hi_ns"
echo "ddly_slow_ns = $&ddly_slow_ns"
.endc
.end
