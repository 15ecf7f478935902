v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M0 L=1 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} 320 730 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 320 700 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 280 700 0 0 {name=l4 lab=CLK}
T {long tail caps the current at 0.9 V common mode} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 560 0 0 {name=M1 L=0.3 W=8 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 1 {name=l5 lab=XP}
C {devices/lab_pin.sym} 220 590 0 1 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 220 560 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 180 560 0 0 {name=l8 lab=INP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 560 0 0 {name=M2 L=0.3 W=8 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 530 0 1 {name=l9 lab=XN}
C {devices/lab_pin.sym} 440 590 0 1 {name=l10 lab=TAIL}
C {devices/lab_pin.sym} 440 560 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 400 560 0 0 {name=l12 lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 560 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 530 0 0 {name=l13 lab=XP}
C {devices/lab_pin.sym} 60 590 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 560 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=l15 lab=XN}
C {devices/lab_pin.sym} 620 590 0 0 {name=l16 lab=VSS}
T {34 fF integration caps set the noise} 620 640 0 0 0.2 0.2 {}
T {lvt pair still conducts at 0.6 V common mode and ss cold} 460 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 1 {name=l17 lab=LATCHN}
C {devices/lab_pin.sym} 220 450 0 1 {name=l18 lab=XP}
C {devices/lab_pin.sym} 220 420 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 180 420 0 0 {name=l20 lab=LATCHP}
C {sky130_fd_pr/nfet_01v8.sym} 420 420 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 390 0 1 {name=l21 lab=LATCHP}
C {devices/lab_pin.sym} 440 450 0 1 {name=l22 lab=XN}
C {devices/lab_pin.sym} 440 420 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 400 420 0 0 {name=l24 lab=LATCHN}
C {sky130_fd_pr/pfet_01v8.sym} 200 280 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 1 {name=l25 lab=LATCHN}
C {devices/lab_pin.sym} 220 250 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 220 280 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 180 280 0 0 {name=l28 lab=LATCHP}
C {sky130_fd_pr/pfet_01v8.sym} 420 280 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 310 0 1 {name=l29 lab=LATCHP}
C {devices/lab_pin.sym} 440 250 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 440 280 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 400 280 0 0 {name=l32 lab=LATCHN}
T {small latch, fast regeneration} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 280 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 310 0 1 {name=l33 lab=XP}
C {devices/lab_pin.sym} 640 250 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 640 280 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 600 280 0 0 {name=l36 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 740 280 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 310 0 1 {name=l37 lab=XN}
C {devices/lab_pin.sym} 760 250 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 760 280 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 720 280 0 0 {name=l40 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 860 280 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 310 0 1 {name=l41 lab=LATCHN}
C {devices/lab_pin.sym} 880 250 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 880 280 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 840 280 0 0 {name=l44 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 980 280 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 310 0 1 {name=l45 lab=LATCHP}
C {devices/lab_pin.sym} 1000 250 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1000 280 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 960 280 0 0 {name=l48 lab=CLK}
T {reset to VDD, minimum size} 620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l49 lab=SETP}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l52 lab=LATCHN}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l53 lab=SETP}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l56 lab=LATCHN}
C {sky130_fd_pr/pfet_01v8.sym} 1340 280 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 310 0 1 {name=l57 lab=SETN}
C {devices/lab_pin.sym} 1360 250 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1360 280 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l60 lab=LATCHP}
C {sky130_fd_pr/nfet_01v8.sym} 1340 420 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 390 0 1 {name=l61 lab=SETN}
C {devices/lab_pin.sym} 1360 450 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1360 420 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l64 lab=LATCHP}
T {Inverters give the latch nodes equal loads whatever the held state.} 1200 160 0 0 0.2 0.2 {}
T {A latch gate on them directly adds a state-dependent offset.} 1200 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 200 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l65 lab=NORP}
C {devices/lab_pin.sym} 1560 170 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1560 200 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l68 lab=SETN}
C {sky130_fd_pr/pfet_01v8.sym} 1540 340 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 370 0 1 {name=l69 lab=OUTP}
C {devices/lab_pin.sym} 1560 310 0 1 {name=l70 lab=NORP}
C {devices/lab_pin.sym} 1560 340 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1520 340 0 0 {name=l72 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 1540 480 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 450 0 1 {name=l73 lab=OUTP}
C {devices/lab_pin.sym} 1560 510 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1560 480 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l76 lab=SETN}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l77 lab=OUTP}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l80 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 1860 200 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 230 0 1 {name=l81 lab=NORN}
C {devices/lab_pin.sym} 1880 170 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1880 200 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l84 lab=SETP}
C {sky130_fd_pr/pfet_01v8.sym} 1860 340 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 370 0 1 {name=l85 lab=OUTN}
C {devices/lab_pin.sym} 1880 310 0 1 {name=l86 lab=NORN}
C {devices/lab_pin.sym} 1880 340 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1840 340 0 0 {name=l88 lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 1860 480 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 450 0 1 {name=l89 lab=OUTN}
C {devices/lab_pin.sym} 1880 510 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1880 480 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1840 480 0 0 {name=l92 lab=SETP}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l93 lab=OUTN}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l96 lab=OUTP}
T {NOR SR latch holds through reset} 1540 100 0 0 0.2 0.2 {}
