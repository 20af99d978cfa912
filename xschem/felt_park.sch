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
C {opin.sym} -300 -300 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MT W=2 L=6 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {tail from NB, 0.44 uA at tt: 0.31 uA to the pair, 0.13 uA of cascode bias; Vds >= 0.24 V at ss_cold} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1A0 W=20 L=8 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=CA}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}
T {lvt input pair, 2 x 20/8 a side (ABBA), weak inversion: Vgs 0.40 V keeps the tail in saturation at 0.7 V, ss_cold} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 200 0 0 {name=M1A1 W=20 L=8 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l9 lab=CA}
C {lab_pin.sym} 440 200 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 480 230 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 480 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M1B0 W=20 L=8 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l13 lab=CB}
C {lab_pin.sym} 180 400 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 220 430 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 220 400 0 1 {name=l16 lab=VSS}
T {pair INP side, matched to M1A} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 400 0 0 {name=M1B1 W=20 L=8 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l17 lab=CB}
C {lab_pin.sym} 440 400 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 480 430 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 480 400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MKA W=10 L=2 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l21 lab=D1}
C {lab_pin.sym} 180 600 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 220 630 0 1 {name=l23 lab=CA}
C {lab_pin.sym} 220 600 0 1 {name=l24 lab=VSS}
T {cascode: the lvt pair alone has gm/gds ~ 180; cascoded, VPK moves < 0.4 mV from 0 to 16 uA at every corner} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=MKB W=10 L=2 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l25 lab=G}
C {lab_pin.sym} 180 800 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 220 830 0 1 {name=l27 lab=CB}
C {lab_pin.sym} 220 800 0 1 {name=l28 lab=VSS}
T {cascode, matched to MKA} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MKD W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l29 lab=VCN}
C {lab_pin.sym} 180 1000 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 220 1030 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 220 1000 0 1 {name=l32 lab=VSS}
T {cascode bias: standard-Vt diode on TAIL, W/L 1/4: the pair keeps Vds ~ 0.2 V at every corner} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MKI W=0.42 L=2 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l33 lab=VCN}
C {lab_pin.sym} 180 1200 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 220 1170 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 220 1200 0 1 {name=l36 lab=VDDA}
T {cascode bias current from PB, ~0.13 uA} 240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1400 0 0 {name=ML10 W=4 L=16 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l37 lab=D1}
C {lab_pin.sym} 180 1400 0 0 {name=l38 lab=D1}
C {lab_pin.sym} 220 1370 0 1 {name=l39 lab=SL}
C {lab_pin.sym} 220 1400 0 1 {name=l40 lab=VDDA}
T {mirror diode, 2 x 4/16 a side for matching (offset ~0.7 mV sigma); sources on SL, below the limiter, so its drop is no input error} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1400 0 0 {name=ML11 W=4 L=16 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1430 0 1 {name=l41 lab=D1}
C {lab_pin.sym} 440 1400 0 0 {name=l42 lab=D1}
C {lab_pin.sym} 480 1370 0 1 {name=l43 lab=SL}
C {lab_pin.sym} 480 1400 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=ML20 W=4 L=16 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l45 lab=G}
C {lab_pin.sym} 180 1600 0 0 {name=l46 lab=D1}
C {lab_pin.sym} 220 1570 0 1 {name=l47 lab=SL}
C {lab_pin.sym} 220 1600 0 1 {name=l48 lab=VDDA}
T {mirror out, matched to ML1} 240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1600 0 0 {name=ML21 W=4 L=16 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1630 0 1 {name=l49 lab=G}
C {lab_pin.sym} 440 1600 0 0 {name=l50 lab=D1}
C {lab_pin.sym} 480 1570 0 1 {name=l51 lab=SL}
C {lab_pin.sym} 480 1600 0 1 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1800 0 0 {name=MP W=48 L=2 nf=1 mult=1 ad=13.92 pd=96.58 as=13.92 ps=96.58 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 180 1800 0 0 {name=l54 lab=G}
C {lab_pin.sym} 220 1770 0 1 {name=l55 lab=SL}
C {lab_pin.sym} 220 1800 0 1 {name=l56 lab=VDDA}
T {pass, lvt: Vsg 0.51 V at 4 uA, 0.66 V at 20 uA; leaves the mirror Vds at ff_hot and the cascode Vds at 16 uA, ss_cold} 240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2000 0 0 {name=MLIM0 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2030 0 1 {name=l57 lab=SL}
C {lab_pin.sym} 180 2000 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 220 1970 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 220 2000 0 1 {name=l60 lab=VDDA}
T {source limit: 30 PB units (felt_bias's 4/2 contract device), 18 to 38.5 uA into a short over the corners; triode in use (95 mV at 16 uA, tt)} 240 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2000 0 0 {name=MLIM1 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2030 0 1 {name=l61 lab=SL}
C {lab_pin.sym} 440 2000 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 480 1970 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 480 2000 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2000 0 0 {name=MLIM2 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2030 0 1 {name=l65 lab=SL}
C {lab_pin.sym} 700 2000 0 0 {name=l66 lab=PB}
C {lab_pin.sym} 740 1970 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 740 2000 0 1 {name=l68 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2000 0 0 {name=MLIM3 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 2030 0 1 {name=l69 lab=SL}
C {lab_pin.sym} 960 2000 0 0 {name=l70 lab=PB}
C {lab_pin.sym} 1000 1970 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 1000 2000 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2000 0 0 {name=MLIM4 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2030 0 1 {name=l73 lab=SL}
C {lab_pin.sym} 1220 2000 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 1260 1970 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 1260 2000 0 1 {name=l76 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2000 0 0 {name=MLIM5 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2030 0 1 {name=l77 lab=SL}
C {lab_pin.sym} 1480 2000 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 1520 1970 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 1520 2000 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2000 0 0 {name=MLIM6 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2030 0 1 {name=l81 lab=SL}
C {lab_pin.sym} 1740 2000 0 0 {name=l82 lab=PB}
C {lab_pin.sym} 1780 1970 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 1780 2000 0 1 {name=l84 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 2000 0 0 {name=MLIM7 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 2030 0 1 {name=l85 lab=SL}
C {lab_pin.sym} 2000 2000 0 0 {name=l86 lab=PB}
C {lab_pin.sym} 2040 1970 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 2040 2000 0 1 {name=l88 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2200 0 0 {name=MLIM8 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2230 0 1 {name=l89 lab=SL}
C {lab_pin.sym} 180 2200 0 0 {name=l90 lab=PB}
C {lab_pin.sym} 220 2170 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 220 2200 0 1 {name=l92 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2200 0 0 {name=MLIM9 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2230 0 1 {name=l93 lab=SL}
C {lab_pin.sym} 440 2200 0 0 {name=l94 lab=PB}
C {lab_pin.sym} 480 2170 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 480 2200 0 1 {name=l96 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2200 0 0 {name=MLIM10 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2230 0 1 {name=l97 lab=SL}
C {lab_pin.sym} 700 2200 0 0 {name=l98 lab=PB}
C {lab_pin.sym} 740 2170 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 740 2200 0 1 {name=l100 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2200 0 0 {name=MLIM11 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 2230 0 1 {name=l101 lab=SL}
C {lab_pin.sym} 960 2200 0 0 {name=l102 lab=PB}
C {lab_pin.sym} 1000 2170 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 1000 2200 0 1 {name=l104 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2200 0 0 {name=MLIM12 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2230 0 1 {name=l105 lab=SL}
C {lab_pin.sym} 1220 2200 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 1260 2170 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 1260 2200 0 1 {name=l108 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2200 0 0 {name=MLIM13 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2230 0 1 {name=l109 lab=SL}
C {lab_pin.sym} 1480 2200 0 0 {name=l110 lab=PB}
C {lab_pin.sym} 1520 2170 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 1520 2200 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2200 0 0 {name=MLIM14 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2230 0 1 {name=l113 lab=SL}
C {lab_pin.sym} 1740 2200 0 0 {name=l114 lab=PB}
C {lab_pin.sym} 1780 2170 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 1780 2200 0 1 {name=l116 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 2200 0 0 {name=MLIM15 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 2230 0 1 {name=l117 lab=SL}
C {lab_pin.sym} 2000 2200 0 0 {name=l118 lab=PB}
C {lab_pin.sym} 2040 2170 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 2040 2200 0 1 {name=l120 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2400 0 0 {name=MLIM16 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2430 0 1 {name=l121 lab=SL}
C {lab_pin.sym} 180 2400 0 0 {name=l122 lab=PB}
C {lab_pin.sym} 220 2370 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 220 2400 0 1 {name=l124 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2400 0 0 {name=MLIM17 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2430 0 1 {name=l125 lab=SL}
C {lab_pin.sym} 440 2400 0 0 {name=l126 lab=PB}
C {lab_pin.sym} 480 2370 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 480 2400 0 1 {name=l128 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2400 0 0 {name=MLIM18 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2430 0 1 {name=l129 lab=SL}
C {lab_pin.sym} 700 2400 0 0 {name=l130 lab=PB}
C {lab_pin.sym} 740 2370 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 740 2400 0 1 {name=l132 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2400 0 0 {name=MLIM19 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 2430 0 1 {name=l133 lab=SL}
C {lab_pin.sym} 960 2400 0 0 {name=l134 lab=PB}
C {lab_pin.sym} 1000 2370 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 1000 2400 0 1 {name=l136 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2400 0 0 {name=MLIM20 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2430 0 1 {name=l137 lab=SL}
C {lab_pin.sym} 1220 2400 0 0 {name=l138 lab=PB}
C {lab_pin.sym} 1260 2370 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 1260 2400 0 1 {name=l140 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2400 0 0 {name=MLIM21 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2430 0 1 {name=l141 lab=SL}
C {lab_pin.sym} 1480 2400 0 0 {name=l142 lab=PB}
C {lab_pin.sym} 1520 2370 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 1520 2400 0 1 {name=l144 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2400 0 0 {name=MLIM22 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2430 0 1 {name=l145 lab=SL}
C {lab_pin.sym} 1740 2400 0 0 {name=l146 lab=PB}
C {lab_pin.sym} 1780 2370 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 1780 2400 0 1 {name=l148 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 2400 0 0 {name=MLIM23 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 2430 0 1 {name=l149 lab=SL}
C {lab_pin.sym} 2000 2400 0 0 {name=l150 lab=PB}
C {lab_pin.sym} 2040 2370 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 2040 2400 0 1 {name=l152 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2600 0 0 {name=MLIM24 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2630 0 1 {name=l153 lab=SL}
C {lab_pin.sym} 180 2600 0 0 {name=l154 lab=PB}
C {lab_pin.sym} 220 2570 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 220 2600 0 1 {name=l156 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2600 0 0 {name=MLIM25 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2630 0 1 {name=l157 lab=SL}
C {lab_pin.sym} 440 2600 0 0 {name=l158 lab=PB}
C {lab_pin.sym} 480 2570 0 1 {name=l159 lab=VDDA}
C {lab_pin.sym} 480 2600 0 1 {name=l160 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2600 0 0 {name=MLIM26 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2630 0 1 {name=l161 lab=SL}
C {lab_pin.sym} 700 2600 0 0 {name=l162 lab=PB}
C {lab_pin.sym} 740 2570 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 740 2600 0 1 {name=l164 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2600 0 0 {name=MLIM27 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 2630 0 1 {name=l165 lab=SL}
C {lab_pin.sym} 960 2600 0 0 {name=l166 lab=PB}
C {lab_pin.sym} 1000 2570 0 1 {name=l167 lab=VDDA}
C {lab_pin.sym} 1000 2600 0 1 {name=l168 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2600 0 0 {name=MLIM28 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2630 0 1 {name=l169 lab=SL}
C {lab_pin.sym} 1220 2600 0 0 {name=l170 lab=PB}
C {lab_pin.sym} 1260 2570 0 1 {name=l171 lab=VDDA}
C {lab_pin.sym} 1260 2600 0 1 {name=l172 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2800 0 0 {name=MLB0 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2830 0 1 {name=l173 lab=SB}
C {lab_pin.sym} 180 2800 0 0 {name=l174 lab=PB}
C {lab_pin.sym} 220 2770 0 1 {name=l175 lab=VDDA}
C {lab_pin.sym} 220 2800 0 1 {name=l176 lab=VDDA}
T {bank B} 240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2800 0 0 {name=MLB1 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2830 0 1 {name=l177 lab=SB}
C {lab_pin.sym} 440 2800 0 0 {name=l178 lab=PB}
C {lab_pin.sym} 480 2770 0 1 {name=l179 lab=VDDA}
C {lab_pin.sym} 480 2800 0 1 {name=l180 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2800 0 0 {name=MLB2 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2830 0 1 {name=l181 lab=SB}
C {lab_pin.sym} 700 2800 0 0 {name=l182 lab=PB}
C {lab_pin.sym} 740 2770 0 1 {name=l183 lab=VDDA}
C {lab_pin.sym} 740 2800 0 1 {name=l184 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2800 0 0 {name=MLB3 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 2830 0 1 {name=l185 lab=SB}
C {lab_pin.sym} 960 2800 0 0 {name=l186 lab=PB}
C {lab_pin.sym} 1000 2770 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 1000 2800 0 1 {name=l188 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2800 0 0 {name=MLB4 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 1 {name=l189 lab=SB}
C {lab_pin.sym} 1220 2800 0 0 {name=l190 lab=PB}
C {lab_pin.sym} 1260 2770 0 1 {name=l191 lab=VDDA}
C {lab_pin.sym} 1260 2800 0 1 {name=l192 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2800 0 0 {name=MLB5 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 1 {name=l193 lab=SB}
C {lab_pin.sym} 1480 2800 0 0 {name=l194 lab=PB}
C {lab_pin.sym} 1520 2770 0 1 {name=l195 lab=VDDA}
C {lab_pin.sym} 1520 2800 0 1 {name=l196 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2800 0 0 {name=MLB6 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2830 0 1 {name=l197 lab=SB}
C {lab_pin.sym} 1740 2800 0 0 {name=l198 lab=PB}
C {lab_pin.sym} 1780 2770 0 1 {name=l199 lab=VDDA}
C {lab_pin.sym} 1780 2800 0 1 {name=l200 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 2800 0 0 {name=MLB7 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 2830 0 1 {name=l201 lab=SB}
C {lab_pin.sym} 2000 2800 0 0 {name=l202 lab=PB}
C {lab_pin.sym} 2040 2770 0 1 {name=l203 lab=VDDA}
C {lab_pin.sym} 2040 2800 0 1 {name=l204 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3000 0 0 {name=MLB8 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3030 0 1 {name=l205 lab=SB}
C {lab_pin.sym} 180 3000 0 0 {name=l206 lab=PB}
C {lab_pin.sym} 220 2970 0 1 {name=l207 lab=VDDA}
C {lab_pin.sym} 220 3000 0 1 {name=l208 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 3000 0 0 {name=MLB9 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 3030 0 1 {name=l209 lab=SB}
C {lab_pin.sym} 440 3000 0 0 {name=l210 lab=PB}
C {lab_pin.sym} 480 2970 0 1 {name=l211 lab=VDDA}
C {lab_pin.sym} 480 3000 0 1 {name=l212 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 3200 0 0 {name=MSW W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3230 0 1 {name=l213 lab=SL}
C {lab_pin.sym} 180 3200 0 0 {name=l214 lab=FB}
C {lab_pin.sym} 220 3170 0 1 {name=l215 lab=SB}
C {lab_pin.sym} 220 3200 0 1 {name=l216 lab=VDDA}
T {bank B switch} 240 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3400 0 0 {name=MFD W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3370 0 1 {name=l217 lab=FB}
C {lab_pin.sym} 180 3400 0 0 {name=l218 lab=OUT}
C {lab_pin.sym} 220 3430 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 220 3400 0 1 {name=l220 lab=VSS}
T {detector} 240 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3600 0 0 {name=MFL W=0.42 L=2 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3630 0 1 {name=l221 lab=FB}
C {lab_pin.sym} 180 3600 0 0 {name=l222 lab=PB}
C {lab_pin.sym} 220 3570 0 1 {name=l223 lab=VDDA}
C {lab_pin.sym} 220 3600 0 1 {name=l224 lab=VDDA}
T {detector load} 240 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3800 0 0 {name=MS0 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3770 0 1 {name=l225 lab=OUT}
C {lab_pin.sym} 180 3800 0 0 {name=l226 lab=NB}
C {lab_pin.sym} 220 3830 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 220 3800 0 1 {name=l228 lab=VSS}
T {class-A sink, 4 NB units (4 uA): the pass's gm at no load, output pole ~300 kHz on 30 pF} 240 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 3800 0 0 {name=MS1 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 3770 0 1 {name=l229 lab=OUT}
C {lab_pin.sym} 440 3800 0 0 {name=l230 lab=NB}
C {lab_pin.sym} 480 3830 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 480 3800 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 3800 0 0 {name=MS2 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3770 0 1 {name=l233 lab=OUT}
C {lab_pin.sym} 700 3800 0 0 {name=l234 lab=NB}
C {lab_pin.sym} 740 3830 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 740 3800 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 3800 0 0 {name=MS3 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 3770 0 1 {name=l237 lab=OUT}
C {lab_pin.sym} 960 3800 0 0 {name=l238 lab=NB}
C {lab_pin.sym} 1000 3830 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1000 3800 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 4000 0 0 {name=RZ0 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3970 0 1 {name=l241 lab=G}
C {lab_pin.sym} 200 4030 0 1 {name=l242 lab=Z1}
C {lab_pin.sym} 180 4000 0 0 {name=l243 lab=VSS}
T {zero resistor, 4 x 33 kOhm: left-half-plane zero near the output pole} 220 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 4000 0 0 {name=RZ1 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 3970 0 1 {name=l244 lab=Z1}
C {lab_pin.sym} 460 4030 0 1 {name=l245 lab=Z2}
C {lab_pin.sym} 440 4000 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 4000 0 0 {name=RZ2 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 3970 0 1 {name=l247 lab=Z2}
C {lab_pin.sym} 720 4030 0 1 {name=l248 lab=Z3}
C {lab_pin.sym} 700 4000 0 0 {name=l249 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 4000 0 0 {name=RZ3 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 3970 0 1 {name=l250 lab=Z3}
C {lab_pin.sym} 980 4030 0 1 {name=l251 lab=Z}
C {lab_pin.sym} 960 4000 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4200 0 0 {name=CC model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 4170 0 1 {name=l253 lab=Z}
C {lab_pin.sym} 200 4230 0 1 {name=l254 lab=OUT}
T {Miller capacitor 7.2 pF, bottom plate on OUT: unity gain ~90 kHz at no load, tt} 220 4140 0 0 0.2 0.2 {}
