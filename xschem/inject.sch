v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test injection: Cinj far plate switched between VCM and VINJ} -400 -160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VINJ}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=SENS}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=INJON}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=INJONB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CINJ model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=SENS}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=PLATE}
T {one 50 fF unit like Cf, bottom plate on the driven side} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=PLATE}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=INJON}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=VINJ}
C {devices/lab_pin.sym} 320 0 0 0 {name=l6 lab=VSS}
T {transmission gates at about 0.6 V} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=PLATE}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=INJONB}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VINJ}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l11 lab=PLATE}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=INJONB}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=VCM}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPC L=0.15 W=0.84 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=PLATE}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=INJON}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VCM}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=VDD}
