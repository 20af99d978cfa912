v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=PB}
C {ipin.sym} 0 -320 0 0 {name=p4 lab=NB}
C {ipin.sym} 0 -300 0 0 {name=p5 lab=INP}
C {ipin.sym} 0 -280 0 0 {name=p6 lab=INN}
C {opin.sym} 0 -260 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MT W=12 L=2 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 600 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 220 630 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l4 lab=VSS}
T {tail, 6 uA from NB, L=2, Vds >= 0.2 V at 0.75 V ss_cold} 260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=M1a W=20 L=1 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l5 lab=X}
C {lab_pin.sym} 80 400 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 120 430 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 120 400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M2a W=20 L=1 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 380 400 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 420 430 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 250 0 0 {name=M1b W=20 L=1 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l13 lab=X}
C {lab_pin.sym} 80 250 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 120 280 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 120 250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 250 0 0 {name=M2b W=20 L=1 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l17 lab=Y}
C {lab_pin.sym} 380 250 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 420 280 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 420 250 0 1 {name=l20 lab=VSS}
T {lvt input pair, 2 x 20/1 a side, weak inversion: low Vgs keeps the tail >= 0.2 V at 0.75 V} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=M3 W=8 L=0.5 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l21 lab=X}
C {lab_pin.sym} 80 0 0 0 {name=l22 lab=X}
C {lab_pin.sym} 120 -30 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 120 0 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 W=8 L=0.5 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l25 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 420 -30 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 420 0 0 1 {name=l28 lab=VDDA}
T {lvt diode loads, wide: X, Y high enough for the pair at 1.25 V} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -150 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -120 0 1 {name=l29 lab=X}
C {lab_pin.sym} 80 -150 0 0 {name=l30 lab=Y}
C {lab_pin.sym} 120 -180 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 120 -150 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l33 lab=Y}
C {lab_pin.sym} 380 -150 0 0 {name=l34 lab=X}
C {lab_pin.sym} 420 -180 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 420 -150 0 1 {name=l36 lab=VDDA}
T {cross-coupled loads, below the diodes: gain boost, no latch} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -450 0 0 {name=MHA W=0.62 L=1.5 nf=1 mult=1 ad=0.1798 pd=1.82 as=0.1798 ps=1.82 nrd=0.4677 nrs=0.4677 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -480 0 1 {name=l37 lab=H}
C {lab_pin.sym} 80 -450 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 120 -420 0 1 {name=l39 lab=HM}
C {lab_pin.sym} 120 -450 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MHB W=0.62 L=1.5 nf=1 mult=1 ad=0.1798 pd=1.82 as=0.1798 ps=1.82 nrd=0.4677 nrs=0.4677 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l41 lab=HM}
C {lab_pin.sym} 80 -300 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 120 -270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 120 -300 0 1 {name=l44 lab=VSS}
T {hysteresis sink from NB, two in series, ~0.2 uA: 2..5 mV} 160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=MHX W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -480 0 1 {name=l45 lab=X}
C {lab_pin.sym} 380 -450 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} 420 -420 0 1 {name=l47 lab=H}
C {lab_pin.sym} 420 -450 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -450 0 0 {name=MHY W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -480 0 1 {name=l49 lab=Y}
C {lab_pin.sym} 680 -450 0 0 {name=l50 lab=ZB}
C {lab_pin.sym} 720 -420 0 1 {name=l51 lab=H}
C {lab_pin.sym} 720 -450 0 1 {name=l52 lab=VSS}
T {steering switches: from X while OUT is high, from Y while low} 460 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=M7 W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l53 lab=Z}
C {lab_pin.sym} 680 100 0 0 {name=l54 lab=X}
C {lab_pin.sym} 720 70 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 720 100 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=M8 W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l57 lab=W}
C {lab_pin.sym} 980 100 0 0 {name=l58 lab=Y}
C {lab_pin.sym} 1020 70 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1020 100 0 1 {name=l60 lab=VDDA}
T {second stage, half the diode current; L=0.5 keeps X, Y light} 1060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M9 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l61 lab=Z}
C {lab_pin.sym} 680 400 0 0 {name=l62 lab=W}
C {lab_pin.sym} 720 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M10 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l65 lab=W}
C {lab_pin.sym} 980 400 0 0 {name=l66 lab=W}
C {lab_pin.sym} 1020 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l68 lab=VSS}
T {nmos mirror, Z swings rail to rail} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l69 lab=ZB}
C {lab_pin.sym} 1280 100 0 0 {name=l70 lab=Z}
C {lab_pin.sym} 1320 70 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 1320 100 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l73 lab=ZB}
C {lab_pin.sym} 1280 400 0 0 {name=l74 lab=Z}
C {lab_pin.sym} 1320 430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} 1580 100 0 0 {name=l78 lab=ZB}
C {lab_pin.sym} 1620 70 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 1620 100 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 1580 400 0 0 {name=l82 lab=ZB}
C {lab_pin.sym} 1620 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l84 lab=VSS}
T {two kit inverters; the first skewed low (strong n) to sit near W: low offset; the last drives ~5 fF} 1360 250 0 0 0.2 0.2 {}
