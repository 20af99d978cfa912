v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=PB}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=NB}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=INP}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=INN}
C {opin.sym} -300 -280 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MT0 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDDA}
T {tail: 2 x 1 uA contract units from PB, Vsd >= 0.3 V at ss_cold} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 0 0 0 {name=MT1 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 480 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP1 W=20 L=4 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=D1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=TAIL}
T {pair, standard Vt (R6), weak inversion, body to source} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MP2 W=20 L=4 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 30 0 1 {name=l13 lab=D2}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 1000 -30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=TAIL}
T {pair, matched to MP1} 1020 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MN1 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 lab=S1}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 1260 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=VSS}
T {mirror load diode, long for matching; its gate from the cascode's drain (low-voltage cascode)} 1280 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN2 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=S2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {mirror load, under the cascode MC2} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MN30 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 1740 0 0 0 {name=l26 lab=D2}
C {lab_pin.sym} 1780 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1780 0 0 1 {name=l28 lab=VSS}
T {output CS: 12 copies of MN1, same current density as MN1 at standing current (small systematic offset)} 1800 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=MN31 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 2000 0 0 0 {name=l30 lab=D2}
C {lab_pin.sym} 2040 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2040 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN32 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 220 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MN33 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 440 200 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 480 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 480 200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MN34 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 700 200 0 0 {name=l42 lab=D2}
C {lab_pin.sym} 740 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 740 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MN35 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 960 200 0 0 {name=l46 lab=D2}
C {lab_pin.sym} 1000 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1000 200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MN36 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 1220 200 0 0 {name=l50 lab=D2}
C {lab_pin.sym} 1260 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN37 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=D2}
C {lab_pin.sym} 1520 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MN38 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 170 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 1740 200 0 0 {name=l58 lab=D2}
C {lab_pin.sym} 1780 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1780 200 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=MN39 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 170 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 2000 200 0 0 {name=l62 lab=D2}
C {lab_pin.sym} 2040 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2040 200 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN310 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l65 lab=OUT}
C {lab_pin.sym} 180 400 0 0 {name=l66 lab=D2}
C {lab_pin.sym} 220 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MN311 W=6 L=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 440 400 0 0 {name=l70 lab=D2}
C {lab_pin.sym} 480 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 480 400 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 400 0 0 {name=MO0 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 700 400 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 740 370 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 740 400 0 1 {name=l76 lab=VDDA}
T {class-A load: 12 uA at tt, >= 5 uA at ss_cold (R7)} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 400 0 0 {name=MO1 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 430 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} 960 400 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 1000 370 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 1000 400 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 400 0 0 {name=MO2 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 430 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 1220 400 0 0 {name=l82 lab=PB}
C {lab_pin.sym} 1260 370 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 1260 400 0 1 {name=l84 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MO3 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l85 lab=OUT}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=PB}
C {lab_pin.sym} 1520 370 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 1520 400 0 1 {name=l88 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 400 0 0 {name=MO4 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 430 0 1 {name=l89 lab=OUT}
C {lab_pin.sym} 1740 400 0 0 {name=l90 lab=PB}
C {lab_pin.sym} 1780 370 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 1780 400 0 1 {name=l92 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 400 0 0 {name=MO5 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 430 0 1 {name=l93 lab=OUT}
C {lab_pin.sym} 2000 400 0 0 {name=l94 lab=PB}
C {lab_pin.sym} 2040 370 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 2040 400 0 1 {name=l96 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MO6 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l97 lab=OUT}
C {lab_pin.sym} 180 600 0 0 {name=l98 lab=PB}
C {lab_pin.sym} 220 570 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 220 600 0 1 {name=l100 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 600 0 0 {name=MO7 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 630 0 1 {name=l101 lab=OUT}
C {lab_pin.sym} 440 600 0 0 {name=l102 lab=PB}
C {lab_pin.sym} 480 570 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 480 600 0 1 {name=l104 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 600 0 0 {name=MO8 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l105 lab=OUT}
C {lab_pin.sym} 700 600 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 740 570 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 740 600 0 1 {name=l108 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 600 0 0 {name=MO9 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 630 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 960 600 0 0 {name=l110 lab=PB}
C {lab_pin.sym} 1000 570 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 1000 600 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 600 0 0 {name=MO10 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 630 0 1 {name=l113 lab=OUT}
C {lab_pin.sym} 1220 600 0 0 {name=l114 lab=PB}
C {lab_pin.sym} 1260 570 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 1260 600 0 1 {name=l116 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MO11 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l117 lab=OUT}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=PB}
C {lab_pin.sym} 1520 570 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 1520 600 0 1 {name=l120 lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 1760 600 0 0 {name=RZ0 W=2 L=60.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 570 0 1 {name=l121 lab=D2}
C {lab_pin.sym} 1760 630 0 1 {name=l122 lab=Z1}
C {lab_pin.sym} 1740 600 0 0 {name=l123 lab=VSS}
T {Miller zero-nulling R, 2 x 10 kOhm} 1780 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 600 0 0 {name=RZ1 W=2 L=60.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 570 0 1 {name=l124 lab=Z1}
C {lab_pin.sym} 2020 630 0 1 {name=l125 lab=Z}
C {lab_pin.sym} 2000 600 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CC model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l127 lab=Z}
C {lab_pin.sym} 200 830 0 1 {name=l128 lab=OUT}
T {Miller capacitor, first of two units} 220 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 800 0 0 {name=CC2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 770 0 1 {name=l129 lab=Z}
C {lab_pin.sym} 460 830 0 1 {name=l130 lab=OUT}
T {second unit: 8 pF in all keeps the UGF under the output pole with four cables, 40 pF on SNS_DRV (55 deg with 4 pF)} 480 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MC1 W=6 L=1 nf=2 mult=1 ad=1.74 pd=13.16 as=0.87 ps=6.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l131 lab=D1}
C {lab_pin.sym} 700 800 0 0 {name=l132 lab=VBC}
C {lab_pin.sym} 740 830 0 1 {name=l133 lab=S1}
C {lab_pin.sym} 740 800 0 1 {name=l134 lab=VSS}
T {cascodes: first-stage gain about 60 dB, so the closed-loop output resistance stays under 5 Ohm with the neighbours' current on SNS_DRV} 760 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=MC2 W=6 L=1 nf=2 mult=1 ad=1.74 pd=13.16 as=0.87 ps=6.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l135 lab=D2}
C {lab_pin.sym} 960 800 0 0 {name=l136 lab=VBC}
C {lab_pin.sym} 1000 830 0 1 {name=l137 lab=S2}
C {lab_pin.sym} 1000 800 0 1 {name=l138 lab=VSS}
T {first-stage output} 1020 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 800 0 0 {name=MB W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 830 0 1 {name=l139 lab=VBC}
C {lab_pin.sym} 1220 800 0 0 {name=l140 lab=PB}
C {lab_pin.sym} 1260 770 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 1260 800 0 1 {name=l142 lab=VDDA}
T {cascode bias: one 1 uA unit from PB} 1280 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MBC W=0.6 L=8 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483 nrs=0.483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l143 lab=VBC}
C {lab_pin.sym} 1480 800 0 0 {name=l144 lab=VBC}
C {lab_pin.sym} 1520 830 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1520 800 0 1 {name=l146 lab=VSS}
T {long diode in strong inversion: VBC about 0.3 V above the mirror's gate, mirror Vds 0.22 to 0.37 V over the corners} 1540 740 0 0 0.2 0.2 {}
