felt_bias start-up on its own layout: 1 us and 1 ms VDDA ramps against a DC copy, external loads only
.param vdd=1.8
.param vmid={vdd/2}
* copy C: DC supply, its operating point is the settled value
VC VDDC 0 {vdd}
XC VDDC 0 PBC NBC felt_bias
* copy A: VDDA ramps from 0 V in 1 us; copy B: in 1 ms
VA VDDAA 0 PWL(0 0 1u {vdd})
XA VDDAA 0 PBA NBA felt_bias
VB VDDAB 0 PWL(0 0 1m {vdd})
XB VDDAB 0 PBB NBB felt_bias
* mirror loads: W=2/L=2 nfet_01v8 on NB, W=4/L=2 pfet_01v8_lvt on PB, drains at vdd/2
VM VM 0 {vmid}
VNC VM DNC 0
XNC DNC NBC 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
VPC SPC VDDC 0
XPC VM PBC SPC SPC sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
VNA VM DNA 0
XNA DNA NBA 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
VPA SPA VDDAA 0
XPA VM PBA SPA SPA sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
VNB VM DNB 0
XNB DNB NBB 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
VPB SPB VDDAB 0
XPB VM PBB SPB SPB sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
.control
save i(VC) i(VNC) i(VPC) i(VNA) i(VPA) i(VNB) i(VPB)
op
let inb0 = i(VNC)
let ipb0 = i(VPC)
let idd0 = -i(VC) + ipb0
tran 5n 1.02m 0 1u
meas tran ina find i(VNA) at=11u
meas tran ipa find i(VPA) at=11u
meas tran inb find i(VNB) at=1.01m
meas tran ipb find i(VPB) at=1.01m
* the ratio farthest from 1 of the four
let ra_n = ina/op1.inb0
let ra_p = ipa/op1.ipb0
let rb_n = inb/op1.inb0
let rb_p = ipb/op1.ipb0
let r = ra_n
if abs(ra_p - 1) > abs(r - 1)
  let r = ra_p
end
if abs(rb_n - 1) > abs(r - 1)
  let r = rb_n
end
if abs(rb_p - 1) > abs(r - 1)
  let r = rb_p
end
let i_nb_ua = op1.inb0*1e6
let i_pb_ua = abs(op1.ipb0*1e6)
let idd_ua = op1.idd0*1e6
echo "start_ratio = $&r"
echo "i_nb_ua = $&i_nb_ua"
echo "i_pb_ua = $&i_pb_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
