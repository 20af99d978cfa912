v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -360 0 0 {name=p3 lab=PB}
C {opin.sym} -300 -340 0 0 {name=p4 lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M40 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=PB}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDDA}
T {PB diode: 2 units of the 4/2 contract device, 1 uA each} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 0 0 0 {name=M41 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 480 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=M30 W=3.78 L=2 nf=1 mult=1 ad=1.0962 pd=8.14 as=1.0962 ps=8.14 nrd=0.0767 nrs=0.0767 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDDA}
T {mirror of the PB diode into NB} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=M31 W=3.78 L=2 nf=1 mult=1 ad=1.0962 pd=8.14 as=1.0962 ps=8.14 nrd=0.0767 nrs=0.0767 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 30 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 1000 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M10 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 lab=NB}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 1260 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=VSS}
T {NB diode: 2 units of the 2/2 contract device, 1 uA each} 1280 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M11 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=NB}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=M20 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l25 lab=PB}
C {lab_pin.sym} 1740 0 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 1780 30 0 1 {name=l27 lab=NR}
C {lab_pin.sym} 1780 0 0 1 {name=l28 lab=VSS}
T {K=4 times the NB diode, source degenerated} 1800 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=M21 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 1 {name=l29 lab=PB}
C {lab_pin.sym} 2000 0 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 2040 30 0 1 {name=l31 lab=NR}
C {lab_pin.sym} 2040 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M22 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l33 lab=PB}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 220 230 0 1 {name=l35 lab=NR}
C {lab_pin.sym} 220 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M23 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l37 lab=PB}
C {lab_pin.sym} 440 200 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 480 230 0 1 {name=l39 lab=NR}
C {lab_pin.sym} 480 200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M24 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l41 lab=PB}
C {lab_pin.sym} 700 200 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 740 230 0 1 {name=l43 lab=NR}
C {lab_pin.sym} 740 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M25 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l45 lab=PB}
C {lab_pin.sym} 960 200 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 1000 230 0 1 {name=l47 lab=NR}
C {lab_pin.sym} 1000 200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=M26 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l49 lab=PB}
C {lab_pin.sym} 1220 200 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 1260 230 0 1 {name=l51 lab=NR}
C {lab_pin.sym} 1260 200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M27 W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l53 lab=PB}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 1520 230 0 1 {name=l55 lab=NR}
C {lab_pin.sym} 1520 200 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 600 0 0 {name=R1a W=1 L=10.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 570 0 1 {name=l300 lab=NR}
C {lab_pin.sym} 1760 630 0 1 {name=l301 lab=RS1}
C {lab_pin.sym} 1740 600 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 600 0 0 {name=R1b W=1 L=10.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 570 0 1 {name=l303 lab=RS1}
C {lab_pin.sym} 1900 630 0 1 {name=l304 lab=RS2}
C {lab_pin.sym} 1880 600 0 0 {name=l305 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2040 600 0 0 {name=R1c W=1 L=10.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 570 0 1 {name=l306 lab=RS2}
C {lab_pin.sym} 2040 630 0 1 {name=l307 lab=RS3}
C {lab_pin.sym} 2020 600 0 0 {name=l308 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2180 600 0 0 {name=R1d W=1 L=10.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2180 570 0 1 {name=l309 lab=RS3}
C {lab_pin.sym} 2180 630 0 1 {name=l310 lab=RS4}
C {lab_pin.sym} 2160 600 0 0 {name=l311 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2320 600 0 0 {name=R1e W=1 L=10.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 570 0 1 {name=l312 lab=RS4}
C {lab_pin.sym} 2320 630 0 1 {name=l313 lab=RS5}
C {lab_pin.sym} 2300 600 0 0 {name=l314 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2460 600 0 0 {name=R1f W=1 L=10.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2460 570 0 1 {name=l315 lab=RS5}
C {lab_pin.sym} 2460 630 0 1 {name=l316 lab=RS6}
C {lab_pin.sym} 2440 600 0 0 {name=l317 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 600 0 0 {name=R1g W=1 L=10.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 570 0 1 {name=l318 lab=RS6}
C {lab_pin.sym} 2600 630 0 1 {name=l319 lab=RS7}
C {lab_pin.sym} 2580 600 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2740 600 0 0 {name=R1h W=1 L=10.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2740 570 0 1 {name=l321 lab=RS7}
C {lab_pin.sym} 2740 630 0 1 {name=l322 lab=VSS}
C {lab_pin.sym} 2720 600 0 0 {name=l323 lab=VSS}
T {beta-multiplier R, eight units in series as drawn: I ~ 1/(R^2 K'); 10.68 um each gives the 30.8 kOhm of one 93.6 um body with its two heads} 1760 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=MS1a W=0.42 L=10 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 230 0 1 {name=l60 lab=S1}
C {lab_pin.sym} 2000 200 0 0 {name=l61 lab=NB}
C {lab_pin.sym} 2040 170 0 1 {name=l62 lab=PB}
C {lab_pin.sym} 2040 200 0 1 {name=l63 lab=VDDA}
T {start sense, 6 in series: on while PB-NB is large (dead), nA once started;
L=10 each, since the L=20 bin has a negative Pclm at ss and -40 C} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MS1b W=0.42 L=10 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l64 lab=S2}
C {lab_pin.sym} 180 400 0 0 {name=l65 lab=NB}
C {lab_pin.sym} 220 370 0 1 {name=l66 lab=S1}
C {lab_pin.sym} 220 400 0 1 {name=l67 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=MS1c W=0.42 L=10 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 430 0 1 {name=l68 lab=S3}
C {lab_pin.sym} 440 400 0 0 {name=l69 lab=NB}
C {lab_pin.sym} 480 370 0 1 {name=l70 lab=S2}
C {lab_pin.sym} 480 400 0 1 {name=l71 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MS2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l72 lab=X}
C {lab_pin.sym} 700 400 0 0 {name=l73 lab=NB}
C {lab_pin.sym} 740 430 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l75 lab=VSS}
T {start sense: NB up pulls X low} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 400 0 0 {name=MS3 W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l76 lab=PB}
C {lab_pin.sym} 960 400 0 0 {name=l77 lab=X}
C {lab_pin.sym} 1000 430 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1000 400 0 1 {name=l79 lab=VSS}
T {start kick: pulls PB down while X is high, off once started} 1020 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 400 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 370 0 1 {name=l80 lab=PB}
C {lab_pin.sym} 1240 430 0 1 {name=l81 lab=VDDA}
T {PB decoupling to VDDA, ~1 pF} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l82 lab=NB}
C {lab_pin.sym} 1500 430 0 1 {name=l83 lab=VSS}
T {NB decoupling to VSS, ~1 pF} 1520 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 400 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 370 0 1 {name=l84 lab=X}
C {lab_pin.sym} 1760 430 0 1 {name=l85 lab=VDDA}
T {~70 fF: kicks X up on a fast VDDA ramp} 1780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MS1d W=0.42 L=10 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=lMS1dd lab=S4}
C {lab_pin.sym} 180 800 0 0 {name=lMS1dg lab=NB}
C {lab_pin.sym} 220 770 0 1 {name=lMS1ds lab=S3}
C {lab_pin.sym} 220 800 0 1 {name=lMS1db lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 460 800 0 0 {name=MS1e W=0.42 L=10 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 830 0 1 {name=lMS1ed lab=S5}
C {lab_pin.sym} 440 800 0 0 {name=lMS1eg lab=NB}
C {lab_pin.sym} 480 770 0 1 {name=lMS1es lab=S4}
C {lab_pin.sym} 480 800 0 1 {name=lMS1eb lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=MS1f W=0.42 L=10 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 830 0 1 {name=lMS1fd lab=X}
C {lab_pin.sym} 700 800 0 0 {name=lMS1fg lab=NB}
C {lab_pin.sym} 740 770 0 1 {name=lMS1fs lab=S5}
C {lab_pin.sym} 740 800 0 1 {name=lMS1fb lab=VDDA}
