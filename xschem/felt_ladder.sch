v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VREF}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -360 0 0 {name=p3 lab=VSTOP}
C {opin.sym} -300 -340 0 0 {name=p4 lab=VSTART}
C {opin.sym} -300 -320 0 0 {name=p5 lab=VG}
C {opin.sym} -300 -300 0 0 {name=p6 lab=VSR}
T {Segment A (VSR..VG, units 5-14) and segment B (VSTART..VSTOP, units 16-25) interdigitate in the drawn row (layout/felt_ladder.tcl), left to right: dummy, unit 15, B16 A14 B17 A13 ... B25 A5, units 4 3 2 1, dummy. Unit k sits between tap k-1 and tap k counted from VSS; every unit is one 2.5 kOhm size.} 200 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R01_u1 W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=N1}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=VSS}
T {2.5 kOhm unit: 325 Ohm/sq x (L+0.247)/W + 346/(W+0.156) head. Low tap impedance keeps the comparator kickback on VSTART out of VG, the OTA input} 220 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=R02_u2 W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 -30 0 1 {name=l4 lab=N2}
C {lab_pin.sym} 460 30 0 1 {name=l5 lab=N1}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R03_u3 W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=N3}
C {lab_pin.sym} 720 30 0 1 {name=l8 lab=N2}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 0 0 0 {name=R04_u4 W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -30 0 1 {name=l10 lab=VSR}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=N3}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 0 0 0 {name=R05_u5A W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -30 0 1 {name=l13 lab=N5}
C {lab_pin.sym} 1240 30 0 1 {name=l14 lab=VSR}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R06_u16B W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l16 lab=N16}
C {lab_pin.sym} 1500 30 0 1 {name=l17 lab=VSTART}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 0 0 0 {name=R07_u6A W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -30 0 1 {name=l19 lab=N6}
C {lab_pin.sym} 1760 30 0 1 {name=l20 lab=N5}
C {lab_pin.sym} 1740 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2020 0 0 0 {name=R08_u17B W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=N17}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=N16}
C {lab_pin.sym} 2000 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R09_u7A W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 1 {name=l25 lab=N7}
C {lab_pin.sym} 200 230 0 1 {name=l26 lab=N6}
C {lab_pin.sym} 180 200 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=R10_u18B W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 170 0 1 {name=l28 lab=N18}
C {lab_pin.sym} 460 230 0 1 {name=l29 lab=N17}
C {lab_pin.sym} 440 200 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=R11_u8A W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 170 0 1 {name=l31 lab=N8}
C {lab_pin.sym} 720 230 0 1 {name=l32 lab=N7}
C {lab_pin.sym} 700 200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=R12_u19B W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 170 0 1 {name=l34 lab=N19}
C {lab_pin.sym} 980 230 0 1 {name=l35 lab=N18}
C {lab_pin.sym} 960 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 200 0 0 {name=R13_u9A W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 170 0 1 {name=l37 lab=N9}
C {lab_pin.sym} 1240 230 0 1 {name=l38 lab=N8}
C {lab_pin.sym} 1220 200 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=R14_u20B W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 1 {name=l40 lab=N20}
C {lab_pin.sym} 1500 230 0 1 {name=l41 lab=N19}
C {lab_pin.sym} 1480 200 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 200 0 0 {name=R15_u10A W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 170 0 1 {name=l43 lab=N10}
C {lab_pin.sym} 1760 230 0 1 {name=l44 lab=N9}
C {lab_pin.sym} 1740 200 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2020 200 0 0 {name=R16_u21B W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 170 0 1 {name=l46 lab=N21}
C {lab_pin.sym} 2020 230 0 1 {name=l47 lab=N20}
C {lab_pin.sym} 2000 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R17_u11A W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 1 {name=l49 lab=N11}
C {lab_pin.sym} 200 430 0 1 {name=l50 lab=N10}
C {lab_pin.sym} 180 400 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 400 0 0 {name=R18_u22B W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 370 0 1 {name=l52 lab=N22}
C {lab_pin.sym} 460 430 0 1 {name=l53 lab=N21}
C {lab_pin.sym} 440 400 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=R19_u12A W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 370 0 1 {name=l55 lab=N12}
C {lab_pin.sym} 720 430 0 1 {name=l56 lab=N11}
C {lab_pin.sym} 700 400 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 400 0 0 {name=R20_u23B W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 370 0 1 {name=l58 lab=N23}
C {lab_pin.sym} 980 430 0 1 {name=l59 lab=N22}
C {lab_pin.sym} 960 400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 400 0 0 {name=R21_u13A W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 370 0 1 {name=l61 lab=N13}
C {lab_pin.sym} 1240 430 0 1 {name=l62 lab=N12}
C {lab_pin.sym} 1220 400 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=R22_u24B W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 370 0 1 {name=l64 lab=N24}
C {lab_pin.sym} 1500 430 0 1 {name=l65 lab=N23}
C {lab_pin.sym} 1480 400 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 400 0 0 {name=R23_u14A W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 370 0 1 {name=l67 lab=VG}
C {lab_pin.sym} 1760 430 0 1 {name=l68 lab=N13}
C {lab_pin.sym} 1740 400 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2020 400 0 0 {name=R24_u25B W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 370 0 1 {name=l70 lab=VSTOP}
C {lab_pin.sym} 2020 430 0 1 {name=l71 lab=N24}
C {lab_pin.sym} 2000 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R25_u15 W=2 L=14.165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 1 {name=l73 lab=VSTART}
C {lab_pin.sym} 200 630 0 1 {name=l74 lab=VG}
C {lab_pin.sym} 180 600 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 600 0 0 {name=RLINK W=5 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 570 0 1 {name=l76 lab=VREF}
C {lab_pin.sym} 460 630 0 1 {name=l77 lab=VSTOP}
C {lab_pin.sym} 440 600 0 0 {name=l78 lab=VSS}
T {~150 Ohm link: VREF and VSTOP are one node, two ports (outside the ratio)} 480 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 600 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l79 lab=VSTOP}
C {lab_pin.sym} 720 630 0 1 {name=l80 lab=VSS}
T {3.2 pF: VSTOP recovers from the refsel switch} 740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 600 0 0 {name=C2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l81 lab=VSTART}
C {lab_pin.sym} 980 630 0 1 {name=l82 lab=VSS}
T {3.2 pF tap decoupling} 1000 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 600 0 0 {name=C3 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 570 0 1 {name=l83 lab=VG}
C {lab_pin.sym} 1240 630 0 1 {name=l84 lab=VSS}
T {3.2 pF tap decoupling} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C4 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l85 lab=VSR}
C {lab_pin.sym} 1500 630 0 1 {name=l86 lab=VSS}
T {3.2 pF tap decoupling} 1520 540 0 0 0.2 0.2 {}
