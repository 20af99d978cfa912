felt_ota operating point: saturation margins at OUT 0.75 and 1.25 V, 5 uA sensor current
.param vdd=1.8
.param vset=0.75 iload=5e-6
Vdd vdda 0 {vdd}
* bias from felt_bias, so each margin is taken at the current the corner really gives
XBIAS vdda 0 pb nb felt_bias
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
  let vos_mv = (v(inn) - v(inp))*1000
  echo "vos_mv = $&vos_mv"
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
  compose margins values $&mg_mt1 $&mg_m1a $&mg_m2a $&mg_m3 $&mg_m4 $&mg_m6a $&mg_ml1 $&mg_mc1
  let margins = margins*1000
  echo "sat_mv (mt1 m1a m2a m3 m4 m6a ml1 mc1): $&margins"
  let sat_m6a_mv = mg_m6a*1000
  let sat_min_mv = vecmin(margins)
  echo "sat_m6a_mv = $&sat_m6a_mv"
  echo "sat_min_mv = $&sat_min_mv"
end
.endc
.end
