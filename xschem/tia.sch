v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense amplifier: two-stage Miller op-amp with Cf, pseudo-resistor and reset} -400 -160 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB L=4 W=20 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {bias diode, 5 uA unit} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MT[5:0] L=4 W=20 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {tail 30 uA, six units} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M1[5:0] L=2 W=20 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=GATE}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=TRIMA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=TAIL}
T {input pair, six common-centroid units a side} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M2[5:0] L=2 W=20 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=VCM}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=TRIMB}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=20 W=40 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=TRIMA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=TRIMA}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {load: large area for flicker, long for low gm} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M4 L=20 W=40 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=TRIMB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=TRIMA}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M5[3:0] L=0.5 W=5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=TRIMB}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {second stage 40 uA, short and wide for gm2} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M6[7:0] L=4 W=20 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=IB}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDD}
T {second stage load, eight units} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=RZ L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l33 lab=TRIMB}
C {devices/lab_pin.sym} 0 230 0 0 {name=l34 lab=NZ}
C {devices/lab_pin.sym} -20 200 0 0 {name=l35 lab=VSS}
T {RZ puts a zero near the plate pole of the reset follower} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l36 lab=NZ}
C {devices/lab_pin.sym} 300 230 0 0 {name=l37 lab=OUT}
T {Miller cap} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CF[1:0] model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l38 lab=SENS}
C {devices/lab_pin.sym} 600 230 0 0 {name=l39 lab=OUT}
T {Cf, two 50 fF units} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MR L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l40 lab=OUT}
C {devices/lab_pin.sym} 880 200 0 0 {name=l41 lab=RST}
C {devices/lab_pin.sym} 920 230 0 0 {name=l42 lab=SENS}
C {devices/lab_pin.sym} 920 200 0 0 {name=l43 lab=OUT}
T {reset switch in an isolated p-well on OUT, so its junctions see no bias} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP1 L=2 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l44 lab=OUT}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l46 lab=PSEUDO1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l47 lab=OUT}
T {pseudo-resistor of four off devices in series, all wells on OUT} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MP2 L=2 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l48 lab=PSEUDO1}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l49 lab=PSEUDO1}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l50 lab=PSEUDO}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l51 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP3 L=2 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l52 lab=SENS}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l53 lab=SENS}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l54 lab=PSEUDO2}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l55 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MP4 L=2 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l56 lab=PSEUDO2}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l57 lab=PSEUDO2}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l58 lab=PSEUDO}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l59 lab=OUT}
C {devices/capa.sym} 0 400 0 0 {name=CW1 value=20f m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l60 lab=SENS}
C {devices/lab_pin.sym} 0 430 0 0 {name=l61 lab=VSS}
T {wire load estimate} 40 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 400 0 0 {name=CW2 value=20f m=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l62 lab=OUT}
C {devices/lab_pin.sym} 300 430 0 0 {name=l63 lab=VSS}
T {wire load estimate} 340 340 0 0 0.2 0.2 {}
