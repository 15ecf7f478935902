v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrate-and-dump demodulator} -400 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VCM}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=INN}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=S1}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=S1B}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=S2}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=S2B}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=CHOP}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=CHOPB}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=DUMP}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=DUMPB}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=ENP}
C {devices/ipin.sym} -400 680 0 0 {name=p18 lab=ENPB}
C {devices/ipin.sym} -400 720 0 0 {name=p19 lab=ENN}
C {devices/ipin.sym} -400 760 0 0 {name=p20 lab=ENNB}
C {devices/ipin.sym} -400 800 0 0 {name=p21 lab=VREF}
C {devices/iopin.sym} -400 840 0 0 {name=p22 lab=AMPP}
C {devices/iopin.sym} -400 880 0 0 {name=p23 lab=AMPN}
T {AMPP and AMPN are the amplifier's own outputs. The SPICE level ties them to OUTP and OUTN,} -400 -220 0 0 0.25 0.25 {}
T {and its test variant brings them out so that the loop bench can open both loops there.} -400 -190 0 0 0.25 0.25 {}
T {bias from IBIAS} 0 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=2 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB2 L=2 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MB3 L=2 W=16 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {pfet sources are 16/2 units of 10 uA, except the longer loads MTA and MTB} 400 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MB4 L=2 W=8 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l13 lab=ncas}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB5 L=4 W=0.6 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=ncas}
C {devices/lab_pin.sym} 820 30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=ncas}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {narrow diode sets the folding nodes near 0.25 V} 800 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MB6 L=2 W=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=pcas}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=IBIAS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MB7 L=4 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l25 lab=pcas}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=pcas}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDD}
T {narrow diode keeps the top sources 0.25 V from VDD} 1200 60 0 0 0.25 0.25 {}
T {folded-cascode first stage} 0 260 0 0 0.25 0.25 {}
T {MCA and MCB are 4 um long at their old W/L, four times the area, to keep their mismatch small at the input. The CMFB diodes MD1 and MD2 share their length, so the mirror ratio and the output common mode hold.} 500 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MT L=2 W=16 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 220 370 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l31 lab=pbias}
C {devices/lab_pin.sym} 220 400 0 1 {name=l32 lab=VDD}
T {lvt input pair, because a regular pfet needs 1.2 V of Vsg} 200 300 0 0 0.25 0.25 {}
T {16/2 a side for a low offset before the chop, and more gm over the loads} 200 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 600 0 0 {name=M1A L=2 W=16 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 630 0 1 {name=l33 lab=fa}
C {devices/lab_pin.sym} 120 570 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} 80 600 0 0 {name=l35 lab=ga}
C {devices/lab_pin.sym} 120 600 0 1 {name=l36 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=M1B L=2 W=16 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l37 lab=fb}
C {devices/lab_pin.sym} 320 570 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 280 600 0 0 {name=l39 lab=gb}
C {devices/lab_pin.sym} 320 600 0 1 {name=l40 lab=tail}
T {MFA, MFB and the loads MTA, MTB are 4 um long, because they carry the largest share of the input offset (gm over the pair's gm, times 1/sqrt(WL)).} 500 1500 0 0 0.25 0.25 {}
T {Their widths keep the first cut's currents. MCA and MCB make up any change under the CMFB, whose limited gain then moves the output common mode off VREF (60 mV at 4/4 and 32/4).} 500 1530 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MFA L=4 W=3.2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l41 lab=fa}
C {devices/lab_pin.sym} 520 830 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 480 800 0 0 {name=l43 lab=IBIAS}
C {devices/lab_pin.sym} 520 800 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MFB L=4 W=3.2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l45 lab=fb}
C {devices/lab_pin.sym} 720 830 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 680 800 0 0 {name=l47 lab=IBIAS}
C {devices/lab_pin.sym} 720 800 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MCA L=4 W=8 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l49 lab=fa}
C {devices/lab_pin.sym} 920 830 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 880 800 0 0 {name=l51 lab=cmfb}
C {devices/lab_pin.sym} 920 800 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MCB L=4 W=8 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l53 lab=fb}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l55 lab=cmfb}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l56 lab=VSS}
T {CMFB owns two thirds of the folding current, so the stage cannot latch with its inputs high} 900 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MNA L=1 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l57 lab=sa}
C {devices/lab_pin.sym} 520 630 0 1 {name=l58 lab=fa}
C {devices/lab_pin.sym} 480 600 0 0 {name=l59 lab=ncas}
C {devices/lab_pin.sym} 520 600 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MNB L=1 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l61 lab=sb}
C {devices/lab_pin.sym} 720 630 0 1 {name=l62 lab=fb}
C {devices/lab_pin.sym} 680 600 0 0 {name=l63 lab=ncas}
C {devices/lab_pin.sym} 720 600 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MPA L=1 W=16 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 430 0 1 {name=l65 lab=sa}
C {devices/lab_pin.sym} 520 370 0 1 {name=l66 lab=topa}
C {devices/lab_pin.sym} 480 400 0 0 {name=l67 lab=pcas}
C {devices/lab_pin.sym} 520 400 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MPB L=1 W=16 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 1 {name=l69 lab=sb}
C {devices/lab_pin.sym} 720 370 0 1 {name=l70 lab=topb}
C {devices/lab_pin.sym} 680 400 0 0 {name=l71 lab=pcas}
C {devices/lab_pin.sym} 720 400 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MTA L=4 W=35 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 1 {name=l73 lab=topa}
C {devices/lab_pin.sym} 520 170 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 480 200 0 0 {name=l75 lab=pbias}
C {devices/lab_pin.sym} 520 200 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MTB L=4 W=35 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l77 lab=topb}
C {devices/lab_pin.sym} 720 170 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 680 200 0 0 {name=l79 lab=pbias}
C {devices/lab_pin.sym} 720 200 0 1 {name=l80 lab=VDD}
T {chopper between the stages} 1400 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=MKAn L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l81 lab=sa}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l82 lab=ha}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l83 lab=CHOP}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 400 0 0 {name=MKAp L=0.35 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 430 0 1 {name=l85 lab=ha}
C {devices/lab_pin.sym} 1540 370 0 1 {name=l86 lab=sa}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l87 lab=CHOPB}
C {devices/lab_pin.sym} 1540 400 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MKBn L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l89 lab=sb}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l90 lab=hb}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l91 lab=CHOP}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 600 0 0 {name=MKBp L=0.35 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 630 0 1 {name=l93 lab=hb}
C {devices/lab_pin.sym} 1540 570 0 1 {name=l94 lab=sb}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l95 lab=CHOPB}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=MKCn L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l97 lab=sa}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l98 lab=hb}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l99 lab=CHOPB}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 800 0 0 {name=MKCp L=0.35 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 830 0 1 {name=l101 lab=hb}
C {devices/lab_pin.sym} 1540 770 0 1 {name=l102 lab=sa}
C {devices/lab_pin.sym} 1500 800 0 0 {name=l103 lab=CHOP}
C {devices/lab_pin.sym} 1540 800 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=MKDn L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l105 lab=sb}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l106 lab=ha}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l107 lab=CHOPB}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 1000 0 0 {name=MKDp L=0.35 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 1030 0 1 {name=l109 lab=ha}
C {devices/lab_pin.sym} 1540 970 0 1 {name=l110 lab=sb}
C {devices/lab_pin.sym} 1500 1000 0 0 {name=l111 lab=CHOP}
C {devices/lab_pin.sym} 1540 1000 0 1 {name=l112 lab=VDD}
T {class A output stage, 40 uA a side for the 4 pF ADC load} 1900 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 400 0 0 {name=MLA L=2 W=64 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l113 lab=AMPN}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l115 lab=pbias}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MLB L=2 W=64 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l117 lab=AMPP}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l119 lab=pbias}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=M2A L=1 W=16 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l121 lab=AMPN}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l123 lab=ha}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M2B L=1 W=16 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l125 lab=AMPP}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l127 lab=hb}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 600 0 0 {name=CCA model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 570 0 0 {name=l129 lab=AMPN}
C {devices/lab_pin.sym} 2300 630 0 0 {name=l130 lab=za}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CCB model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l131 lab=AMPP}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l132 lab=zb}
C {sky130_fd_pr/res_high_po.sym} 2300 800 0 0 {name=RZA W=0.69 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 770 0 0 {name=l133 lab=za}
C {devices/lab_pin.sym} 2300 830 0 0 {name=l134 lab=ha}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 800 0 0 {name=RZB W=0.69 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l136 lab=zb}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l137 lab=hb}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l138 lab=VSS}
T {1.5 pF Miller caps for about 4 MHz GBW, nulling resistor 3 kohm} 2300 900 0 0 0.25 0.25 {}
T {common-mode feedback} 1900 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1900 1100 0 0 {name=RSA W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 1070 0 0 {name=l139 lab=OUTN}
C {devices/lab_pin.sym} 1900 1130 0 0 {name=l140 lab=cms}
C {devices/lab_pin.sym} 1880 1100 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 1100 0 0 {name=RSB W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l142 lab=OUTP}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l143 lab=cms}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1100 0 0 {name=CSA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1070 0 0 {name=l145 lab=OUTN}
C {devices/lab_pin.sym} 2100 1130 0 0 {name=l146 lab=cms}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1100 0 0 {name=CSB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1070 0 0 {name=l147 lab=OUTP}
C {devices/lab_pin.sym} 2200 1130 0 0 {name=l148 lab=cms}
T {250 kohm sense costs under 1 dB of gain} 1900 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MET L=2 W=16 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l149 lab=etail}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l151 lab=pbias}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1100 0 0 {name=ME1 L=2 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 1130 0 1 {name=l153 lab=cmfb}
C {devices/lab_pin.sym} 2320 1070 0 1 {name=l154 lab=etail}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l155 lab=cms}
C {devices/lab_pin.sym} 2320 1100 0 1 {name=l156 lab=etail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1100 0 0 {name=ME2 L=2 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 1130 0 1 {name=l157 lab=ed}
C {devices/lab_pin.sym} 2520 1070 0 1 {name=l158 lab=etail}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l159 lab=VREF}
C {devices/lab_pin.sym} 2520 1100 0 1 {name=l160 lab=etail}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1300 0 0 {name=MD1 L=4 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1270 0 1 {name=l161 lab=cmfb}
C {devices/lab_pin.sym} 2320 1330 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 2280 1300 0 0 {name=l163 lab=cmfb}
C {devices/lab_pin.sym} 2320 1300 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1300 0 0 {name=MD2 L=4 W=4 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1270 0 1 {name=l165 lab=ed}
C {devices/lab_pin.sym} 2520 1330 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 2480 1300 0 0 {name=l167 lab=ed}
C {devices/lab_pin.sym} 2520 1300 0 1 {name=l168 lab=VSS}
T {input chopper} 0 960 0 0 0.25 0.25 {}
T {Switches on the 0.6 V nodes are nfets, since no pfet turns on there at ss_cold.} 0 990 0 0 0.25 0.25 {}
T {L = 0.3 limits leakage between the summing nodes while the ADC kicks the output.} 0 1020 0 0 0.25 0.25 {}
T {Switches fixed to XP and XN are narrow, because their capacitance Cp leaves 2 Cp/Ci of the amplifier offset after the chop.} 0 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MIA L=0.3 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l169 lab=XP}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l170 lab=ga}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l171 lab=CHOP}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 1100 0 0 {name=MIB L=0.3 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 1070 0 1 {name=l173 lab=XN}
C {devices/lab_pin.sym} 170 1130 0 1 {name=l174 lab=gb}
C {devices/lab_pin.sym} 130 1100 0 0 {name=l175 lab=CHOP}
C {devices/lab_pin.sym} 170 1100 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MIC L=0.3 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l177 lab=XP}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l178 lab=gb}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l179 lab=CHOPB}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 1100 0 0 {name=MID L=0.3 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1070 0 1 {name=l181 lab=XN}
C {devices/lab_pin.sym} 470 1130 0 1 {name=l182 lab=ga}
C {devices/lab_pin.sym} 430 1100 0 0 {name=l183 lab=CHOPB}
C {devices/lab_pin.sym} 470 1100 0 1 {name=l184 lab=VSS}
T {input select} 0 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MSP L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l185 lab=INP}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l186 lab=AP}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l187 lab=ENP}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 2000 0 0 {name=MVP L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 1970 0 1 {name=l189 lab=VCM}
C {devices/lab_pin.sym} 170 2030 0 1 {name=l190 lab=AP}
C {devices/lab_pin.sym} 130 2000 0 0 {name=l191 lab=ENPB}
C {devices/lab_pin.sym} 170 2000 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MSN L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l193 lab=INN}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l194 lab=AN}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l195 lab=ENN}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 2200 0 0 {name=MVN L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 2170 0 1 {name=l197 lab=VCM}
C {devices/lab_pin.sym} 170 2230 0 1 {name=l198 lab=AN}
C {devices/lab_pin.sym} 130 2200 0 0 {name=l199 lab=ENNB}
C {devices/lab_pin.sym} 170 2200 0 1 {name=l200 lab=VSS}
T {sample} 500 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=MAP L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1970 0 1 {name=l201 lab=AP}
C {devices/lab_pin.sym} 520 2030 0 1 {name=l202 lab=LP}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l203 lab=S1}
C {devices/lab_pin.sym} 520 2000 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 2000 0 0 {name=MAN L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 1970 0 1 {name=l205 lab=AN}
C {devices/lab_pin.sym} 670 2030 0 1 {name=l206 lab=LN}
C {devices/lab_pin.sym} 630 2000 0 0 {name=l207 lab=S1}
C {devices/lab_pin.sym} 670 2000 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2200 0 0 {name=MRP L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2170 0 1 {name=l209 lab=RP}
C {devices/lab_pin.sym} 520 2230 0 1 {name=l210 lab=VREF}
C {devices/lab_pin.sym} 480 2200 0 0 {name=l211 lab=S1}
C {devices/lab_pin.sym} 520 2200 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 2200 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 2170 0 1 {name=l213 lab=RN}
C {devices/lab_pin.sym} 670 2230 0 1 {name=l214 lab=VREF}
C {devices/lab_pin.sym} 630 2200 0 0 {name=l215 lab=S1}
C {devices/lab_pin.sym} 670 2200 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2400 0 0 {name=MRPD L=0.15 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2370 0 1 {name=l217 lab=RP}
C {devices/lab_pin.sym} 520 2430 0 1 {name=l218 lab=RP}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l219 lab=S1B}
C {devices/lab_pin.sym} 520 2400 0 1 {name=l220 lab=VSS}
T {half-size dummies take back the switch charge} 500 2470 0 0 0.25 0.25 {}
T {Cs right plates reset to VREF, the level of the summing nodes, so a transfer moves no common-mode charge} 500 2500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 2400 0 0 {name=MRND L=0.15 W=0.5 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 2370 0 1 {name=l221 lab=RN}
C {devices/lab_pin.sym} 670 2430 0 1 {name=l222 lab=RN}
C {devices/lab_pin.sym} 630 2400 0 0 {name=l223 lab=S1B}
C {devices/lab_pin.sym} 670 2400 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2200 0 0 {name=CSP[3:0] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2170 0 0 {name=l225 lab=LP}
C {devices/lab_pin.sym} 900 2230 0 0 {name=l226 lab=RP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2200 0 0 {name=CSN[3:0] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2170 0 0 {name=l227 lab=LN}
C {devices/lab_pin.sym} 1000 2230 0 0 {name=l228 lab=RN}
T {Cs 4 and Ci 6 units of 102 fF, ratio 2/3, set for the drawn amplifier's feedback capacitance} 900 2300 0 0 0.25 0.25 {}
T {transfer, commutated by CHOP} 1200 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MLS L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l229 lab=LP}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l230 lab=LN}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l231 lab=S2}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l232 lab=VSS}
T {left plates shorted, so input CM moves no charge} 1200 2060 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MTP L=0.15 W=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l233 lab=RP}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l234 lab=MP}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l235 lab=transfer}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 2200 0 0 {name=MTN L=0.15 W=2 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 2170 0 1 {name=l237 lab=RN}
C {devices/lab_pin.sym} 1370 2230 0 1 {name=l238 lab=MN}
C {devices/lab_pin.sym} 1330 2200 0 0 {name=l239 lab=transfer}
C {devices/lab_pin.sym} 1370 2200 0 1 {name=l240 lab=VSS}
T {The transfer switches turn off on a slow edge, after MLS has floated the left plates,} 1200 2600 0 0 0.25 0.25 {}
T {so their channel charge leaves through MP into the summing node whichever chopper switch is on.} 1200 2630 0 0 0.25 0.25 {}
T {A fast edge splits it by the on-resistance of that switch, and the mismatch of MHA to MHD} 1200 2660 0 0 0.25 0.25 {}
T {then leaves a charge that does not reverse with CHOP (up to 1 LSB at ss_cold).} 1200 2690 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2800 0 0 {name=RT W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2770 0 0 {name=l305 lab=S2}
C {devices/lab_pin.sym} 1200 2830 0 0 {name=l306 lab=transfer}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l307 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 2800 0 0 {name=CT model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 2770 0 0 {name=l308 lab=transfer}
C {devices/lab_pin.sym} 1350 2830 0 0 {name=l309 lab=VSS}
T {100 kohm and one 102 fF unit, about 10 ns} 1200 2880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MTPD L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l241 lab=MP}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l242 lab=MP}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l243 lab=S2B}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 2400 0 0 {name=MTND L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 2370 0 1 {name=l245 lab=MN}
C {devices/lab_pin.sym} 1370 2430 0 1 {name=l246 lab=MN}
C {devices/lab_pin.sym} 1330 2400 0 0 {name=l247 lab=S2B}
C {devices/lab_pin.sym} 1370 2400 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=MHA L=0.3 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l249 lab=MP}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l250 lab=XP}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l251 lab=CHOP}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 2000 0 0 {name=MHB L=0.3 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1970 0 1 {name=l253 lab=MN}
C {devices/lab_pin.sym} 1770 2030 0 1 {name=l254 lab=XN}
C {devices/lab_pin.sym} 1730 2000 0 0 {name=l255 lab=CHOP}
C {devices/lab_pin.sym} 1770 2000 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2200 0 0 {name=MHC L=0.3 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2170 0 1 {name=l257 lab=MP}
C {devices/lab_pin.sym} 1620 2230 0 1 {name=l258 lab=XN}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l259 lab=CHOPB}
C {devices/lab_pin.sym} 1620 2200 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 2200 0 0 {name=MHD L=0.3 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 2170 0 1 {name=l261 lab=MN}
C {devices/lab_pin.sym} 1770 2230 0 1 {name=l262 lab=XP}
C {devices/lab_pin.sym} 1730 2200 0 0 {name=l263 lab=CHOPB}
C {devices/lab_pin.sym} 1770 2200 0 1 {name=l264 lab=VSS}
T {integrate and dump} 2000 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2000 0 0 {name=CIP[5:0] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1970 0 0 {name=l265 lab=CXP}
C {devices/lab_pin.sym} 2000 2030 0 0 {name=l266 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2000 0 0 {name=CIN[5:0] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1970 0 0 {name=l267 lab=CXN}
C {devices/lab_pin.sym} 2100 2030 0 0 {name=l268 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2000 0 0 {name=MXP L=0.3 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1970 0 1 {name=l269 lab=XP}
C {devices/lab_pin.sym} 2320 2030 0 1 {name=l270 lab=CXP}
C {devices/lab_pin.sym} 2280 2000 0 0 {name=l271 lab=DUMPB}
C {devices/lab_pin.sym} 2320 2000 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2450 2000 0 0 {name=MXN L=0.3 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 1970 0 1 {name=l273 lab=XN}
C {devices/lab_pin.sym} 2470 2030 0 1 {name=l274 lab=CXN}
C {devices/lab_pin.sym} 2430 2000 0 0 {name=l275 lab=DUMPB}
C {devices/lab_pin.sym} 2470 2000 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2200 0 0 {name=MDP L=0.3 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2170 0 1 {name=l277 lab=XP}
C {devices/lab_pin.sym} 2320 2230 0 1 {name=l278 lab=OUTP}
C {devices/lab_pin.sym} 2280 2200 0 0 {name=l279 lab=DUMP}
C {devices/lab_pin.sym} 2320 2200 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2450 2200 0 0 {name=MDN L=0.3 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 2170 0 1 {name=l281 lab=XN}
C {devices/lab_pin.sym} 2470 2230 0 1 {name=l282 lab=OUTN}
C {devices/lab_pin.sym} 2430 2200 0 0 {name=l283 lab=DUMP}
C {devices/lab_pin.sym} 2470 2200 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2400 0 0 {name=MZP L=0.3 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2370 0 1 {name=l285 lab=CXP}
C {devices/lab_pin.sym} 2320 2430 0 1 {name=l286 lab=VREF}
C {devices/lab_pin.sym} 2280 2400 0 0 {name=l287 lab=DUMP}
C {devices/lab_pin.sym} 2320 2400 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2450 2400 0 0 {name=MZN L=0.3 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 2370 0 1 {name=l289 lab=CXN}
C {devices/lab_pin.sym} 2470 2430 0 1 {name=l290 lab=VREF}
C {devices/lab_pin.sym} 2430 2400 0 0 {name=l291 lab=DUMP}
C {devices/lab_pin.sym} 2470 2400 0 1 {name=l292 lab=VSS}
T {Dump puts the amplifier in unity gain and Ci between VREF and its output, so Ci} 2000 2500 0 0 0.25 0.25 {}
T {stores minus the offset of that chop state. The ADC samples in the other state,} 2000 2530 0 0 0.25 0.25 {}
T {where the two cancel. Keep dump and sample in opposite CHOP states.} 2000 2560 0 0 0.25 0.25 {}
T {wire load estimate} 2000 3220 0 0 0.25 0.25 {}
C {devices/capa.sym} 2000 3300 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 3270 0 0 {name=l293 lab=XP}
C {devices/lab_pin.sym} 2000 3330 0 0 {name=l294 lab=VSS}
C {devices/capa.sym} 2100 3300 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 3270 0 0 {name=l295 lab=XN}
C {devices/lab_pin.sym} 2100 3330 0 0 {name=l296 lab=VSS}
C {devices/capa.sym} 2200 3300 0 0 {name=CW3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 3270 0 0 {name=l297 lab=MP}
C {devices/lab_pin.sym} 2200 3330 0 0 {name=l298 lab=VSS}
C {devices/capa.sym} 2300 3300 0 0 {name=CW4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 3270 0 0 {name=l299 lab=MN}
C {devices/lab_pin.sym} 2300 3330 0 0 {name=l300 lab=VSS}
C {devices/capa.sym} 2400 3300 0 0 {name=CW5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 3270 0 0 {name=l301 lab=OUTP}
C {devices/lab_pin.sym} 2400 3330 0 0 {name=l302 lab=VSS}
C {devices/capa.sym} 2500 3300 0 0 {name=CW6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 3270 0 0 {name=l303 lab=OUTN}
C {devices/lab_pin.sym} 2500 3330 0 0 {name=l304 lab=VSS}
