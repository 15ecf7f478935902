v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC: gm-tracking unit current steered between the first-stage loads} -400 -160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=TRIMA}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=TRIMB}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=RST}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=T6}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=T5}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=T4}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=T3}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=T2}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=T1}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=T0}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB L=4 W=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {bias diode, 2.5 uA at the tia tail's density} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MT[6:0] L=4 W=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=RTAIL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {replica tail 17.5 uA, 3.5 units for each replica unit} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MRA[1:0] L=1 W=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=RTAIL}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=RA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=TAPH}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=RTAIL}
T {replica pair: two tia input units a side (1/7 of the pair), n-well on the tail. MRA, MRB and MT follow the tia unit count} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MRB[1:0] L=1 W=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=RTAIL}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 lab=RB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=TAPL}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=RTAIL}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RT[28:0] L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=VREF,DT[27:0]}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=DT[27:0],TAPH}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=VSS}
T {divider of equal units 29:2:29, taps at VREF / 2 +- VREF / 60} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=RM[1:0] L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l20 lab=TAPH,DM}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l21 lab=DM,TAPL}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=RL[28:0] L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l23 lab=TAPL,DL[27:0]}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l24 lab=DL[27:0],VSS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MLA L=20 W=20 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l26 lab=RA}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l28 lab=RA}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l29 lab=VSS}
T {replica load mirror, 400 um2 a device, because the difference current is only a third of the branch current} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MLB L=20 W=20 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l30 lab=RB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l32 lab=RA}
C {devices/lab_pin.sym} 20 200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MREFH[43:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l34 lab=RB}
C {devices/lab_pin.sym} 320 230 0 0 {name=l35 lab=RMID}
C {devices/lab_pin.sym} 280 200 0 0 {name=l36 lab=RB}
C {devices/lab_pin.sym} 320 200 0 0 {name=l37 lab=VSS}
T {reference: 44 unit stacks take the difference current, so a step is 2 V_unit / (7 x 44)} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MREFL[43:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l38 lab=RMID}
C {devices/lab_pin.sym} 620 230 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l40 lab=RB}
C {devices/lab_pin.sym} 620 200 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MF[31:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l42 lab=RB,FN[30:0]}
C {devices/lab_pin.sym} 920 230 0 0 {name=l43 lab=FN[30:0],UG}
C {devices/lab_pin.sym} 880 200 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 0 {name=l45 lab=VSS}
T {filter resistor with MCF: pole near 190 Hz at ss_cold, 460 at tt, 640 at ff_hot} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MCF[1:0] L=20 W=20 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l48 lab=UG}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l49 lab=VSS}
T {filter capacitor in accumulation, 6.7 pF to VSS} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MFB L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l50 lab=RB}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l51 lab=UG}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l52 lab=RST}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l53 lab=VSS}
T {bypasses the filter while RST is high, so the unit current settles within the reset. Low threshold, because its source sits near 0.8 V} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MUH1[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l54 lab=SEG1}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l55 lab=MID1}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l56 lab=UG}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l57 lab=VSS}
T {segment units: two W 0.5 L 20 in series, 54 nA, about 0.7% mismatch a unit. W is 0.5 because the kit bin for W 0.42 L 20 fails its parameter check at ss} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MUL1[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l58 lab=MID1}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l60 lab=UG}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MUH2[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l62 lab=SEG2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l63 lab=MID2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l64 lab=UG}
C {devices/lab_pin.sym} 20 400 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MUL2[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l66 lab=MID2}
C {devices/lab_pin.sym} 320 430 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 280 400 0 0 {name=l68 lab=UG}
C {devices/lab_pin.sym} 320 400 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MUH3[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l70 lab=SEG3}
C {devices/lab_pin.sym} 620 430 0 0 {name=l71 lab=MID3}
C {devices/lab_pin.sym} 580 400 0 0 {name=l72 lab=UG}
C {devices/lab_pin.sym} 620 400 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MUL3[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l74 lab=MID3}
C {devices/lab_pin.sym} 920 430 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 880 400 0 0 {name=l76 lab=UG}
C {devices/lab_pin.sym} 920 400 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MUH4[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l78 lab=SEG4}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l79 lab=MID4}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l80 lab=UG}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MUL4[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l82 lab=MID4}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l84 lab=UG}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MUH5[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l86 lab=SEG5}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l87 lab=MID5}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l88 lab=UG}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MUL5[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l90 lab=MID5}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l92 lab=UG}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MUH6[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l94 lab=SEG6}
C {devices/lab_pin.sym} 20 630 0 0 {name=l95 lab=MID6}
C {devices/lab_pin.sym} -20 600 0 0 {name=l96 lab=UG}
C {devices/lab_pin.sym} 20 600 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MUL6[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l98 lab=MID6}
C {devices/lab_pin.sym} 320 630 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l100 lab=UG}
C {devices/lab_pin.sym} 320 600 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MUH7[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l102 lab=SEG7}
C {devices/lab_pin.sym} 620 630 0 0 {name=l103 lab=MID7}
C {devices/lab_pin.sym} 580 600 0 0 {name=l104 lab=UG}
C {devices/lab_pin.sym} 620 600 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MUL7[15:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l106 lab=MID7}
C {devices/lab_pin.sym} 920 630 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 880 600 0 0 {name=l108 lab=UG}
C {devices/lab_pin.sym} 920 600 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MBH3[7:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l110 lab=BIT3}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l111 lab=BMID3}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l112 lab=UG}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l113 lab=VSS}
T {binary units, 8 4 2 1} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MBL3[7:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l114 lab=BMID3}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l116 lab=UG}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MBH2[3:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l118 lab=BIT2}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l119 lab=BMID2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l120 lab=UG}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MBL2[3:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l122 lab=BMID2}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l124 lab=UG}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MBH1[1:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l126 lab=BIT1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l127 lab=BMID1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l128 lab=UG}
C {devices/lab_pin.sym} 20 800 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MBL1[1:0] L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l130 lab=BMID1}
C {devices/lab_pin.sym} 320 830 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 280 800 0 0 {name=l132 lab=UG}
C {devices/lab_pin.sym} 320 800 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MBH0 L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l134 lab=BIT0}
C {devices/lab_pin.sym} 620 830 0 0 {name=l135 lab=BMID0}
C {devices/lab_pin.sym} 580 800 0 0 {name=l136 lab=UG}
C {devices/lab_pin.sym} 620 800 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MBL0 L=20 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l138 lab=BMID0}
C {devices/lab_pin.sym} 920 830 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 880 800 0 0 {name=l140 lab=UG}
C {devices/lab_pin.sym} 920 800 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MSA1 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l142 lab=TRIMA}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l143 lab=SEG1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l144 lab=SEL1B}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l145 lab=VSS}
T {steering switches: the on switch gets VDD on its gate and passes under 1 uA, so each unit keeps nearly the load node voltage across it} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MSB1 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l146 lab=TRIMB}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l147 lab=SEG1}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l148 lab=SEL1}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MSA2 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l150 lab=TRIMA}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l151 lab=SEG2}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l152 lab=SEL2B}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MSB2 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l154 lab=TRIMB}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l155 lab=SEG2}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l156 lab=SEL2}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MSA3 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l158 lab=TRIMA}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l159 lab=SEG3}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l160 lab=SEL3B}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MSB3 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l162 lab=TRIMB}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l163 lab=SEG3}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l164 lab=SEL3}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MSA4 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l166 lab=TRIMA}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l167 lab=SEG4}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l168 lab=SEL4B}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MSB4 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l170 lab=TRIMB}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l171 lab=SEG4}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l172 lab=SEL4}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l173 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MSA5 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l174 lab=TRIMA}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l175 lab=SEG5}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l176 lab=SEL5B}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MSB5 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l178 lab=TRIMB}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l179 lab=SEG5}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l180 lab=SEL5}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MSA6 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l182 lab=TRIMA}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l183 lab=SEG6}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l184 lab=SEL6B}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l185 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MSB6 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l186 lab=TRIMB}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l187 lab=SEG6}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l188 lab=SEL6}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MSA7 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l190 lab=TRIMA}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l191 lab=SEG7}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l192 lab=SEL7B}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MSB7 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l194 lab=TRIMB}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l195 lab=SEG7}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l196 lab=SEL7}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l197 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MDA3 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l198 lab=TRIMA}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l199 lab=BIT3}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l200 lab=D3B}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MDB3 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l202 lab=TRIMB}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l203 lab=BIT3}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l204 lab=D3}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MDA2 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l206 lab=TRIMA}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l207 lab=BIT2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l208 lab=D2B}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MDB2 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l210 lab=TRIMB}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l211 lab=BIT2}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l212 lab=D2}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MDA1 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l214 lab=TRIMA}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l215 lab=BIT1}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l216 lab=D1B}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MDB1 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l218 lab=TRIMB}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l219 lab=BIT1}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l220 lab=D1}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l221 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MDA0 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l222 lab=TRIMA}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l223 lab=BIT0}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l224 lab=D0B}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MDB0 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l226 lab=TRIMB}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l227 lab=BIT0}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l228 lab=D0}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l229 lab=VSS}
C {sky130_stdcells/inv_1.sym} 600 1400 0 0 {name=xinv6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 1400 0 0 {name=l230 lab=T6}
C {devices/lab_pin.sym} 640 1400 0 0 {name=l231 lab=T6B}
T {segment k sinks from TRIMB once T6..T4 >= k} 640 1340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 900 1400 0 0 {name=xinv5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 1400 0 0 {name=l232 lab=T5}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l233 lab=T5B}
C {sky130_stdcells/inv_1.sym} 1200 1400 0 0 {name=xinv4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l234 lab=T4}
C {devices/lab_pin.sym} 1240 1400 0 0 {name=l235 lab=T4B}
C {sky130_stdcells/nand2_1.sym} 1500 1400 0 0 {name=xsel2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1440 1380 0 0 {name=l236 lab=T6B}
C {devices/lab_pin.sym} 1440 1420 0 0 {name=l237 lab=T5B}
C {devices/lab_pin.sym} 1560 1400 0 0 {name=l238 lab=SEL2}
C {sky130_stdcells/inv_1.sym} 1800 1400 0 0 {name=xsel2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 1400 0 0 {name=l239 lab=SEL2}
C {devices/lab_pin.sym} 1840 1400 0 0 {name=l240 lab=SEL2B}
C {sky130_stdcells/nand2_1.sym} 2100 1400 0 0 {name=xsel1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 1380 0 0 {name=l241 lab=SEL2B}
C {devices/lab_pin.sym} 2040 1420 0 0 {name=l242 lab=T4B}
C {devices/lab_pin.sym} 2160 1400 0 0 {name=l243 lab=SEL1}
C {sky130_stdcells/inv_1.sym} 0 1600 0 0 {name=xsel1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1600 0 0 {name=l244 lab=SEL1}
C {devices/lab_pin.sym} 40 1600 0 0 {name=l245 lab=SEL1B}
C {sky130_stdcells/nand2_1.sym} 300 1600 0 0 {name=xand54 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 1580 0 0 {name=l246 lab=T5}
C {devices/lab_pin.sym} 240 1620 0 0 {name=l247 lab=T4}
C {devices/lab_pin.sym} 360 1600 0 0 {name=l248 lab=AND54B}
C {sky130_stdcells/nand2_1.sym} 600 1600 0 0 {name=xsel3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 1580 0 0 {name=l249 lab=T6B}
C {devices/lab_pin.sym} 540 1620 0 0 {name=l250 lab=AND54B}
C {devices/lab_pin.sym} 660 1600 0 0 {name=l251 lab=SEL3}
C {sky130_stdcells/inv_1.sym} 900 1600 0 0 {name=xsel3b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 1600 0 0 {name=l252 lab=SEL3}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l253 lab=SEL3B}
C {sky130_stdcells/inv_1.sym} 1200 1600 0 0 {name=xsel4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1600 0 0 {name=l254 lab=T6B}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=l255 lab=SEL4}
C {sky130_stdcells/inv_1.sym} 1500 1600 0 0 {name=xsel4b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 1600 0 0 {name=l256 lab=SEL4}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l257 lab=SEL4B}
C {sky130_stdcells/nand2_1.sym} 1800 1600 0 0 {name=xor54 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1740 1580 0 0 {name=l258 lab=T5B}
C {devices/lab_pin.sym} 1740 1620 0 0 {name=l259 lab=T4B}
C {devices/lab_pin.sym} 1860 1600 0 0 {name=l260 lab=OR54}
C {sky130_stdcells/nand2_1.sym} 2100 1600 0 0 {name=xsel5b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 1580 0 0 {name=l261 lab=T6}
C {devices/lab_pin.sym} 2040 1620 0 0 {name=l262 lab=OR54}
C {devices/lab_pin.sym} 2160 1600 0 0 {name=l263 lab=SEL5B}
C {sky130_stdcells/inv_1.sym} 0 1800 0 0 {name=xsel5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1800 0 0 {name=l264 lab=SEL5B}
C {devices/lab_pin.sym} 40 1800 0 0 {name=l265 lab=SEL5}
C {sky130_stdcells/nand2_1.sym} 300 1800 0 0 {name=xsel6b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 1780 0 0 {name=l266 lab=T6}
C {devices/lab_pin.sym} 240 1820 0 0 {name=l267 lab=T5}
C {devices/lab_pin.sym} 360 1800 0 0 {name=l268 lab=SEL6B}
C {sky130_stdcells/inv_1.sym} 600 1800 0 0 {name=xsel6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 1800 0 0 {name=l269 lab=SEL6B}
C {devices/lab_pin.sym} 640 1800 0 0 {name=l270 lab=SEL6}
C {sky130_stdcells/nand2_1.sym} 900 1800 0 0 {name=xsel7b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 1780 0 0 {name=l271 lab=SEL6}
C {devices/lab_pin.sym} 840 1820 0 0 {name=l272 lab=T4}
C {devices/lab_pin.sym} 960 1800 0 0 {name=l273 lab=SEL7B}
C {sky130_stdcells/inv_1.sym} 1200 1800 0 0 {name=xsel7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l274 lab=SEL7B}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l275 lab=SEL7}
C {sky130_stdcells/inv_1.sym} 1500 1800 0 0 {name=xd3b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l276 lab=T3}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=l277 lab=D3B}
T {binary bit drivers} 1540 1740 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1800 1800 0 0 {name=xd3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 1800 0 0 {name=l278 lab=D3B}
C {devices/lab_pin.sym} 1840 1800 0 0 {name=l279 lab=D3}
C {sky130_stdcells/inv_1.sym} 2100 1800 0 0 {name=xd2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 1800 0 0 {name=l280 lab=T2}
C {devices/lab_pin.sym} 2140 1800 0 0 {name=l281 lab=D2B}
C {sky130_stdcells/inv_1.sym} 0 2000 0 0 {name=xd2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 2000 0 0 {name=l282 lab=D2B}
C {devices/lab_pin.sym} 40 2000 0 0 {name=l283 lab=D2}
C {sky130_stdcells/inv_1.sym} 300 2000 0 0 {name=xd1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 2000 0 0 {name=l284 lab=T1}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l285 lab=D1B}
C {sky130_stdcells/inv_1.sym} 600 2000 0 0 {name=xd1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 2000 0 0 {name=l286 lab=D1B}
C {devices/lab_pin.sym} 640 2000 0 0 {name=l287 lab=D1}
C {sky130_stdcells/inv_1.sym} 900 2000 0 0 {name=xd0b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 2000 0 0 {name=l288 lab=T0}
C {devices/lab_pin.sym} 940 2000 0 0 {name=l289 lab=D0B}
C {sky130_stdcells/inv_1.sym} 1200 2000 0 0 {name=xd0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 2000 0 0 {name=l290 lab=D0B}
C {devices/lab_pin.sym} 1240 2000 0 0 {name=l291 lab=D0}
