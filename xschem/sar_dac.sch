v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=SAMPLE}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=SAMPLE_B}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=DP8}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=DP7}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=DP6}
C {devices/ipin.sym} -400 440 0 0 {name=p11 lab=DP5}
C {devices/ipin.sym} -400 480 0 0 {name=p12 lab=DP4}
C {devices/ipin.sym} -400 520 0 0 {name=p13 lab=DP3}
C {devices/ipin.sym} -400 560 0 0 {name=p14 lab=DP2}
C {devices/ipin.sym} -400 600 0 0 {name=p15 lab=DP1}
C {devices/ipin.sym} -400 640 0 0 {name=p16 lab=DP0}
C {devices/ipin.sym} -400 680 0 0 {name=p17 lab=DP8_B}
C {devices/ipin.sym} -400 720 0 0 {name=p18 lab=DP7_B}
C {devices/ipin.sym} -400 760 0 0 {name=p19 lab=DP6_B}
C {devices/ipin.sym} -400 800 0 0 {name=p20 lab=DP5_B}
C {devices/ipin.sym} -400 840 0 0 {name=p21 lab=DP4_B}
C {devices/ipin.sym} -400 880 0 0 {name=p22 lab=DP3_B}
C {devices/ipin.sym} -400 920 0 0 {name=p23 lab=DP2_B}
C {devices/ipin.sym} -400 960 0 0 {name=p24 lab=DP1_B}
C {devices/ipin.sym} -400 1000 0 0 {name=p25 lab=DP0_B}
C {devices/ipin.sym} -400 1040 0 0 {name=p26 lab=DN8}
C {devices/ipin.sym} -400 1080 0 0 {name=p27 lab=DN7}
C {devices/ipin.sym} -400 1120 0 0 {name=p28 lab=DN6}
C {devices/ipin.sym} -400 1160 0 0 {name=p29 lab=DN5}
C {devices/ipin.sym} -400 1200 0 0 {name=p30 lab=DN4}
C {devices/ipin.sym} -400 1240 0 0 {name=p31 lab=DN3}
C {devices/ipin.sym} -400 1280 0 0 {name=p32 lab=DN2}
C {devices/ipin.sym} -400 1320 0 0 {name=p33 lab=DN1}
C {devices/ipin.sym} -400 1360 0 0 {name=p34 lab=DN0}
C {devices/ipin.sym} -400 1400 0 0 {name=p35 lab=DN8_B}
C {devices/ipin.sym} -400 1440 0 0 {name=p36 lab=DN7_B}
C {devices/ipin.sym} -400 1480 0 0 {name=p37 lab=DN6_B}
C {devices/ipin.sym} -400 1520 0 0 {name=p38 lab=DN5_B}
C {devices/ipin.sym} -400 1560 0 0 {name=p39 lab=DN4_B}
C {devices/ipin.sym} -400 1600 0 0 {name=p40 lab=DN3_B}
C {devices/ipin.sym} -400 1640 0 0 {name=p41 lab=DN2_B}
C {devices/ipin.sym} -400 1680 0 0 {name=p42 lab=DN1_B}
C {devices/ipin.sym} -400 1720 0 0 {name=p43 lab=DN0_B}
C {devices/opin.sym} -400 1760 0 0 {name=p44 lab=TOPP}
C {devices/opin.sym} -400 1800 0 0 {name=p45 lab=TOPN}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSP1 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=INP}
C {devices/lab_pin.sym} 20 230 0 1 {name=l2 lab=TOPP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l4 lab=SAMPLE}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MSP2 L=0.15 W=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l5 lab=INP}
C {devices/lab_pin.sym} 20 310 0 1 {name=l6 lab=TOPP}
C {devices/lab_pin.sym} 20 340 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -20 340 0 0 {name=l8 lab=SAMPLE_B}
T {transmission gate, input spans 0.3 to 0.9 V} -60 120 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 500 0 0 {name=CWP
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 470 0 0 {name=l9 lab=TOPP}
C {devices/lab_pin.sym} 120 530 0 0 {name=l10 lab=VSS}
T {wire load estimate} 140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C8P[255:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l11 lab=TOPP}
C {devices/lab_pin.sym} 300 230 0 0 {name=l12 lab=BOTP8}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=MR8P L=0.15 W=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 1 {name=l13 lab=VREF}
C {devices/lab_pin.sym} 320 380 0 1 {name=l14 lab=BOTP8}
C {devices/lab_pin.sym} 320 350 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 280 350 0 0 {name=l16 lab=DP8}
C {sky130_fd_pr/nfet_01v8.sym} 300 490 0 0 {name=MG8P L=0.15 W=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 460 0 1 {name=l17 lab=BOTP8}
C {devices/lab_pin.sym} 320 520 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 320 490 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 280 490 0 0 {name=l20 lab=DP8_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=C7P[127:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l21 lab=TOPP}
C {devices/lab_pin.sym} 500 230 0 0 {name=l22 lab=BOTP7}
C {sky130_fd_pr/nfet_01v8.sym} 500 350 0 0 {name=MR7P L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 320 0 1 {name=l23 lab=VREF}
C {devices/lab_pin.sym} 520 380 0 1 {name=l24 lab=BOTP7}
C {devices/lab_pin.sym} 520 350 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 480 350 0 0 {name=l26 lab=DP7}
C {sky130_fd_pr/nfet_01v8.sym} 500 490 0 0 {name=MG7P L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 460 0 1 {name=l27 lab=BOTP7}
C {devices/lab_pin.sym} 520 520 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 520 490 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 480 490 0 0 {name=l30 lab=DP7_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C6P[63:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=l31 lab=TOPP}
C {devices/lab_pin.sym} 700 230 0 0 {name=l32 lab=BOTP6}
C {sky130_fd_pr/nfet_01v8.sym} 700 350 0 0 {name=MR6P L=0.15 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 1 {name=l33 lab=VREF}
C {devices/lab_pin.sym} 720 380 0 1 {name=l34 lab=BOTP6}
C {devices/lab_pin.sym} 720 350 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 680 350 0 0 {name=l36 lab=DP6}
C {sky130_fd_pr/nfet_01v8.sym} 700 490 0 0 {name=MG6P L=0.15 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 460 0 1 {name=l37 lab=BOTP6}
C {devices/lab_pin.sym} 720 520 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 720 490 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 680 490 0 0 {name=l40 lab=DP6_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=C5P[31:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l41 lab=TOPP}
C {devices/lab_pin.sym} 900 230 0 0 {name=l42 lab=BOTP5}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=MR5P L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 320 0 1 {name=l43 lab=VREF}
C {devices/lab_pin.sym} 920 380 0 1 {name=l44 lab=BOTP5}
C {devices/lab_pin.sym} 920 350 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 880 350 0 0 {name=l46 lab=DP5}
C {sky130_fd_pr/nfet_01v8.sym} 900 490 0 0 {name=MG5P L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 460 0 1 {name=l47 lab=BOTP5}
C {devices/lab_pin.sym} 920 520 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 920 490 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 880 490 0 0 {name=l50 lab=DP5_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=C4P[15:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l51 lab=TOPP}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l52 lab=BOTP4}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MR4P L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l53 lab=VREF}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l54 lab=BOTP4}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l56 lab=DP4}
C {sky130_fd_pr/nfet_01v8.sym} 1100 490 0 0 {name=MG4P L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 460 0 1 {name=l57 lab=BOTP4}
C {devices/lab_pin.sym} 1120 520 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1080 490 0 0 {name=l60 lab=DP4_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=C3P[7:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l61 lab=TOPP}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l62 lab=BOTP3}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=MR3P L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l63 lab=VREF}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l64 lab=BOTP3}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l66 lab=DP3}
C {sky130_fd_pr/nfet_01v8.sym} 1300 490 0 0 {name=MG3P L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 460 0 1 {name=l67 lab=BOTP3}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l70 lab=DP3_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C2P[3:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l71 lab=TOPP}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l72 lab=BOTP2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 350 0 0 {name=MR2P L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l73 lab=VREF}
C {devices/lab_pin.sym} 1520 380 0 1 {name=l74 lab=BOTP2}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l76 lab=DP2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 490 0 0 {name=MG2P L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 460 0 1 {name=l77 lab=BOTP2}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1480 490 0 0 {name=l80 lab=DP2_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 200 0 0 {name=C1P[1:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l81 lab=TOPP}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l82 lab=BOTP1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 350 0 0 {name=MR1P L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l83 lab=VREF}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l84 lab=BOTP1}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l86 lab=DP1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 490 0 0 {name=MG1P L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 460 0 1 {name=l87 lab=BOTP1}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 1720 490 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1680 490 0 0 {name=l90 lab=DP1_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 200 0 0 {name=C0P model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l91 lab=TOPP}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l92 lab=BOTP0}
C {sky130_fd_pr/nfet_01v8.sym} 1900 350 0 0 {name=MR0P L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 320 0 1 {name=l93 lab=VREF}
C {devices/lab_pin.sym} 1920 380 0 1 {name=l94 lab=BOTP0}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1880 350 0 0 {name=l96 lab=DP0}
C {sky130_fd_pr/nfet_01v8.sym} 1900 490 0 0 {name=MG0P L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 460 0 1 {name=l97 lab=BOTP0}
C {devices/lab_pin.sym} 1920 520 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1920 490 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1880 490 0 0 {name=l100 lab=DP0_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CDP model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l101 lab=TOPP}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l102 lab=VSS}
T {unit 1.7 um square, 6.9 fF, 512 units = 3.5 pF a side} 300 80 0 0 0.2 0.2 {}
T {nfets to VREF still get 1.2 V of drive} 300 560 0 0 0.2 0.2 {}
T {switch width follows the bit down to minimum} 300 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MSN1 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l103 lab=INN}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l104 lab=TOPN}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l106 lab=SAMPLE}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=MSN2 L=0.15 W=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l107 lab=INN}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l108 lab=TOPN}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l110 lab=SAMPLE_B}
T {transmission gate, input spans 0.3 to 0.9 V} -60 1020 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 1400 0 0 {name=CWN
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 1370 0 0 {name=l111 lab=TOPN}
C {devices/lab_pin.sym} 120 1430 0 0 {name=l112 lab=VSS}
T {wire load estimate} 140 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1100 0 0 {name=C8N[255:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l113 lab=TOPN}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l114 lab=BOTN8}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MR8N L=0.15 W=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l115 lab=VREF}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l116 lab=BOTN8}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l118 lab=DN8}
C {sky130_fd_pr/nfet_01v8.sym} 300 1390 0 0 {name=MG8N L=0.15 W=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1360 0 1 {name=l119 lab=BOTN8}
C {devices/lab_pin.sym} 320 1420 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 320 1390 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 280 1390 0 0 {name=l122 lab=DN8_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1100 0 0 {name=C7N[127:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l123 lab=TOPN}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l124 lab=BOTN7}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=MR7N L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1220 0 1 {name=l125 lab=VREF}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l126 lab=BOTN7}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l128 lab=DN7}
C {sky130_fd_pr/nfet_01v8.sym} 500 1390 0 0 {name=MG7N L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1360 0 1 {name=l129 lab=BOTN7}
C {devices/lab_pin.sym} 520 1420 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 520 1390 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 480 1390 0 0 {name=l132 lab=DN7_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1100 0 0 {name=C6N[63:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1070 0 0 {name=l133 lab=TOPN}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l134 lab=BOTN6}
C {sky130_fd_pr/nfet_01v8.sym} 700 1250 0 0 {name=MR6N L=0.15 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1220 0 1 {name=l135 lab=VREF}
C {devices/lab_pin.sym} 720 1280 0 1 {name=l136 lab=BOTN6}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 680 1250 0 0 {name=l138 lab=DN6}
C {sky130_fd_pr/nfet_01v8.sym} 700 1390 0 0 {name=MG6N L=0.15 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1360 0 1 {name=l139 lab=BOTN6}
C {devices/lab_pin.sym} 720 1420 0 1 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 720 1390 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 680 1390 0 0 {name=l142 lab=DN6_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1100 0 0 {name=C5N[31:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l143 lab=TOPN}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l144 lab=BOTN5}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MR5N L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l145 lab=VREF}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l146 lab=BOTN5}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l148 lab=DN5}
C {sky130_fd_pr/nfet_01v8.sym} 900 1390 0 0 {name=MG5N L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1360 0 1 {name=l149 lab=BOTN5}
C {devices/lab_pin.sym} 920 1420 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 920 1390 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 880 1390 0 0 {name=l152 lab=DN5_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1100 0 0 {name=C4N[15:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l153 lab=TOPN}
C {devices/lab_pin.sym} 1100 1130 0 0 {name=l154 lab=BOTN4}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1250 0 0 {name=MR4N L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1220 0 1 {name=l155 lab=VREF}
C {devices/lab_pin.sym} 1120 1280 0 1 {name=l156 lab=BOTN4}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l158 lab=DN4}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1390 0 0 {name=MG4N L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1360 0 1 {name=l159 lab=BOTN4}
C {devices/lab_pin.sym} 1120 1420 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 1120 1390 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 1080 1390 0 0 {name=l162 lab=DN4_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1100 0 0 {name=C3N[7:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l163 lab=TOPN}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l164 lab=BOTN3}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1250 0 0 {name=MR3N L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1220 0 1 {name=l165 lab=VREF}
C {devices/lab_pin.sym} 1320 1280 0 1 {name=l166 lab=BOTN3}
C {devices/lab_pin.sym} 1320 1250 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1280 1250 0 0 {name=l168 lab=DN3}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1390 0 0 {name=MG3N L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1360 0 1 {name=l169 lab=BOTN3}
C {devices/lab_pin.sym} 1320 1420 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 1320 1390 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1280 1390 0 0 {name=l172 lab=DN3_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1100 0 0 {name=C2N[3:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l173 lab=TOPN}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l174 lab=BOTN2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=MR2N L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 0 1 {name=l175 lab=VREF}
C {devices/lab_pin.sym} 1520 1280 0 1 {name=l176 lab=BOTN2}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l178 lab=DN2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1390 0 0 {name=MG2N L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1360 0 1 {name=l179 lab=BOTN2}
C {devices/lab_pin.sym} 1520 1420 0 1 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 1520 1390 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 1480 1390 0 0 {name=l182 lab=DN2_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1100 0 0 {name=C1N[1:0] model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l183 lab=TOPN}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l184 lab=BOTN1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1250 0 0 {name=MR1N L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1220 0 1 {name=l185 lab=VREF}
C {devices/lab_pin.sym} 1720 1280 0 1 {name=l186 lab=BOTN1}
C {devices/lab_pin.sym} 1720 1250 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=l188 lab=DN1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1390 0 0 {name=MG1N L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1360 0 1 {name=l189 lab=BOTN1}
C {devices/lab_pin.sym} 1720 1420 0 1 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 1720 1390 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1680 1390 0 0 {name=l192 lab=DN1_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1100 0 0 {name=C0N model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1070 0 0 {name=l193 lab=TOPN}
C {devices/lab_pin.sym} 1900 1130 0 0 {name=l194 lab=BOTN0}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1250 0 0 {name=MR0N L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1220 0 1 {name=l195 lab=VREF}
C {devices/lab_pin.sym} 1920 1280 0 1 {name=l196 lab=BOTN0}
C {devices/lab_pin.sym} 1920 1250 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 1880 1250 0 0 {name=l198 lab=DN0}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1390 0 0 {name=MG0N L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1360 0 1 {name=l199 lab=BOTN0}
C {devices/lab_pin.sym} 1920 1420 0 1 {name=l200 lab=VSS}
C {devices/lab_pin.sym} 1920 1390 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1880 1390 0 0 {name=l202 lab=DN0_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1100 0 0 {name=CDN model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1070 0 0 {name=l203 lab=TOPN}
C {devices/lab_pin.sym} 2100 1130 0 0 {name=l204 lab=VSS}
T {unit 1.7 um square, 6.9 fF, 512 units = 3.5 pF a side} 300 980 0 0 0.2 0.2 {}
T {nfets to VREF still get 1.2 V of drive} 300 1460 0 0 0.2 0.2 {}
T {switch width follows the bit down to minimum} 300 1490 0 0 0.2 0.2 {}
