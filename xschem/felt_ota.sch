v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=NB}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=INN}
C {opin.sym} -400 -280 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MT1 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {tail, 7 x 3.2 uA (W=16 unit on PB): gm1 for wt = gm1/Cc ~ 20 MHz} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MT2 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MT3 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MT4 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MT5 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MT6 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MT7 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M1a W=20 L=2.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l29 lab=D1}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=TAIL}
T {pair INN side, 4 x 20/2.5: ~2.8 uA each, near weak inversion (gm/Id), well on TAIL} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M1b W=20 L=2.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=D1}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M1c W=20 L=2.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l37 lab=D1}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 220 170 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=M1d W=20 L=2.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l41 lab=D1}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 420 170 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 420 200 0 1 {name=l44 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M2a W=20 L=2.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l45 lab=X}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=INP}
C {lab_pin.sym} 620 170 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=TAIL}
T {pair INP side} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=M2b W=20 L=2.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l49 lab=X}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=INP}
C {lab_pin.sym} 820 170 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 820 200 0 1 {name=l52 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=M2c W=20 L=2.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l53 lab=X}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=INP}
C {lab_pin.sym} 1020 170 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} 1020 200 0 1 {name=l56 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=M2d W=20 L=2.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l57 lab=X}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=INP}
C {lab_pin.sym} 1220 170 0 1 {name=l59 lab=TAIL}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M3 W=8 L=3 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=D1}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=D1}
C {lab_pin.sym} 1420 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=VSS}
T {mirror diode, 2 x 8/3: long L for gain, density set so X sits at M6 Vgs (low offset)} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3b W=8 L=3 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=D1}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=D1}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M4 W=8 L=3 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l69 lab=X}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=D1}
C {lab_pin.sym} 220 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l72 lab=VSS}
T {mirror out, first-stage output X} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M4b W=8 L=3 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l73 lab=X}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=D1}
C {lab_pin.sym} 420 430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MC1 W=20 L=0.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=NB}
C {lab_pin.sym} 620 430 0 1 {name=l79 lab=C6}
C {lab_pin.sym} 620 400 0 1 {name=l80 lab=VSS}
T {lvt cascode on NB, 6 x: low Vgs keeps M6 Vds margin, gives A0} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MC2 W=20 L=0.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=NB}
C {lab_pin.sym} 820 430 0 1 {name=l83 lab=C6}
C {lab_pin.sym} 820 400 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=MC3 W=20 L=0.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l85 lab=OUT}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=NB}
C {lab_pin.sym} 1020 430 0 1 {name=l87 lab=C6}
C {lab_pin.sym} 1020 400 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MC4 W=20 L=0.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l89 lab=OUT}
C {lab_pin.sym} 1180 400 0 0 {name=l90 lab=NB}
C {lab_pin.sym} 1220 430 0 1 {name=l91 lab=C6}
C {lab_pin.sym} 1220 400 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=MC5 W=20 L=0.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l93 lab=OUT}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=NB}
C {lab_pin.sym} 1420 430 0 1 {name=l95 lab=C6}
C {lab_pin.sym} 1420 400 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MC6 W=20 L=0.5 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=OUT}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=NB}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=C6}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M6a W=10 L=0.5 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l101 lab=C6}
C {lab_pin.sym} 180 600 0 0 {name=l102 lab=X}
C {lab_pin.sym} 220 630 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l104 lab=VSS}
T {second stage, 4 x 10/0.5: short L, small gate cap on X (p3 high), Vgs matched to mirror} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M6b W=10 L=0.5 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l105 lab=C6}
C {lab_pin.sym} 380 600 0 0 {name=l106 lab=X}
C {lab_pin.sym} 420 630 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M6c W=10 L=0.5 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l109 lab=C6}
C {lab_pin.sym} 580 600 0 0 {name=l110 lab=X}
C {lab_pin.sym} 620 630 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M6d W=10 L=0.5 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l113 lab=C6}
C {lab_pin.sym} 780 600 0 0 {name=l114 lab=X}
C {lab_pin.sym} 820 630 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=ML1 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l117 lab=OUT}
C {lab_pin.sym} 980 600 0 0 {name=l118 lab=PB}
C {lab_pin.sym} 1020 570 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 1020 600 0 1 {name=l120 lab=VDDA}
T {output source, 12 x 3.3 uA: gm6 for p2 + 5 uA sensor} 1040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=ML2 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l121 lab=OUT}
C {lab_pin.sym} 1180 600 0 0 {name=l122 lab=PB}
C {lab_pin.sym} 1220 570 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 1220 600 0 1 {name=l124 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=ML3 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l125 lab=OUT}
C {lab_pin.sym} 1380 600 0 0 {name=l126 lab=PB}
C {lab_pin.sym} 1420 570 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 1420 600 0 1 {name=l128 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=ML4 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l129 lab=OUT}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=PB}
C {lab_pin.sym} 20 770 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=ML5 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l133 lab=OUT}
C {lab_pin.sym} 180 800 0 0 {name=l134 lab=PB}
C {lab_pin.sym} 220 770 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 220 800 0 1 {name=l136 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=ML6 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l137 lab=OUT}
C {lab_pin.sym} 380 800 0 0 {name=l138 lab=PB}
C {lab_pin.sym} 420 770 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 420 800 0 1 {name=l140 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=ML7 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l141 lab=OUT}
C {lab_pin.sym} 580 800 0 0 {name=l142 lab=PB}
C {lab_pin.sym} 620 770 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 620 800 0 1 {name=l144 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=ML8 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l145 lab=OUT}
C {lab_pin.sym} 780 800 0 0 {name=l146 lab=PB}
C {lab_pin.sym} 820 770 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 820 800 0 1 {name=l148 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=ML9 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l149 lab=OUT}
C {lab_pin.sym} 980 800 0 0 {name=l150 lab=PB}
C {lab_pin.sym} 1020 770 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 1020 800 0 1 {name=l152 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=ML10 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l153 lab=OUT}
C {lab_pin.sym} 1180 800 0 0 {name=l154 lab=PB}
C {lab_pin.sym} 1220 770 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 1220 800 0 1 {name=l156 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=ML11 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 830 0 1 {name=l157 lab=OUT}
C {lab_pin.sym} 1380 800 0 0 {name=l158 lab=PB}
C {lab_pin.sym} 1420 770 0 1 {name=l159 lab=VDDA}
C {lab_pin.sym} 1420 800 0 1 {name=l160 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=ML12 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l161 lab=OUT}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=PB}
C {lab_pin.sym} 20 970 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=CC1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=l165 lab=Y}
C {lab_pin.sym} 200 1030 0 1 {name=l166 lab=OUT}
T {Miller cap 1.0 pF, bottom plate on OUT: to VSS through M6 (ripple)} 240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=RZ W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 1 {name=l167 lab=X}
C {lab_pin.sym} 400 1030 0 1 {name=l168 lab=Y}
C {lab_pin.sym} 380 1000 0 0 {name=l169 lab=VSS}
T {nulling resistor ~18 k: LHP zero near p2, reset PM at ff_hot} 440 1040 0 0 0.2 0.2 {}
