v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: mirrors from the 5 uA bench current} -400 -160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=IB_AMPP}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=IB_AMPN}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=IB_TRIMP}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=IB_TRIMN}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=IB_DEMOD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIN[1:0] L=16 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {input diode, two 2.5 uA units} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MAP[1:0] L=16 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=IB_AMPP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {5 uA sinks into each tia's bias diode} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MAN[1:0] L=16 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=IB_AMPN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MTP L=16 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=IB_TRIMP}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {2.5 uA sinks into each trim DAC} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MTN L=16 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=IB_TRIMN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MD[1:0] L=16 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=PDEMOD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {5 uA into the demod's source mirror} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MDP L=1 W=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=PDEMOD}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=PDEMOD}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MDO[1:0] L=1 W=10 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=PDEMOD}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=IB_DEMOD}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDD}
T {10 uA sourced into the demod's diode} 2140 -60 0 0 0.2 0.2 {}
