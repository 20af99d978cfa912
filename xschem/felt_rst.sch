v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=RST}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=DLY1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=DLY0}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=A}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=RSTB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input buffer, restores edges} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPI0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=RSTB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=T0}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=RSTB}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {tap 0} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=T0}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=RSTB}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MND1a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=A1}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=T0}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {delay stage 1: inverter drives RC} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPD1a W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=A1}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=T0}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RD1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l25 lab=A1}
C {lab_pin.sym} 1200 30 0 1 {name=l26 lab=B1}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=VSS}
T {~3.4 ns a tap at tt with the drawn tap wiring, so that the widest phase gap stays under 4 ns from ff with low passives at -40 C to ss with high passives at 105 C} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MC1 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l28 lab=VDDA}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=B1}
C {lab_pin.sym} 1420 -30 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 1420 0 0 1 {name=l31 lab=VDDA}
T {gate cap to VDDA, inverted while node rises} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MND1b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l32 lab=T1}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=B1}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=VSS}
T {restores edge, tap 1} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPD1b W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l36 lab=T1}
C {lab_pin.sym} 180 200 0 0 {name=l37 lab=B1}
C {lab_pin.sym} 220 170 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 220 200 0 1 {name=l39 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MND2a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l40 lab=A2}
C {lab_pin.sym} 380 200 0 0 {name=l41 lab=T1}
C {lab_pin.sym} 420 230 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPD2a W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l44 lab=A2}
C {lab_pin.sym} 580 200 0 0 {name=l45 lab=T1}
C {lab_pin.sym} 620 170 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 620 200 0 1 {name=l47 lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RD2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l48 lab=A2}
C {lab_pin.sym} 800 230 0 1 {name=l49 lab=B2}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MC2 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 980 200 0 0 {name=l52 lab=B2}
C {lab_pin.sym} 1020 170 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 1020 200 0 1 {name=l54 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MND2b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l55 lab=T2}
C {lab_pin.sym} 1180 200 0 0 {name=l56 lab=B2}
C {lab_pin.sym} 1220 230 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPD2b W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l59 lab=T2}
C {lab_pin.sym} 1380 200 0 0 {name=l60 lab=B2}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 1420 200 0 1 {name=l62 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MND3a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l63 lab=A3}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=T2}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPD3a W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l67 lab=A3}
C {lab_pin.sym} 180 400 0 0 {name=l68 lab=T2}
C {lab_pin.sym} 220 370 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 220 400 0 1 {name=l70 lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=RD3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 1 {name=l71 lab=A3}
C {lab_pin.sym} 400 430 0 1 {name=l72 lab=B3}
C {lab_pin.sym} 380 400 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MC3 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l74 lab=VDDA}
C {lab_pin.sym} 580 400 0 0 {name=l75 lab=B3}
C {lab_pin.sym} 620 370 0 1 {name=l76 lab=VDDA}
C {lab_pin.sym} 620 400 0 1 {name=l77 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MND3b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l78 lab=T3}
C {lab_pin.sym} 780 400 0 0 {name=l79 lab=B3}
C {lab_pin.sym} 820 430 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPD3b W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l82 lab=T3}
C {lab_pin.sym} 980 400 0 0 {name=l83 lab=B3}
C {lab_pin.sym} 1020 370 0 1 {name=l84 lab=VDDA}
C {lab_pin.sym} 1020 400 0 1 {name=l85 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNS0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l86 lab=DLY0B}
C {lab_pin.sym} 1180 400 0 0 {name=l87 lab=DLY0}
C {lab_pin.sym} 1220 430 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l89 lab=VSS}
T {select complements} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPS0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l90 lab=DLY0B}
C {lab_pin.sym} 1380 400 0 0 {name=l91 lab=DLY0}
C {lab_pin.sym} 1420 370 0 1 {name=l92 lab=VDDA}
C {lab_pin.sym} 1420 400 0 1 {name=l93 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l94 lab=DLY1B}
C {lab_pin.sym} -20 600 0 0 {name=l95 lab=DLY1}
C {lab_pin.sym} 20 630 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPS1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l98 lab=DLY1B}
C {lab_pin.sym} 180 600 0 0 {name=l99 lab=DLY1}
C {lab_pin.sym} 220 570 0 1 {name=l100 lab=VDDA}
C {lab_pin.sym} 220 600 0 1 {name=l101 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNM0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l102 lab=M01}
C {lab_pin.sym} 380 600 0 0 {name=l103 lab=DLY0B}
C {lab_pin.sym} 420 630 0 1 {name=l104 lab=T0}
C {lab_pin.sym} 420 600 0 1 {name=l105 lab=VSS}
T {4:1 select, two levels of TGs} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPM0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l106 lab=M01}
C {lab_pin.sym} 580 600 0 0 {name=l107 lab=DLY0}
C {lab_pin.sym} 620 570 0 1 {name=l108 lab=T0}
C {lab_pin.sym} 620 600 0 1 {name=l109 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNM1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l110 lab=M01}
C {lab_pin.sym} 780 600 0 0 {name=l111 lab=DLY0}
C {lab_pin.sym} 820 630 0 1 {name=l112 lab=T1}
C {lab_pin.sym} 820 600 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPM1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l114 lab=M01}
C {lab_pin.sym} 980 600 0 0 {name=l115 lab=DLY0B}
C {lab_pin.sym} 1020 570 0 1 {name=l116 lab=T1}
C {lab_pin.sym} 1020 600 0 1 {name=l117 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNM2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l118 lab=M23}
C {lab_pin.sym} 1180 600 0 0 {name=l119 lab=DLY0B}
C {lab_pin.sym} 1220 630 0 1 {name=l120 lab=T2}
C {lab_pin.sym} 1220 600 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPM2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l122 lab=M23}
C {lab_pin.sym} 1380 600 0 0 {name=l123 lab=DLY0}
C {lab_pin.sym} 1420 570 0 1 {name=l124 lab=T2}
C {lab_pin.sym} 1420 600 0 1 {name=l125 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNM3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l126 lab=M23}
C {lab_pin.sym} -20 800 0 0 {name=l127 lab=DLY0}
C {lab_pin.sym} 20 830 0 1 {name=l128 lab=T3}
C {lab_pin.sym} 20 800 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPM3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l130 lab=M23}
C {lab_pin.sym} 180 800 0 0 {name=l131 lab=DLY0B}
C {lab_pin.sym} 220 770 0 1 {name=l132 lab=T3}
C {lab_pin.sym} 220 800 0 1 {name=l133 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNM4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l134 lab=MS}
C {lab_pin.sym} 380 800 0 0 {name=l135 lab=DLY1B}
C {lab_pin.sym} 420 830 0 1 {name=l136 lab=M01}
C {lab_pin.sym} 420 800 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPM4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l138 lab=MS}
C {lab_pin.sym} 580 800 0 0 {name=l139 lab=DLY1}
C {lab_pin.sym} 620 770 0 1 {name=l140 lab=M01}
C {lab_pin.sym} 620 800 0 1 {name=l141 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNM5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l142 lab=MS}
C {lab_pin.sym} 780 800 0 0 {name=l143 lab=DLY1}
C {lab_pin.sym} 820 830 0 1 {name=l144 lab=M23}
C {lab_pin.sym} 820 800 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPM5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l146 lab=MS}
C {lab_pin.sym} 980 800 0 0 {name=l147 lab=DLY1B}
C {lab_pin.sym} 1020 770 0 1 {name=l148 lab=M23}
C {lab_pin.sym} 1020 800 0 1 {name=l149 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNG0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l150 lab=MSB}
C {lab_pin.sym} 1180 800 0 0 {name=l151 lab=MS}
C {lab_pin.sym} 1220 830 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l153 lab=VSS}
T {driver: buffer the mux} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MPG0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 830 0 1 {name=l154 lab=MSB}
C {lab_pin.sym} 1380 800 0 0 {name=l155 lab=MS}
C {lab_pin.sym} 1420 770 0 1 {name=l156 lab=VDDA}
C {lab_pin.sym} 1420 800 0 1 {name=l157 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNG1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l158 lab=GN}
C {lab_pin.sym} -20 1000 0 0 {name=l159 lab=MSB}
C {lab_pin.sym} 20 1030 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l161 lab=VSS}
T {NMOS gate: VDDA closed, VSS open} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MPG1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l162 lab=GN}
C {lab_pin.sym} 180 1000 0 0 {name=l163 lab=MSB}
C {lab_pin.sym} 220 970 0 1 {name=l164 lab=VDDA}
C {lab_pin.sym} 220 1000 0 1 {name=l165 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNG2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l166 lab=GP}
C {lab_pin.sym} 380 1000 0 0 {name=l167 lab=GN}
C {lab_pin.sym} 420 1030 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l169 lab=VSS}
T {PMOS gate: VSS closed, VDDA open} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPG2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l170 lab=GP}
C {lab_pin.sym} 580 1000 0 0 {name=l171 lab=GN}
C {lab_pin.sym} 620 970 0 1 {name=l172 lab=VDDA}
C {lab_pin.sym} 620 1000 0 1 {name=l173 lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=RS W=2 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 970 0 1 {name=l174 lab=B}
C {lab_pin.sym} 800 1030 0 1 {name=l175 lab=BS}
C {lab_pin.sym} 780 1000 0 0 {name=l176 lab=VSS}
T {series poly ~0.7k: flattens Ron over corners} 840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=MSN W=5 L=0.25 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l177 lab=BS}
C {lab_pin.sym} 980 1000 0 0 {name=l178 lab=GN}
C {lab_pin.sym} 1020 1030 0 1 {name=l179 lab=A}
C {lab_pin.sym} 1020 1000 0 1 {name=l180 lab=VSS}
T {switch NMOS: Ron 1-2k at 0.7 V over every crossing, L above min for leakage} 1040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MSP W=2 L=0.35 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l181 lab=BS}
C {lab_pin.sym} 1180 1000 0 0 {name=l182 lab=GP}
C {lab_pin.sym} 1220 970 0 1 {name=l183 lab=A}
C {lab_pin.sym} 1220 1000 0 1 {name=l184 lab=VDDA}
T {switch PMOS: complementary injection; standard Vt, since an lvt
device leaked 150 pA into A at ff, 105 C, 1.62 V} 1240 1040 0 0 0.2 0.2 {}
