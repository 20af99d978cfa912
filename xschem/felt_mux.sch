v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=ON0}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=ON1}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ON2}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=ON3}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=PARK0}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=PARK1}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=PARK2}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=PARK3}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=SNS_IN}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=VPK}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=SNS0}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=SNS1}
C {iopin.sym} -400 -320 0 0 {name=p15 lab=SNS2}
C {iopin.sym} -400 -300 0 0 {name=p16 lab=SNS3}
T {felt_mux: per channel an ON path from SNSk to SNS_IN (T-switch
MA, MB, tie MT to VPK) and a PARK gate MP to VPK, each gate on
its own driver from the RC-filtered supply VF. Every node
joined to SNS_IN during a reading (SNS_IN, the selected MID
and SNS) carries a pfet_01v8 drain sized by its edge and area
against its NMOS junctions; at 105 C the mux puts under 3 pA
on SNS_IN, selected or all open, at tt, ss and ff. NMOS
junctions: 4.52 pA/um2, 0.99 pA/um; pfet_01v8: 0.040 pA/um2,
1.51 pA/um. Strips 0.29 um wide; ad, pd, as, ps as drawn (pd
includes the gate edge)} -400 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RF W=1 L=155 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=VF}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=VSS}
T {supply filter for every driver: ~49.6 kOhm (317 Ohm/sq, 155
sq); with CF tau ~0.5 us, so 50 mV of 10 MHz VDDA ripple
leaves ~2.5 mV p-p on the closed gates (M9). The drivers draw
only leakage: L = 0.5 keeps VF within 1 mV of VDDA at 105 C} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CF model=cap_mim_m3_1 W=50 L=50 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l4 lab=VF}
C {lab_pin.sym} 600 -270 0 1 {name=l5 lab=VSS}
T {2 x 50 x 50 um MIM, ~10 pF: about 30x the gate charge of a
closing channel, so VF sags 25 to 45 mV and is back within 5
mV 1 us later, before the sequencer's settling time ends} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=CH model=cap_mim_m3_1 W=50 L=50 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l310 lab=SNS_IN}
C {lab_pin.sym} 1200 -270 0 1 {name=l311 lab=VSS}
T {2 x 50 x 50 um MIM, ~10 pF: holds the summing node while every
path is open. The OTA in reset is compensated for the feedback
factor a sensor cable on SNS_IN gives; with no cable it rings
(~50 MHz at ff_hot), 5 pF stops it and 10 pF keeps it quiet at
every corner} 1240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA0 W=88 L=0.15 nf=16 mult=1 ad=12.76 pd=92.64 as=14.355 ps=104.22 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=MID0}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=SNS0}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=GA0}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VSS}
T {ON path, sensor side. 88 um lvt as 16 fingers of 5.5 um: with
MB, at most 184 Ohm (ss, 105 C, 1.62 V) and 67 Ohm of drift
within a process. MID on the 8 inner strips (ad 8 x 0.29 x
5.5, edge off the gate = the 16 strip ends), SNS on the 9
outer strips (edge = 18 ends + 2 x 5.5 of outer sides)} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MB0 W=88 L=0.15 nf=16 mult=1 ad=12.76 pd=92.64 as=14.355 ps=104.22 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=SNS_IN}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=MID0}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=GB0}
C {lab_pin.sym} 420 0 0 1 {name=l13 lab=VSS}
T {ON path, summing side: as MA, SNS_IN on the 8 inner strips
(12.8 um2, 4.6 um of edge: 62 pA out at 105 C), MID on the 9
outer strips} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MT0 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l14 lab=MID0}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=VPK}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=GT0}
C {lab_pin.sym} 820 0 0 1 {name=l17 lab=VSS}
T {T-switch tie: holds MID on VPK while the path is open, so MB
never sees more than VPK - VG, also with a masked shorted
sensor at SNS_DRV. One finger, single strips} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MP0 W=10 L=0.15 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=SNS0}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VPK}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=GP0}
C {lab_pin.sym} 1220 0 0 1 {name=l21 lab=VSS}
T {PARK gate: about 0.5 to 0.8 kOhm, a few mV at a parked 100
kOhm sensor's 5 uA. Two fingers, SNS on the shared middle
strip (ad 0.29 x 5), VPK on the two outer strips} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=CI0 W=40 L=0.5 nf=2 mult=1 ad=11.6 pd=81.16 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=SNS_IN}
C {lab_pin.sym} 1580 0 0 0 {name=l24 lab=VDDA}
C {lab_pin.sym} 1620 0 0 1 {name=l25 lab=VDDA}
T {cancels MB's SNS_IN junction (62 pA at 105 C): pfet_01v8,
gate, source and well on VDDA, two fingers with the source on
the shared middle strip and SNS_IN on the two outer strips,
edge off the gate W + 4 x 0.29 = 41.2 um at 1.51 pA/um. L =
0.5 keeps the channel's current under 1 pA at ff, 105 C} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=CM0 W=95 L=0.5 nf=2 mult=1 ad=27.55 pd=191.16 as=13.775 ps=95.58 nrd=0.0061 nrs=0.0061 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 2020 30 0 1 {name=l27 lab=MID0}
C {lab_pin.sym} 1980 0 0 0 {name=l28 lab=VDDA}
C {lab_pin.sym} 2020 0 0 1 {name=l29 lab=VDDA}
T {cancels MID's junctions (MA inner, MB outer, MT: 146 pA at 105
C): as CI, edge 96.2 um} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=CS0 W=57 L=0.5 nf=2 mult=1 ad=16.53 pd=115.16 as=8.265 ps=57.58 nrd=0.0102 nrs=0.0102 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 2420 30 0 1 {name=l31 lab=SNS0}
C {lab_pin.sym} 2380 0 0 0 {name=l32 lab=VDDA}
C {lab_pin.sym} 2420 0 0 1 {name=l33 lab=VDDA}
T {cancels SNS's junctions (MA outer, MP middle: 88 pA at 105 C),
which reach SNS_IN while the channel is selected: as CI, edge
58.2 um} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNN0 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l34 lab=NON0}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=ON0}
C {lab_pin.sym} 20 400 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPN0 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l38 lab=VF}
C {lab_pin.sym} 220 430 0 1 {name=l39 lab=NON0}
C {lab_pin.sym} 180 400 0 0 {name=l40 lab=ON0}
C {lab_pin.sym} 220 400 0 1 {name=l41 lab=VF}
T {input inverter; every driver on VF} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNA0 W=2 L=0.5 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l42 lab=GA0}
C {lab_pin.sym} 420 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l44 lab=NON0}
C {lab_pin.sym} 420 400 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPA0 W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l46 lab=VF}
C {lab_pin.sym} 620 430 0 1 {name=l47 lab=GA0}
C {lab_pin.sym} 580 400 0 0 {name=l48 lab=NON0}
C {lab_pin.sym} 620 400 0 1 {name=l49 lab=VF}
T {drives MA's gate to VF or VSS, about 2 ns edges} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNB0 W=2 L=0.5 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l50 lab=GB0}
C {lab_pin.sym} 820 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l52 lab=NON0}
C {lab_pin.sym} 820 400 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPB0 W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l54 lab=VF}
C {lab_pin.sym} 1020 430 0 1 {name=l55 lab=GB0}
C {lab_pin.sym} 980 400 0 0 {name=l56 lab=NON0}
C {lab_pin.sym} 1020 400 0 1 {name=l57 lab=VF}
T {drives MB's gate, its own inverter} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNT0 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l58 lab=GT0}
C {lab_pin.sym} 1220 430 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l60 lab=ON0}
C {lab_pin.sym} 1220 400 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPT0 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l62 lab=VF}
C {lab_pin.sym} 1420 430 0 1 {name=l63 lab=GT0}
C {lab_pin.sym} 1380 400 0 0 {name=l64 lab=ON0}
C {lab_pin.sym} 1420 400 0 1 {name=l65 lab=VF}
T {tie driver, one stage from ON: the tie opens before the path
closes; when ON falls it closes ~1.5 ns before the path opens,
which only joins VPK to VG while the integrator is held in
reset} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNQ0 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l66 lab=NPK0}
C {lab_pin.sym} 1620 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1580 400 0 0 {name=l68 lab=PARK0}
C {lab_pin.sym} 1620 400 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPQ0 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l70 lab=VF}
C {lab_pin.sym} 1820 430 0 1 {name=l71 lab=NPK0}
C {lab_pin.sym} 1780 400 0 0 {name=l72 lab=PARK0}
C {lab_pin.sym} 1820 400 0 1 {name=l73 lab=VF}
T {PARK input inverter} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNP0 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l74 lab=GP0}
C {lab_pin.sym} 2020 430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1980 400 0 0 {name=l76 lab=NPK0}
C {lab_pin.sym} 2020 400 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MPP0 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l78 lab=VF}
C {lab_pin.sym} 2220 430 0 1 {name=l79 lab=GP0}
C {lab_pin.sym} 2180 400 0 0 {name=l80 lab=NPK0}
C {lab_pin.sym} 2220 400 0 1 {name=l81 lab=VF}
T {drives the PARK gate} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MA1 W=88 L=0.15 nf=16 mult=1 ad=12.76 pd=92.64 as=14.355 ps=104.22 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l82 lab=MID1}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=SNS1}
C {lab_pin.sym} -20 1000 0 0 {name=l84 lab=GA1}
C {lab_pin.sym} 20 1000 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=MB1 W=88 L=0.15 nf=16 mult=1 ad=12.76 pd=92.64 as=14.355 ps=104.22 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l86 lab=SNS_IN}
C {lab_pin.sym} 420 1030 0 1 {name=l87 lab=MID1}
C {lab_pin.sym} 380 1000 0 0 {name=l88 lab=GB1}
C {lab_pin.sym} 420 1000 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=MT1 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l90 lab=MID1}
C {lab_pin.sym} 820 1030 0 1 {name=l91 lab=VPK}
C {lab_pin.sym} 780 1000 0 0 {name=l92 lab=GT1}
C {lab_pin.sym} 820 1000 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MP1 W=10 L=0.15 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l94 lab=SNS1}
C {lab_pin.sym} 1220 1030 0 1 {name=l95 lab=VPK}
C {lab_pin.sym} 1180 1000 0 0 {name=l96 lab=GP1}
C {lab_pin.sym} 1220 1000 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=CI1 W=40 L=0.5 nf=2 mult=1 ad=11.6 pd=81.16 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l98 lab=VDDA}
C {lab_pin.sym} 1620 1030 0 1 {name=l99 lab=SNS_IN}
C {lab_pin.sym} 1580 1000 0 0 {name=l100 lab=VDDA}
C {lab_pin.sym} 1620 1000 0 1 {name=l101 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=CM1 W=95 L=0.5 nf=2 mult=1 ad=27.55 pd=191.16 as=13.775 ps=95.58 nrd=0.0061 nrs=0.0061 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l102 lab=VDDA}
C {lab_pin.sym} 2020 1030 0 1 {name=l103 lab=MID1}
C {lab_pin.sym} 1980 1000 0 0 {name=l104 lab=VDDA}
C {lab_pin.sym} 2020 1000 0 1 {name=l105 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=CS1 W=57 L=0.5 nf=2 mult=1 ad=16.53 pd=115.16 as=8.265 ps=57.58 nrd=0.0102 nrs=0.0102 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l106 lab=VDDA}
C {lab_pin.sym} 2420 1030 0 1 {name=l107 lab=SNS1}
C {lab_pin.sym} 2380 1000 0 0 {name=l108 lab=VDDA}
C {lab_pin.sym} 2420 1000 0 1 {name=l109 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNN1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l110 lab=NON1}
C {lab_pin.sym} 20 1430 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l112 lab=ON1}
C {lab_pin.sym} 20 1400 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPN1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l114 lab=VF}
C {lab_pin.sym} 220 1430 0 1 {name=l115 lab=NON1}
C {lab_pin.sym} 180 1400 0 0 {name=l116 lab=ON1}
C {lab_pin.sym} 220 1400 0 1 {name=l117 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MNA1 W=2 L=0.5 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l118 lab=GA1}
C {lab_pin.sym} 420 1430 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 380 1400 0 0 {name=l120 lab=NON1}
C {lab_pin.sym} 420 1400 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MPA1 W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l122 lab=VF}
C {lab_pin.sym} 620 1430 0 1 {name=l123 lab=GA1}
C {lab_pin.sym} 580 1400 0 0 {name=l124 lab=NON1}
C {lab_pin.sym} 620 1400 0 1 {name=l125 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MNB1 W=2 L=0.5 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l126 lab=GB1}
C {lab_pin.sym} 820 1430 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 780 1400 0 0 {name=l128 lab=NON1}
C {lab_pin.sym} 820 1400 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MPB1 W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l130 lab=VF}
C {lab_pin.sym} 1020 1430 0 1 {name=l131 lab=GB1}
C {lab_pin.sym} 980 1400 0 0 {name=l132 lab=NON1}
C {lab_pin.sym} 1020 1400 0 1 {name=l133 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MNT1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l134 lab=GT1}
C {lab_pin.sym} 1220 1430 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1180 1400 0 0 {name=l136 lab=ON1}
C {lab_pin.sym} 1220 1400 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MPT1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l138 lab=VF}
C {lab_pin.sym} 1420 1430 0 1 {name=l139 lab=GT1}
C {lab_pin.sym} 1380 1400 0 0 {name=l140 lab=ON1}
C {lab_pin.sym} 1420 1400 0 1 {name=l141 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MNQ1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l142 lab=NPK1}
C {lab_pin.sym} 1620 1430 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1580 1400 0 0 {name=l144 lab=PARK1}
C {lab_pin.sym} 1620 1400 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MPQ1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l146 lab=VF}
C {lab_pin.sym} 1820 1430 0 1 {name=l147 lab=NPK1}
C {lab_pin.sym} 1780 1400 0 0 {name=l148 lab=PARK1}
C {lab_pin.sym} 1820 1400 0 1 {name=l149 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MNP1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l150 lab=GP1}
C {lab_pin.sym} 2020 1430 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1980 1400 0 0 {name=l152 lab=NPK1}
C {lab_pin.sym} 2020 1400 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1400 0 0 {name=MPP1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 1 {name=l154 lab=VF}
C {lab_pin.sym} 2220 1430 0 1 {name=l155 lab=GP1}
C {lab_pin.sym} 2180 1400 0 0 {name=l156 lab=NPK1}
C {lab_pin.sym} 2220 1400 0 1 {name=l157 lab=VF}
T {channel 1: as channel 0} 0 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MA2 W=88 L=0.15 nf=16 mult=1 ad=12.76 pd=92.64 as=14.355 ps=104.22 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l158 lab=MID2}
C {lab_pin.sym} 20 2030 0 1 {name=l159 lab=SNS2}
C {lab_pin.sym} -20 2000 0 0 {name=l160 lab=GA2}
C {lab_pin.sym} 20 2000 0 1 {name=l161 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2000 0 0 {name=MB2 W=88 L=0.15 nf=16 mult=1 ad=12.76 pd=92.64 as=14.355 ps=104.22 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l162 lab=SNS_IN}
C {lab_pin.sym} 420 2030 0 1 {name=l163 lab=MID2}
C {lab_pin.sym} 380 2000 0 0 {name=l164 lab=GB2}
C {lab_pin.sym} 420 2000 0 1 {name=l165 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2000 0 0 {name=MT2 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l166 lab=MID2}
C {lab_pin.sym} 820 2030 0 1 {name=l167 lab=VPK}
C {lab_pin.sym} 780 2000 0 0 {name=l168 lab=GT2}
C {lab_pin.sym} 820 2000 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2000 0 0 {name=MP2 W=10 L=0.15 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l170 lab=SNS2}
C {lab_pin.sym} 1220 2030 0 1 {name=l171 lab=VPK}
C {lab_pin.sym} 1180 2000 0 0 {name=l172 lab=GP2}
C {lab_pin.sym} 1220 2000 0 1 {name=l173 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=CI2 W=40 L=0.5 nf=2 mult=1 ad=11.6 pd=81.16 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l174 lab=VDDA}
C {lab_pin.sym} 1620 2030 0 1 {name=l175 lab=SNS_IN}
C {lab_pin.sym} 1580 2000 0 0 {name=l176 lab=VDDA}
C {lab_pin.sym} 1620 2000 0 1 {name=l177 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=CM2 W=95 L=0.5 nf=2 mult=1 ad=27.55 pd=191.16 as=13.775 ps=95.58 nrd=0.0061 nrs=0.0061 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l178 lab=VDDA}
C {lab_pin.sym} 2020 2030 0 1 {name=l179 lab=MID2}
C {lab_pin.sym} 1980 2000 0 0 {name=l180 lab=VDDA}
C {lab_pin.sym} 2020 2000 0 1 {name=l181 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2000 0 0 {name=CS2 W=57 L=0.5 nf=2 mult=1 ad=16.53 pd=115.16 as=8.265 ps=57.58 nrd=0.0102 nrs=0.0102 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=l182 lab=VDDA}
C {lab_pin.sym} 2420 2030 0 1 {name=l183 lab=SNS2}
C {lab_pin.sym} 2380 2000 0 0 {name=l184 lab=VDDA}
C {lab_pin.sym} 2420 2000 0 1 {name=l185 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNN2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l186 lab=NON2}
C {lab_pin.sym} 20 2430 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} -20 2400 0 0 {name=l188 lab=ON2}
C {lab_pin.sym} 20 2400 0 1 {name=l189 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MPN2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=l190 lab=VF}
C {lab_pin.sym} 220 2430 0 1 {name=l191 lab=NON2}
C {lab_pin.sym} 180 2400 0 0 {name=l192 lab=ON2}
C {lab_pin.sym} 220 2400 0 1 {name=l193 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MNA2 W=2 L=0.5 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l194 lab=GA2}
C {lab_pin.sym} 420 2430 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 380 2400 0 0 {name=l196 lab=NON2}
C {lab_pin.sym} 420 2400 0 1 {name=l197 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=MPA2 W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l198 lab=VF}
C {lab_pin.sym} 620 2430 0 1 {name=l199 lab=GA2}
C {lab_pin.sym} 580 2400 0 0 {name=l200 lab=NON2}
C {lab_pin.sym} 620 2400 0 1 {name=l201 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MNB2 W=2 L=0.5 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l202 lab=GB2}
C {lab_pin.sym} 820 2430 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 780 2400 0 0 {name=l204 lab=NON2}
C {lab_pin.sym} 820 2400 0 1 {name=l205 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=MPB2 W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 1 {name=l206 lab=VF}
C {lab_pin.sym} 1020 2430 0 1 {name=l207 lab=GB2}
C {lab_pin.sym} 980 2400 0 0 {name=l208 lab=NON2}
C {lab_pin.sym} 1020 2400 0 1 {name=l209 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MNT2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l210 lab=GT2}
C {lab_pin.sym} 1220 2430 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1180 2400 0 0 {name=l212 lab=ON2}
C {lab_pin.sym} 1220 2400 0 1 {name=l213 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2400 0 0 {name=MPT2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l214 lab=VF}
C {lab_pin.sym} 1420 2430 0 1 {name=l215 lab=GT2}
C {lab_pin.sym} 1380 2400 0 0 {name=l216 lab=ON2}
C {lab_pin.sym} 1420 2400 0 1 {name=l217 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MNQ2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l218 lab=NPK2}
C {lab_pin.sym} 1620 2430 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1580 2400 0 0 {name=l220 lab=PARK2}
C {lab_pin.sym} 1620 2400 0 1 {name=l221 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=MPQ2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=l222 lab=VF}
C {lab_pin.sym} 1820 2430 0 1 {name=l223 lab=NPK2}
C {lab_pin.sym} 1780 2400 0 0 {name=l224 lab=PARK2}
C {lab_pin.sym} 1820 2400 0 1 {name=l225 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MNP2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l226 lab=GP2}
C {lab_pin.sym} 2020 2430 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1980 2400 0 0 {name=l228 lab=NPK2}
C {lab_pin.sym} 2020 2400 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2400 0 0 {name=MPP2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2370 0 1 {name=l230 lab=VF}
C {lab_pin.sym} 2220 2430 0 1 {name=l231 lab=GP2}
C {lab_pin.sym} 2180 2400 0 0 {name=l232 lab=NPK2}
C {lab_pin.sym} 2220 2400 0 1 {name=l233 lab=VF}
T {channel 2: as channel 0} 0 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=MA3 W=88 L=0.15 nf=16 mult=1 ad=12.76 pd=92.64 as=14.355 ps=104.22 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l234 lab=MID3}
C {lab_pin.sym} 20 3030 0 1 {name=l235 lab=SNS3}
C {lab_pin.sym} -20 3000 0 0 {name=l236 lab=GA3}
C {lab_pin.sym} 20 3000 0 1 {name=l237 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3000 0 0 {name=MB3 W=88 L=0.15 nf=16 mult=1 ad=12.76 pd=92.64 as=14.355 ps=104.22 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l238 lab=SNS_IN}
C {lab_pin.sym} 420 3030 0 1 {name=l239 lab=MID3}
C {lab_pin.sym} 380 3000 0 0 {name=l240 lab=GB3}
C {lab_pin.sym} 420 3000 0 1 {name=l241 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3000 0 0 {name=MT3 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=l242 lab=MID3}
C {lab_pin.sym} 820 3030 0 1 {name=l243 lab=VPK}
C {lab_pin.sym} 780 3000 0 0 {name=l244 lab=GT3}
C {lab_pin.sym} 820 3000 0 1 {name=l245 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3000 0 0 {name=MP3 W=10 L=0.15 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l246 lab=SNS3}
C {lab_pin.sym} 1220 3030 0 1 {name=l247 lab=VPK}
C {lab_pin.sym} 1180 3000 0 0 {name=l248 lab=GP3}
C {lab_pin.sym} 1220 3000 0 1 {name=l249 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3000 0 0 {name=CI3 W=40 L=0.5 nf=2 mult=1 ad=11.6 pd=81.16 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=l250 lab=VDDA}
C {lab_pin.sym} 1620 3030 0 1 {name=l251 lab=SNS_IN}
C {lab_pin.sym} 1580 3000 0 0 {name=l252 lab=VDDA}
C {lab_pin.sym} 1620 3000 0 1 {name=l253 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3000 0 0 {name=CM3 W=95 L=0.5 nf=2 mult=1 ad=27.55 pd=191.16 as=13.775 ps=95.58 nrd=0.0061 nrs=0.0061 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l254 lab=VDDA}
C {lab_pin.sym} 2020 3030 0 1 {name=l255 lab=MID3}
C {lab_pin.sym} 1980 3000 0 0 {name=l256 lab=VDDA}
C {lab_pin.sym} 2020 3000 0 1 {name=l257 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3000 0 0 {name=CS3 W=57 L=0.5 nf=2 mult=1 ad=16.53 pd=115.16 as=8.265 ps=57.58 nrd=0.0102 nrs=0.0102 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2970 0 1 {name=l258 lab=VDDA}
C {lab_pin.sym} 2420 3030 0 1 {name=l259 lab=SNS3}
C {lab_pin.sym} 2380 3000 0 0 {name=l260 lab=VDDA}
C {lab_pin.sym} 2420 3000 0 1 {name=l261 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=MNN3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l262 lab=NON3}
C {lab_pin.sym} 20 3430 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} -20 3400 0 0 {name=l264 lab=ON3}
C {lab_pin.sym} 20 3400 0 1 {name=l265 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 3400 0 0 {name=MPN3 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3370 0 1 {name=l266 lab=VF}
C {lab_pin.sym} 220 3430 0 1 {name=l267 lab=NON3}
C {lab_pin.sym} 180 3400 0 0 {name=l268 lab=ON3}
C {lab_pin.sym} 220 3400 0 1 {name=l269 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 400 3400 0 0 {name=MNA3 W=2 L=0.5 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3370 0 1 {name=l270 lab=GA3}
C {lab_pin.sym} 420 3430 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 380 3400 0 0 {name=l272 lab=NON3}
C {lab_pin.sym} 420 3400 0 1 {name=l273 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3400 0 0 {name=MPA3 W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3370 0 1 {name=l274 lab=VF}
C {lab_pin.sym} 620 3430 0 1 {name=l275 lab=GA3}
C {lab_pin.sym} 580 3400 0 0 {name=l276 lab=NON3}
C {lab_pin.sym} 620 3400 0 1 {name=l277 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 800 3400 0 0 {name=MNB3 W=2 L=0.5 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3370 0 1 {name=l278 lab=GB3}
C {lab_pin.sym} 820 3430 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 780 3400 0 0 {name=l280 lab=NON3}
C {lab_pin.sym} 820 3400 0 1 {name=l281 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3400 0 0 {name=MPB3 W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3370 0 1 {name=l282 lab=VF}
C {lab_pin.sym} 1020 3430 0 1 {name=l283 lab=GB3}
C {lab_pin.sym} 980 3400 0 0 {name=l284 lab=NON3}
C {lab_pin.sym} 1020 3400 0 1 {name=l285 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3400 0 0 {name=MNT3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 1 {name=l286 lab=GT3}
C {lab_pin.sym} 1220 3430 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1180 3400 0 0 {name=l288 lab=ON3}
C {lab_pin.sym} 1220 3400 0 1 {name=l289 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3400 0 0 {name=MPT3 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3370 0 1 {name=l290 lab=VF}
C {lab_pin.sym} 1420 3430 0 1 {name=l291 lab=GT3}
C {lab_pin.sym} 1380 3400 0 0 {name=l292 lab=ON3}
C {lab_pin.sym} 1420 3400 0 1 {name=l293 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3400 0 0 {name=MNQ3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3370 0 1 {name=l294 lab=NPK3}
C {lab_pin.sym} 1620 3430 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 1580 3400 0 0 {name=l296 lab=PARK3}
C {lab_pin.sym} 1620 3400 0 1 {name=l297 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3400 0 0 {name=MPQ3 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3370 0 1 {name=l298 lab=VF}
C {lab_pin.sym} 1820 3430 0 1 {name=l299 lab=NPK3}
C {lab_pin.sym} 1780 3400 0 0 {name=l300 lab=PARK3}
C {lab_pin.sym} 1820 3400 0 1 {name=l301 lab=VF}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3400 0 0 {name=MNP3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3370 0 1 {name=l302 lab=GP3}
C {lab_pin.sym} 2020 3430 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1980 3400 0 0 {name=l304 lab=NPK3}
C {lab_pin.sym} 2020 3400 0 1 {name=l305 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 3400 0 0 {name=MPP3 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3370 0 1 {name=l306 lab=VF}
C {lab_pin.sym} 2220 3430 0 1 {name=l307 lab=GP3}
C {lab_pin.sym} 2180 3400 0 0 {name=l308 lab=NPK3}
C {lab_pin.sym} 2220 3400 0 1 {name=l309 lab=VF}
T {channel 3: as channel 0} 0 2900 0 0 0.2 0.2 {}
