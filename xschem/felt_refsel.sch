v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=SEL}
C {iopin.sym} 0 -320 0 0 {name=p4 lab=A}
C {iopin.sym} 0 -300 0 0 {name=p5 lab=B}
C {iopin.sym} 0 -280 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP0 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=SELB}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=SEL}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MN0 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=SELB}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=VSS}
T {input inverter, SELB} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPAA W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=mA}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MPBA W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 180 0 1 {name=l13 lab=PHA}
C {lab_pin.sym} 380 150 0 0 {name=l14 lab=FBB}
C {lab_pin.sym} 420 120 0 1 {name=l15 lab=mA}
C {lab_pin.sym} 420 150 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=MNAA W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l17 lab=PHA}
C {lab_pin.sym} 380 350 0 0 {name=l18 lab=SEL}
C {lab_pin.sym} 420 380 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 350 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MNBA W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l21 lab=PHA}
C {lab_pin.sym} 580 350 0 0 {name=l22 lab=FBB}
C {lab_pin.sym} 620 380 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 350 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPAB W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=mB}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=SELB}
C {lab_pin.sym} 820 -30 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MPBB W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 180 0 1 {name=l29 lab=PHB}
C {lab_pin.sym} 780 150 0 0 {name=l30 lab=FBA}
C {lab_pin.sym} 820 120 0 1 {name=l31 lab=mB}
C {lab_pin.sym} 820 150 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=MNAB W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l33 lab=PHB}
C {lab_pin.sym} 780 350 0 0 {name=l34 lab=SELB}
C {lab_pin.sym} 820 380 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 350 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 350 0 0 {name=MNBB W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l37 lab=PHB}
C {lab_pin.sym} 980 350 0 0 {name=l38 lab=FBA}
C {lab_pin.sym} 1020 380 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 350 0 1 {name=l40 lab=VSS}
T {cross-coupled NORs: break before make} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l41 lab=PHAB}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=PHA}
C {lab_pin.sym} 1220 -30 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=PHAB}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=PHA}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l49 lab=FBA}
C {lab_pin.sym} 1380 0 0 0 {name=l50 lab=PHAB}
C {lab_pin.sym} 1420 -30 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l53 lab=FBA}
C {lab_pin.sym} 1380 200 0 0 {name=l54 lab=PHAB}
C {lab_pin.sym} 1420 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l57 lab=PHBB}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=PHB}
C {lab_pin.sym} 1620 -30 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1620 0 0 1 {name=l60 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l61 lab=PHBB}
C {lab_pin.sym} 1580 200 0 0 {name=l62 lab=PHB}
C {lab_pin.sym} 1620 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l65 lab=FBB}
C {lab_pin.sym} 1780 0 0 0 {name=l66 lab=PHBB}
C {lab_pin.sym} 1820 -30 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 1820 0 0 1 {name=l68 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN4 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l69 lab=FBB}
C {lab_pin.sym} 1780 200 0 0 {name=l70 lab=PHBB}
C {lab_pin.sym} 1820 230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l72 lab=VSS}
T {complements, and feedback taken after them} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 700 0 0 {name=MNTA W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l73 lab=A}
C {lab_pin.sym} 80 700 0 0 {name=l74 lab=PHA}
C {lab_pin.sym} 120 730 0 1 {name=l75 lab=Y}
C {lab_pin.sym} 120 700 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=MPTA W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l77 lab=A}
C {lab_pin.sym} 380 700 0 0 {name=l78 lab=PHAB}
C {lab_pin.sym} 420 670 0 1 {name=l79 lab=Y}
C {lab_pin.sym} 420 700 0 1 {name=l80 lab=B}
T {gate A: small lvt pair, low injection, Ron few kOhm} 160 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 700 0 0 {name=MNTB W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l81 lab=B}
C {lab_pin.sym} 680 700 0 0 {name=l82 lab=PHB}
C {lab_pin.sym} 720 730 0 1 {name=l83 lab=Y}
C {lab_pin.sym} 720 700 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 700 0 0 {name=MPTB W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 730 0 1 {name=l85 lab=B}
C {lab_pin.sym} 980 700 0 0 {name=l86 lab=PHBB}
C {lab_pin.sym} 1020 670 0 1 {name=l87 lab=Y}
C {lab_pin.sym} 1020 700 0 1 {name=l88 lab=B}
T {gate B: same size as gate A} 760 640 0 0 0.2 0.2 {}
T {pfet wells on B (VSTOP, the highest tap), so no junction
conducts into VDDA while VREF leads the supply} 400 780 0 0 0.2 0.2 {}
