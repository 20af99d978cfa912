felt_ota operating point: saturation margins at OUT 0.75 and 1.25 V, 5 uA sensor current
.param vdd=1.8
.param vset=0.75 iload=5e-6
Vdd vdda 0 {vdd}
Vbias vddb 0 {vdd}
Ipb pb 0 1u
XPB pb pb vddb vddb sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
Inb vddb nb 1u
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
Vinp inp 0 0.7
Eerr e 0 out 0 1
Rf e f 1
Cf f 0 1e9
Eadd inn 0 vol='v(f)-vset+0.7'
Il out 0 {iload}
XDUT vdda 0 pb nb inp inn out felt_ota
.control
set wr_singlescale
foreach vsv 0.75 1.25
  alterparam vset = $vsv
  reset
  op
  echo "OUT = $&v(out)  TAIL = $&v(xdut.tail)  X = $&v(xdut.x)  D1 = $&v(xdut.d1)  idd_ua = $&i(vdd)"
  let vds_ = abs(@m.xdut.xmt1.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vdsat_ = abs(@m.xdut.xmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mg_mt1 = vds_ - vdsat_
  echo "mt1 id_ua = $&@m.xdut.xmt1.msky130_fd_pr__pfet_01v8_lvt[id] vds = $&vds_ vdsat = $&vdsat_ vgs = $&@m.xdut.xmt1.msky130_fd_pr__pfet_01v8_lvt[vgs] vth = $&@m.xdut.xmt1.msky130_fd_pr__pfet_01v8_lvt[vth] gm = $&@m.xdut.xmt1.msky130_fd_pr__pfet_01v8_lvt[gm] gds = $&@m.xdut.xmt1.msky130_fd_pr__pfet_01v8_lvt[gds]"
  let vds_ = abs(@m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vdsat_ = abs(@m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mg_m1a = vds_ - vdsat_
  echo "m1a id_ua = $&@m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[id] vds = $&vds_ vdsat = $&vdsat_ vgs = $&@m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[vgs] vth = $&@m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[vth] gm = $&@m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm] gds = $&@m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[gds]"
  let vds_ = abs(@m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vdsat_ = abs(@m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mg_m2a = vds_ - vdsat_
  echo "m2a id_ua = $&@m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[id] vds = $&vds_ vdsat = $&vdsat_ vgs = $&@m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[vgs] vth = $&@m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[vth] gm = $&@m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[gm] gds = $&@m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[gds]"
  let vds_ = abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds])
  let vdsat_ = abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat])
  let mg_m3 = vds_ - vdsat_
  echo "m3 id_ua = $&@m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] vds = $&vds_ vdsat = $&vdsat_ vgs = $&@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vgs] vth = $&@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vth] gm = $&@m.xdut.xm3.msky130_fd_pr__nfet_01v8[gm] gds = $&@m.xdut.xm3.msky130_fd_pr__nfet_01v8[gds]"
  let vds_ = abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds])
  let vdsat_ = abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat])
  let mg_m4 = vds_ - vdsat_
  echo "m4 id_ua = $&@m.xdut.xm4.msky130_fd_pr__nfet_01v8[id] vds = $&vds_ vdsat = $&vdsat_ vgs = $&@m.xdut.xm4.msky130_fd_pr__nfet_01v8[vgs] vth = $&@m.xdut.xm4.msky130_fd_pr__nfet_01v8[vth] gm = $&@m.xdut.xm4.msky130_fd_pr__nfet_01v8[gm] gds = $&@m.xdut.xm4.msky130_fd_pr__nfet_01v8[gds]"
  let vds_ = abs(@m.xdut.xm6a.msky130_fd_pr__nfet_01v8[vds])
  let vdsat_ = abs(@m.xdut.xm6a.msky130_fd_pr__nfet_01v8[vdsat])
  let mg_m6a = vds_ - vdsat_
  echo "m6a id_ua = $&@m.xdut.xm6a.msky130_fd_pr__nfet_01v8[id] vds = $&vds_ vdsat = $&vdsat_ vgs = $&@m.xdut.xm6a.msky130_fd_pr__nfet_01v8[vgs] vth = $&@m.xdut.xm6a.msky130_fd_pr__nfet_01v8[vth] gm = $&@m.xdut.xm6a.msky130_fd_pr__nfet_01v8[gm] gds = $&@m.xdut.xm6a.msky130_fd_pr__nfet_01v8[gds]"
  let vds_ = abs(@m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vdsat_ = abs(@m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mg_ml1 = vds_ - vdsat_
  echo "ml1 id_ua = $&@m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[id] vds = $&vds_ vdsat = $&vdsat_ vgs = $&@m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[vgs] vth = $&@m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[vth] gm = $&@m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[gm] gds = $&@m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[gds]"
  let vds_ = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds])
  let vdsat_ = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let mg_mc1 = vds_ - vdsat_
  echo "mc1 id_ua = $&@m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[id] vds = $&vds_ vdsat = $&vdsat_ vgs = $&@m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[vgs] vth = $&@m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[vth] gm = $&@m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[gm] gds = $&@m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[gds]"
  echo "margins_v (mt1 m1a m2a m3 m4 m6a ml1 mc1): $&mg_mt1 $&mg_m1a $&mg_m2a $&mg_m3 $&mg_m4 $&mg_m6a $&mg_ml1 $&mg_mc1"
end
.endc
.end
