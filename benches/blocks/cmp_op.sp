felt_cmp operating point: saturation margins of the signal path at INN = 0.75 V and 1.25 V, INP 20 mV either side
.param vdd=1.8

* BIAS from felt_bias, so each margin is taken at the current the corner really gives
vdda VDDA 0 {vdd}
xbias VDDA 0 PB NB felt_bias

* FOUR COPIES, each loaded by a controller input
vn_lo_below inn_lo_below 0 0.75
vp_lo_below inp_lo_below 0 0.730
xlo_below VDDA 0 PB NB inp_lo_below inn_lo_below out_lo_below felt_cmp
clo_below out_lo_below 0 5f
vn_lo_above inn_lo_above 0 0.75
vp_lo_above inp_lo_above 0 0.770
xlo_above VDDA 0 PB NB inp_lo_above inn_lo_above out_lo_above felt_cmp
clo_above out_lo_above 0 5f
vn_hi_below inn_hi_below 0 1.25
vp_hi_below inp_hi_below 0 1.230
xhi_below VDDA 0 PB NB inp_hi_below inn_hi_below out_hi_below felt_cmp
chi_below out_hi_below 0 5f
vn_hi_above inn_hi_above 0 1.25
vp_hi_above inp_hi_above 0 1.270
xhi_above VDDA 0 PB NB inp_hi_above inn_hi_above out_hi_above felt_cmp
chi_above out_hi_above 0 5f

.control
* Z swings rail to rail once the comparator has decided, so its two devices (M7, M9)
* are not held to saturation here.
op
let m_lo_below_xmt = (abs(@m.xlo_below.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlo_below.xmt.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let m_lo_below_xm1a = (abs(@m.xlo_below.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xlo_below.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let m_lo_below_xm2a = (abs(@m.xlo_below.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xlo_below.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let m_lo_below_xm3 = (abs(@m.xlo_below.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlo_below.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_lo_below_xm4 = (abs(@m.xlo_below.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlo_below.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_lo_below_xm8 = (abs(@m.xlo_below.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlo_below.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_lo_below_xm10 = (abs(@m.xlo_below.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlo_below.xm10.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let m_lo_above_xmt = (abs(@m.xlo_above.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlo_above.xmt.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let m_lo_above_xm1a = (abs(@m.xlo_above.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xlo_above.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let m_lo_above_xm2a = (abs(@m.xlo_above.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xlo_above.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let m_lo_above_xm3 = (abs(@m.xlo_above.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlo_above.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_lo_above_xm4 = (abs(@m.xlo_above.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlo_above.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_lo_above_xm8 = (abs(@m.xlo_above.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlo_above.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_lo_above_xm10 = (abs(@m.xlo_above.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlo_above.xm10.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let m_hi_below_xmt = (abs(@m.xhi_below.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhi_below.xmt.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let m_hi_below_xm1a = (abs(@m.xhi_below.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xhi_below.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let m_hi_below_xm2a = (abs(@m.xhi_below.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xhi_below.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let m_hi_below_xm3 = (abs(@m.xhi_below.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhi_below.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_hi_below_xm4 = (abs(@m.xhi_below.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhi_below.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_hi_below_xm8 = (abs(@m.xhi_below.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhi_below.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_hi_below_xm10 = (abs(@m.xhi_below.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhi_below.xm10.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let m_hi_above_xmt = (abs(@m.xhi_above.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhi_above.xmt.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let m_hi_above_xm1a = (abs(@m.xhi_above.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xhi_above.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let m_hi_above_xm2a = (abs(@m.xhi_above.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xhi_above.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let m_hi_above_xm3 = (abs(@m.xhi_above.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhi_above.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_hi_above_xm4 = (abs(@m.xhi_above.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhi_above.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_hi_above_xm8 = (abs(@m.xhi_above.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhi_above.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_hi_above_xm10 = (abs(@m.xhi_above.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhi_above.xm10.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let sat_xmt_mv = min(min(m_lo_below_xmt, m_lo_above_xmt), min(m_hi_below_xmt, m_hi_above_xmt))
print sat_xmt_mv
let sat_xm1a_mv = min(min(m_lo_below_xm1a, m_lo_above_xm1a), min(m_hi_below_xm1a, m_hi_above_xm1a))
print sat_xm1a_mv
let sat_xm2a_mv = min(min(m_lo_below_xm2a, m_lo_above_xm2a), min(m_hi_below_xm2a, m_hi_above_xm2a))
print sat_xm2a_mv
let sat_xm3_mv = min(min(m_lo_below_xm3, m_lo_above_xm3), min(m_hi_below_xm3, m_hi_above_xm3))
print sat_xm3_mv
let sat_xm4_mv = min(min(m_lo_below_xm4, m_lo_above_xm4), min(m_hi_below_xm4, m_hi_above_xm4))
print sat_xm4_mv
let sat_xm8_mv = min(min(m_lo_below_xm8, m_lo_above_xm8), min(m_hi_below_xm8, m_hi_above_xm8))
print sat_xm8_mv
let sat_xm10_mv = min(min(m_lo_below_xm10, m_lo_above_xm10), min(m_hi_below_xm10, m_hi_above_xm10))
print sat_xm10_mv
let sat_min_mv = min(min(min(sat_xmt_mv, sat_xm1a_mv), min(sat_xm2a_mv, sat_xm3_mv)), min(sat_xm4_mv, min(sat_xm8_mv, sat_xm10_mv)))
print sat_min_mv
.endc
.end
