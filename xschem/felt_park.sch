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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MT0 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {tail, 5 NB units (felt_bias's 2/2 contract device): 5 uA at tt, 3.4 to 7.3 uA over the corners; gm1 sets the loop's unity gain with RZ} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MT1 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MT2 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MT3 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 1000 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MT4 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 1260 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1A0 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=CA}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=VSS}
T {lvt input pair, 2 x 16/2 a side (ABBA), weak inversion at 1.1 uA a device: gm 27 uS, Cgg 0.14 pF, so its own poles sit far above the loop's 3.4 MHz; Vgs 0.47 V leaves the tail 0.23 V} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 200 0 0 {name=M1A1 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l25 lab=CA}
C {lab_pin.sym} 440 200 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} 480 230 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 480 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M1B0 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l29 lab=CB}
C {lab_pin.sym} 180 400 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 220 430 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 220 400 0 1 {name=l32 lab=VSS}
T {pair INP side, matched to M1A} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 400 0 0 {name=M1B1 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l33 lab=CB}
C {lab_pin.sym} 440 400 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 480 430 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 480 400 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MKA W=10 L=1 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l37 lab=D1}
C {lab_pin.sym} 180 600 0 0 {name=l38 lab=VCN}
C {lab_pin.sym} 220 630 0 1 {name=l39 lab=CA}
C {lab_pin.sym} 220 600 0 1 {name=l40 lab=VSS}
T {cascode, lvt 10/1: the NMOS side's output resistance well above the mirror's; small, so the cascode nodes add little phase} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=MKB W=10 L=1 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l41 lab=G}
C {lab_pin.sym} 180 800 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 220 830 0 1 {name=l43 lab=CB}
C {lab_pin.sym} 220 800 0 1 {name=l44 lab=VSS}
T {cascode, matched to MKA} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MKD W=1 L=12 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l45 lab=VCN}
C {lab_pin.sym} 180 1000 0 0 {name=l46 lab=VCN}
C {lab_pin.sym} 220 1030 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 220 1000 0 1 {name=l48 lab=VSS}
T {cascode bias: standard-Vt diode 1/12 on TAIL, so the pair keeps 85 mV or more above Vdsat at every corner} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MKI W=0.42 L=2 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l49 lab=VCN}
C {lab_pin.sym} 180 1200 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 220 1170 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 220 1200 0 1 {name=l52 lab=VDDA}
T {cascode bias current from PB, ~0.13 uA} 240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1400 0 0 {name=ML10 W=8 L=3 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l53 lab=D1}
C {lab_pin.sym} 180 1400 0 0 {name=l54 lab=D1}
C {lab_pin.sym} 220 1370 0 1 {name=l55 lab=SL}
C {lab_pin.sym} 220 1400 0 1 {name=l56 lab=SL}
T {mirror diode, lvt 2 x 8/3 a side, sources and n-well on SL like the pass and CZ: SL sags by the limiter's drop as the load changes, and G moves with it without a current into G} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1400 0 0 {name=ML11 W=8 L=3 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1430 0 1 {name=l57 lab=D1}
C {lab_pin.sym} 440 1400 0 0 {name=l58 lab=D1}
C {lab_pin.sym} 480 1370 0 1 {name=l59 lab=SL}
C {lab_pin.sym} 480 1400 0 1 {name=l60 lab=SL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=ML20 W=8 L=3 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l61 lab=G}
C {lab_pin.sym} 180 1600 0 0 {name=l62 lab=D1}
C {lab_pin.sym} 220 1570 0 1 {name=l63 lab=SL}
C {lab_pin.sym} 220 1600 0 1 {name=l64 lab=SL}
T {mirror out, matched to ML1; its Vsd is the pass's Vsg, 0.37 V at the least (ff_hot, no load), 0.18 V above Vdsat} 240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1600 0 0 {name=ML21 W=8 L=3 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1630 0 1 {name=l65 lab=G}
C {lab_pin.sym} 440 1600 0 0 {name=l66 lab=D1}
C {lab_pin.sym} 480 1570 0 1 {name=l67 lab=SL}
C {lab_pin.sym} 480 1600 0 1 {name=l68 lab=SL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1800 0 0 {name=MP W=16 L=1 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 180 1800 0 0 {name=l70 lab=G}
C {lab_pin.sym} 220 1770 0 1 {name=l71 lab=SL}
C {lab_pin.sym} 220 1800 0 1 {name=l72 lab=SL}
T {pass, lvt 16/1, n-well on SL: L = 1 keeps Vsg >= 0.37 V for the mirror at ff_hot; no body effect while SL sags in a short, so the Vsg held in limit is only ~0.1 V above its working value; gm 74 uS unloaded, 186 uS at 16 uA (tt)} 240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2000 0 0 {name=MLIM0 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2030 0 1 {name=l73 lab=SL}
C {lab_pin.sym} 180 2000 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 220 1970 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 220 2000 0 1 {name=l76 lab=VDDA}
T {source limit, bank A: 31 PB units (felt_bias's 4/2 contract device), less the sink's 6: 17.7 to 37.5 uA into a short over the corners} 240 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2000 0 0 {name=MLIM1 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2030 0 1 {name=l77 lab=SL}
C {lab_pin.sym} 440 2000 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 480 1970 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 480 2000 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2000 0 0 {name=MLIM2 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2030 0 1 {name=l81 lab=SL}
C {lab_pin.sym} 700 2000 0 0 {name=l82 lab=PB}
C {lab_pin.sym} 740 1970 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 740 2000 0 1 {name=l84 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2000 0 0 {name=MLIM3 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 2030 0 1 {name=l85 lab=SL}
C {lab_pin.sym} 960 2000 0 0 {name=l86 lab=PB}
C {lab_pin.sym} 1000 1970 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 1000 2000 0 1 {name=l88 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2000 0 0 {name=MLIM4 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2030 0 1 {name=l89 lab=SL}
C {lab_pin.sym} 1220 2000 0 0 {name=l90 lab=PB}
C {lab_pin.sym} 1260 1970 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 1260 2000 0 1 {name=l92 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2000 0 0 {name=MLIM5 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2030 0 1 {name=l93 lab=SL}
C {lab_pin.sym} 1480 2000 0 0 {name=l94 lab=PB}
C {lab_pin.sym} 1520 1970 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 1520 2000 0 1 {name=l96 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2000 0 0 {name=MLIM6 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2030 0 1 {name=l97 lab=SL}
C {lab_pin.sym} 1740 2000 0 0 {name=l98 lab=PB}
C {lab_pin.sym} 1780 1970 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 1780 2000 0 1 {name=l100 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 2000 0 0 {name=MLIM7 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 2030 0 1 {name=l101 lab=SL}
C {lab_pin.sym} 2000 2000 0 0 {name=l102 lab=PB}
C {lab_pin.sym} 2040 1970 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 2040 2000 0 1 {name=l104 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2200 0 0 {name=MLIM8 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2230 0 1 {name=l105 lab=SL}
C {lab_pin.sym} 180 2200 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 220 2170 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 220 2200 0 1 {name=l108 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2200 0 0 {name=MLIM9 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2230 0 1 {name=l109 lab=SL}
C {lab_pin.sym} 440 2200 0 0 {name=l110 lab=PB}
C {lab_pin.sym} 480 2170 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 480 2200 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2200 0 0 {name=MLIM10 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2230 0 1 {name=l113 lab=SL}
C {lab_pin.sym} 700 2200 0 0 {name=l114 lab=PB}
C {lab_pin.sym} 740 2170 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 740 2200 0 1 {name=l116 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2200 0 0 {name=MLIM11 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 2230 0 1 {name=l117 lab=SL}
C {lab_pin.sym} 960 2200 0 0 {name=l118 lab=PB}
C {lab_pin.sym} 1000 2170 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 1000 2200 0 1 {name=l120 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2200 0 0 {name=MLIM12 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2230 0 1 {name=l121 lab=SL}
C {lab_pin.sym} 1220 2200 0 0 {name=l122 lab=PB}
C {lab_pin.sym} 1260 2170 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 1260 2200 0 1 {name=l124 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2200 0 0 {name=MLIM13 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2230 0 1 {name=l125 lab=SL}
C {lab_pin.sym} 1480 2200 0 0 {name=l126 lab=PB}
C {lab_pin.sym} 1520 2170 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 1520 2200 0 1 {name=l128 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2200 0 0 {name=MLIM14 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2230 0 1 {name=l129 lab=SL}
C {lab_pin.sym} 1740 2200 0 0 {name=l130 lab=PB}
C {lab_pin.sym} 1780 2170 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 1780 2200 0 1 {name=l132 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 2200 0 0 {name=MLIM15 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 2230 0 1 {name=l133 lab=SL}
C {lab_pin.sym} 2000 2200 0 0 {name=l134 lab=PB}
C {lab_pin.sym} 2040 2170 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 2040 2200 0 1 {name=l136 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2400 0 0 {name=MLIM16 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2430 0 1 {name=l137 lab=SL}
C {lab_pin.sym} 180 2400 0 0 {name=l138 lab=PB}
C {lab_pin.sym} 220 2370 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 220 2400 0 1 {name=l140 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2400 0 0 {name=MLIM17 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2430 0 1 {name=l141 lab=SL}
C {lab_pin.sym} 440 2400 0 0 {name=l142 lab=PB}
C {lab_pin.sym} 480 2370 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 480 2400 0 1 {name=l144 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2400 0 0 {name=MLIM18 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2430 0 1 {name=l145 lab=SL}
C {lab_pin.sym} 700 2400 0 0 {name=l146 lab=PB}
C {lab_pin.sym} 740 2370 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 740 2400 0 1 {name=l148 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2400 0 0 {name=MLIM19 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 2430 0 1 {name=l149 lab=SL}
C {lab_pin.sym} 960 2400 0 0 {name=l150 lab=PB}
C {lab_pin.sym} 1000 2370 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 1000 2400 0 1 {name=l152 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2400 0 0 {name=MLIM20 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2430 0 1 {name=l153 lab=SL}
C {lab_pin.sym} 1220 2400 0 0 {name=l154 lab=PB}
C {lab_pin.sym} 1260 2370 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 1260 2400 0 1 {name=l156 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2400 0 0 {name=MLIM21 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2430 0 1 {name=l157 lab=SL}
C {lab_pin.sym} 1480 2400 0 0 {name=l158 lab=PB}
C {lab_pin.sym} 1520 2370 0 1 {name=l159 lab=VDDA}
C {lab_pin.sym} 1520 2400 0 1 {name=l160 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2400 0 0 {name=MLIM22 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2430 0 1 {name=l161 lab=SL}
C {lab_pin.sym} 1740 2400 0 0 {name=l162 lab=PB}
C {lab_pin.sym} 1780 2370 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 1780 2400 0 1 {name=l164 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 2400 0 0 {name=MLIM23 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 2430 0 1 {name=l165 lab=SL}
C {lab_pin.sym} 2000 2400 0 0 {name=l166 lab=PB}
C {lab_pin.sym} 2040 2370 0 1 {name=l167 lab=VDDA}
C {lab_pin.sym} 2040 2400 0 1 {name=l168 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2600 0 0 {name=MLIM24 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2630 0 1 {name=l169 lab=SL}
C {lab_pin.sym} 180 2600 0 0 {name=l170 lab=PB}
C {lab_pin.sym} 220 2570 0 1 {name=l171 lab=VDDA}
C {lab_pin.sym} 220 2600 0 1 {name=l172 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2600 0 0 {name=MLIM25 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2630 0 1 {name=l173 lab=SL}
C {lab_pin.sym} 440 2600 0 0 {name=l174 lab=PB}
C {lab_pin.sym} 480 2570 0 1 {name=l175 lab=VDDA}
C {lab_pin.sym} 480 2600 0 1 {name=l176 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2600 0 0 {name=MLIM26 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2630 0 1 {name=l177 lab=SL}
C {lab_pin.sym} 700 2600 0 0 {name=l178 lab=PB}
C {lab_pin.sym} 740 2570 0 1 {name=l179 lab=VDDA}
C {lab_pin.sym} 740 2600 0 1 {name=l180 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2600 0 0 {name=MLIM27 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 2630 0 1 {name=l181 lab=SL}
C {lab_pin.sym} 960 2600 0 0 {name=l182 lab=PB}
C {lab_pin.sym} 1000 2570 0 1 {name=l183 lab=VDDA}
C {lab_pin.sym} 1000 2600 0 1 {name=l184 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2600 0 0 {name=MLIM28 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2630 0 1 {name=l185 lab=SL}
C {lab_pin.sym} 1220 2600 0 0 {name=l186 lab=PB}
C {lab_pin.sym} 1260 2570 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 1260 2600 0 1 {name=l188 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2600 0 0 {name=MLIM29 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2630 0 1 {name=l189 lab=SL}
C {lab_pin.sym} 1480 2600 0 0 {name=l190 lab=PB}
C {lab_pin.sym} 1520 2570 0 1 {name=l191 lab=VDDA}
C {lab_pin.sym} 1520 2600 0 1 {name=l192 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2600 0 0 {name=MLIM30 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2630 0 1 {name=l193 lab=SL}
C {lab_pin.sym} 1740 2600 0 0 {name=l194 lab=PB}
C {lab_pin.sym} 1780 2570 0 1 {name=l195 lab=VDDA}
C {lab_pin.sym} 1780 2600 0 1 {name=l196 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2800 0 0 {name=MLB0 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2830 0 1 {name=l197 lab=SB}
C {lab_pin.sym} 180 2800 0 0 {name=l198 lab=PB}
C {lab_pin.sym} 220 2770 0 1 {name=l199 lab=VDDA}
C {lab_pin.sym} 220 2800 0 1 {name=l200 lab=VDDA}
T {bank B: 12 more PB units while VPK is above 0.4 to 0.5 V, so 16 uA plus the sink keeps the limiter in triode (111 mV at ss_cold)} 240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2800 0 0 {name=MLB1 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2830 0 1 {name=l201 lab=SB}
C {lab_pin.sym} 440 2800 0 0 {name=l202 lab=PB}
C {lab_pin.sym} 480 2770 0 1 {name=l203 lab=VDDA}
C {lab_pin.sym} 480 2800 0 1 {name=l204 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2800 0 0 {name=MLB2 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2830 0 1 {name=l205 lab=SB}
C {lab_pin.sym} 700 2800 0 0 {name=l206 lab=PB}
C {lab_pin.sym} 740 2770 0 1 {name=l207 lab=VDDA}
C {lab_pin.sym} 740 2800 0 1 {name=l208 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2800 0 0 {name=MLB3 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 2830 0 1 {name=l209 lab=SB}
C {lab_pin.sym} 960 2800 0 0 {name=l210 lab=PB}
C {lab_pin.sym} 1000 2770 0 1 {name=l211 lab=VDDA}
C {lab_pin.sym} 1000 2800 0 1 {name=l212 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2800 0 0 {name=MLB4 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 1 {name=l213 lab=SB}
C {lab_pin.sym} 1220 2800 0 0 {name=l214 lab=PB}
C {lab_pin.sym} 1260 2770 0 1 {name=l215 lab=VDDA}
C {lab_pin.sym} 1260 2800 0 1 {name=l216 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2800 0 0 {name=MLB5 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 1 {name=l217 lab=SB}
C {lab_pin.sym} 1480 2800 0 0 {name=l218 lab=PB}
C {lab_pin.sym} 1520 2770 0 1 {name=l219 lab=VDDA}
C {lab_pin.sym} 1520 2800 0 1 {name=l220 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2800 0 0 {name=MLB6 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2830 0 1 {name=l221 lab=SB}
C {lab_pin.sym} 1740 2800 0 0 {name=l222 lab=PB}
C {lab_pin.sym} 1780 2770 0 1 {name=l223 lab=VDDA}
C {lab_pin.sym} 1780 2800 0 1 {name=l224 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 2800 0 0 {name=MLB7 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 2830 0 1 {name=l225 lab=SB}
C {lab_pin.sym} 2000 2800 0 0 {name=l226 lab=PB}
C {lab_pin.sym} 2040 2770 0 1 {name=l227 lab=VDDA}
C {lab_pin.sym} 2040 2800 0 1 {name=l228 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3000 0 0 {name=MLB8 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3030 0 1 {name=l229 lab=SB}
C {lab_pin.sym} 180 3000 0 0 {name=l230 lab=PB}
C {lab_pin.sym} 220 2970 0 1 {name=l231 lab=VDDA}
C {lab_pin.sym} 220 3000 0 1 {name=l232 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 3000 0 0 {name=MLB9 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 3030 0 1 {name=l233 lab=SB}
C {lab_pin.sym} 440 3000 0 0 {name=l234 lab=PB}
C {lab_pin.sym} 480 2970 0 1 {name=l235 lab=VDDA}
C {lab_pin.sym} 480 3000 0 1 {name=l236 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 3000 0 0 {name=MLB10 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 3030 0 1 {name=l237 lab=SB}
C {lab_pin.sym} 700 3000 0 0 {name=l238 lab=PB}
C {lab_pin.sym} 740 2970 0 1 {name=l239 lab=VDDA}
C {lab_pin.sym} 740 3000 0 1 {name=l240 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 3000 0 0 {name=MLB11 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 3030 0 1 {name=l241 lab=SB}
C {lab_pin.sym} 960 3000 0 0 {name=l242 lab=PB}
C {lab_pin.sym} 1000 2970 0 1 {name=l243 lab=VDDA}
C {lab_pin.sym} 1000 3000 0 1 {name=l244 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 3200 0 0 {name=MSW W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3230 0 1 {name=l245 lab=SL}
C {lab_pin.sym} 180 3200 0 0 {name=l246 lab=FB}
C {lab_pin.sym} 220 3170 0 1 {name=l247 lab=SB}
C {lab_pin.sym} 220 3200 0 1 {name=l248 lab=VDDA}
T {bank B switch, off while VPK is pulled low (a shorted parked sensor); a fault that holds VPK between about 0.45 V and VG (8 to 15 kOhm to SNS_DRV at tt) draws up to 34 uA at tt, 23 to 50 uA over the corners} 240 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3400 0 0 {name=MFD W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3370 0 1 {name=l249 lab=FB}
C {lab_pin.sym} 180 3400 0 0 {name=l250 lab=OUT}
C {lab_pin.sym} 220 3430 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 220 3400 0 1 {name=l252 lab=VSS}
T {VPK detector, lvt: FB falls above 0.39 to 0.51 V} 240 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3600 0 0 {name=MFL W=0.42 L=2 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3630 0 1 {name=l253 lab=FB}
C {lab_pin.sym} 180 3600 0 0 {name=l254 lab=PB}
C {lab_pin.sym} 220 3570 0 1 {name=l255 lab=VDDA}
C {lab_pin.sym} 220 3600 0 1 {name=l256 lab=VDDA}
T {detector load from PB, ~0.13 uA} 240 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3800 0 0 {name=MS0 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3770 0 1 {name=l257 lab=OUT}
C {lab_pin.sym} 180 3800 0 0 {name=l258 lab=NB}
C {lab_pin.sym} 220 3830 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 220 3800 0 1 {name=l260 lab=VSS}
T {class-A sink, 6 NB units (6 uA at tt): the pass's gm with no load, which sets the unloaded unity gain, and VPK's pull-down (0.2 V/us on 30 pF)} 240 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 3800 0 0 {name=MS1 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 3770 0 1 {name=l261 lab=OUT}
C {lab_pin.sym} 440 3800 0 0 {name=l262 lab=NB}
C {lab_pin.sym} 480 3830 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 480 3800 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 3800 0 0 {name=MS2 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3770 0 1 {name=l265 lab=OUT}
C {lab_pin.sym} 700 3800 0 0 {name=l266 lab=NB}
C {lab_pin.sym} 740 3830 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 740 3800 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 3800 0 0 {name=MS3 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 3770 0 1 {name=l269 lab=OUT}
C {lab_pin.sym} 960 3800 0 0 {name=l270 lab=NB}
C {lab_pin.sym} 1000 3830 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 1000 3800 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3800 0 0 {name=MS4 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 3770 0 1 {name=l273 lab=OUT}
C {lab_pin.sym} 1220 3800 0 0 {name=l274 lab=NB}
C {lab_pin.sym} 1260 3830 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 1260 3800 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3800 0 0 {name=MS5 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3770 0 1 {name=l277 lab=OUT}
C {lab_pin.sym} 1480 3800 0 0 {name=l278 lab=NB}
C {lab_pin.sym} 1520 3830 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1520 3800 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 4000 0 0 {name=RZ0 W=1 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3970 0 1 {name=l281 lab=G}
C {lab_pin.sym} 200 4030 0 1 {name=l282 lab=Z1}
C {lab_pin.sym} 180 4000 0 0 {name=l283 lab=SL}
T {RZ, 2 x 1/120 res_high_po (79 kOhm at tt) on an n-well at SL: the proportional path; gm1 RZ gm(pass) over VPK's capacitance, the dominant pole, gives the unity gain: 1.4 MHz with 30 pF unloaded, 3.3 MHz at 16 uA (tt)} 220 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 4000 0 0 {name=RZ1 W=1 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 3970 0 1 {name=l284 lab=Z1}
C {lab_pin.sym} 460 4030 0 1 {name=l285 lab=Z}
C {lab_pin.sym} 440 4000 0 0 {name=l286 lab=SL}
C {sky130_fd_pr/res_high_po.sym} 200 4200 0 0 {name=RS W=1 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 4170 0 1 {name=l287 lab=OUT}
C {lab_pin.sym} 200 4230 0 1 {name=l288 lab=OS0}
C {lab_pin.sym} 180 4200 0 0 {name=l289 lab=VSS}
T {RS, 1/8 res_high_po (3.0 kOhm at tt): C0's zero; gm1 RZ gm(pass) RS stays below 1, so the loop's gain above that zero stays under unity} 220 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4400 0 0 {name=C0 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 4370 0 1 {name=l290 lab=OS0}
C {lab_pin.sym} 200 4430 0 1 {name=l291 lab=VSS}
T {C0, 50 x 50 MIM (5 pF) behind RS: with no cable on VPK (every channel selected or masked) the loop would cross near 25 MHz; C0 puts it at 7 to 11 MHz with 68 deg or more} 220 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4600 0 0 {name=CZ model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 4570 0 1 {name=l292 lab=Z}
C {lab_pin.sym} 200 4630 0 1 {name=l293 lab=SL}
T {CZ, 42 x 42 MIM (3.5 pF) from RZ to SL: the integrating path for the offset, zero at 0.57 MHz (a step's tail of ~0.3 us). It holds the pass's Vsg rather than G's level, so a short winds it up by ~0.1 V only} 220 4540 0 0 0.2 0.2 {}
