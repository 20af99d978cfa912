v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=BOT}
T {16 equal units, 2fF*(W+0.15)^2 = 0.625 pF each, 10.00 pF} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=TOP}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C3 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=TOP}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C4 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=TOP}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C5 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=TOP}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C6 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l11 lab=TOP}
C {lab_pin.sym} 1000 30 0 1 {name=l12 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C7 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=TOP}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C8 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l15 lab=TOP}
C {lab_pin.sym} 1400 30 0 1 {name=l16 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C9 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l17 lab=TOP}
C {lab_pin.sym} 0 230 0 1 {name=l18 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C10 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l19 lab=TOP}
C {lab_pin.sym} 200 230 0 1 {name=l20 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C11 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l21 lab=TOP}
C {lab_pin.sym} 400 230 0 1 {name=l22 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C12 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l23 lab=TOP}
C {lab_pin.sym} 600 230 0 1 {name=l24 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C13 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l25 lab=TOP}
C {lab_pin.sym} 800 230 0 1 {name=l26 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C14 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l27 lab=TOP}
C {lab_pin.sym} 1000 230 0 1 {name=l28 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C15 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l29 lab=TOP}
C {lab_pin.sym} 1200 230 0 1 {name=l30 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C16 model=cap_mim_m3_1 W=17.53 L=17.53 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l31 lab=TOP}
C {lab_pin.sym} 1400 230 0 1 {name=l32 lab=BOT}
