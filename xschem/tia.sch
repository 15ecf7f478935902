v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense amplifier: cascoded two-stage Miller op-amp with Cf, pseudo-resistor and reset} -400 -160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VCM}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=SENS}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=GATE}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=OUT}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=RST}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=TRIMA}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=TRIMB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB[1:0] L=4 W=20 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {bias diode, 2.5 uA a unit from the 5 uA IB} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MT[47:0] L=4 W=20 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {tail 120 uA, wide bias units for the 0.1 V headroom at ss_cold} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M1[13:0] L=1 W=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=GATE}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=CASA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=TAIL}
T {input pair, 14 units a side at 4.3 uA a unit, the trim replica unit, well on the tail} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M2[13:0] L=1 W=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=VCM}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=CASB}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MC1[3:0] L=0.5 W=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=CASA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=TRIMA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=CASA}
T {cascode gated at VSS keeps the pair near 0.3 V of drain headroom and lifts the first-stage gain over 400} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MC2[3:0] L=0.5 W=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=CASB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=TRIMB}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=CASB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M3[2:0] L=4 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=TRIMA}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=TRIMA}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {loads, 7.5 uA a side at 2.5 uA a unit, 0.19 V overdrive at ff_hot} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4[2:0] L=4 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=TRIMB}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=TRIMA}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M5[4:0] L=4 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l34 lab=TRIMB}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l36 lab=VSS}
T {second stage, load units at the load density, so TRIMA and TRIMB sit together} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M6[4:0] L=4 W=20 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l38 lab=IB}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l40 lab=VDD}
T {second stage source 12.5 uA, five bias units to match the load density} 2740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MBN L=4 W=20 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l42 lab=IB}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l43 lab=NB}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l44 lab=VDD}
T {sink bias, one bias unit} 3040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=MND L=20 W=3 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l45 lab=NB}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l46 lab=NB}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l48 lab=VSS}
T {sink diode, one sink unit} 3340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MSA[19:0] L=20 W=3 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l49 lab=TRIMA}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l52 lab=VSS}
T {sinks carry 50 of the 60 uA a side past the loads, since load flicker scales with load current, 20 um long for their own flicker; the trim DAC takes the rest at the middle code, so the loads carry 5.1 to 6.9 uA over the corners, near the second stage density of 7.5 (R27)} 3640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=MSB[19:0] L=20 W=3 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -30 0 0 {name=l53 lab=TRIMB}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 3920 30 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 3920 0 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=RZ L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l57 lab=TRIMB}
C {devices/lab_pin.sym} 0 230 0 0 {name=l58 lab=NZ}
C {devices/lab_pin.sym} -20 200 0 0 {name=l59 lab=VSS}
T {RZ above 1/gm2 puts a zero near the plate pole of the reset follower} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CC[3:0] model=cap_mim_m3_1 W=37 L=37 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l60 lab=NZ}
C {devices/lab_pin.sym} 300 230 0 0 {name=l61 lab=OUT}
T {Miller cap} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CR[11:0] model=cap_mim_m3_1 W=37 L=37 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l62 lab=NZ}
C {devices/lab_pin.sym} 600 230 0 0 {name=l63 lab=NR}
T {reset Miller cap, switched in while RST is high to slow the follower below the plate pole; 12 units hold 45 deg at ss_cold with the trim DAC's wiring on TRIMA and TRIMB and the loads at their full current (R27)} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MS L=0.15 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l64 lab=NR}
C {devices/lab_pin.sym} 880 200 0 0 {name=l65 lab=RST}
C {devices/lab_pin.sym} 920 230 0 0 {name=l66 lab=OUT}
C {devices/lab_pin.sym} 920 200 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CF[1:0] model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l68 lab=SENS}
C {devices/lab_pin.sym} 0 430 0 0 {name=l69 lab=OUT}
T {Cf, two 50 fF units} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MR L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l70 lab=OUT}
C {devices/lab_pin.sym} 280 400 0 0 {name=l71 lab=RST}
C {devices/lab_pin.sym} 320 430 0 0 {name=l72 lab=SENS}
C {devices/lab_pin.sym} 320 400 0 0 {name=l73 lab=OUT}
T {reset switch in an isolated p-well on OUT, so its junctions see no bias} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP1 L=2 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l74 lab=OUT}
C {devices/lab_pin.sym} 580 400 0 0 {name=l75 lab=OUT}
C {devices/lab_pin.sym} 620 430 0 0 {name=l76 lab=PSEUDO1}
C {devices/lab_pin.sym} 620 400 0 0 {name=l77 lab=OUT}
T {pseudo-resistor of four off devices in series, all wells on OUT} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MP2 L=2 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l78 lab=PSEUDO1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l79 lab=PSEUDO1}
C {devices/lab_pin.sym} 920 430 0 0 {name=l80 lab=PSEUDO}
C {devices/lab_pin.sym} 920 400 0 0 {name=l81 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP3 L=2 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l82 lab=SENS}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l83 lab=SENS}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l84 lab=PSEUDO2}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l85 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MP4 L=2 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l86 lab=PSEUDO2}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l87 lab=PSEUDO2}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l88 lab=PSEUDO}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l89 lab=OUT}
