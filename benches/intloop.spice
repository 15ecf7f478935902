demod integrator loops
.param vdd=1.8

* supplies and references
vdd VDD 0 {vdd}
vss VSS 0 0
vcm VCM 0 0.3
ibias VDD IBIAS 10u

* sense amplifier outputs at rest
rinp VCM INP 1k
rinn VCM INN 1k

* phases held in the transfer state: S2 and CHOP high, the rest low
vhigh HIGH 0 {vdd}
rs1 S1 0 1k
rs1b S1B HIGH 1k
rs2 S2 HIGH 1k
rs2b S2B 0 1k
rchop CHOP HIGH 1k
rchopb CHOPB 0 1k
rdump DUMP 0 1k
rdumpb DUMPB HIGH 1k
renp ENP HIGH 1k
renpb ENPB 0 1k
renn ENN HIGH 1k
rennb ENNB 0 1k

xdut VDD VSS IBIAS VCM INP INN OUTP OUTN S1 S1B S2 S2B CHOP CHOPB DUMP DUMPB ENP ENPB ENN ENNB demod

* ADC top plates while sampling
cadcp OUTP VSS 4p
cadcn OUTN VSS 4p

* Set the DC level of the summing nodes with 1 Gohm across Ci. Its pole near 300 Hz is far
* below crossover. The currents into the summing nodes move the outputs for the gain sweep.
rdcp OUTP xdut.xp 1G
rdcn OUTN xdut.xn 1G
idcp 0 xdut.xp dc 0 ac 0
idcn 0 xdut.xn dc 0 ac 0

* Break both loops at the amplifier outputs. The loads there (Ci behind its switch, and the
* CMFB sense) sit inside the cell, so each series probe is replaced by its equivalent: a
* current y*vz drawn from the output and delivered at the far end of every load branch. The
* copies below, driven by vzp and vzn, give those currents and the admittances y. They must
* match the cell: Ci of 5 units of 7x7 behind its 2/0.3 switch with the off 1/0.3 VCM
* switch on their joint, sense resistor 0.35x250, sense capacitor of 1 unit.
vzp ZP 0 dc 0 ac 0
vzn ZN 0 dc 0 ac 0

* copies on the P side
vcip_a ZP cip_top 0
xcip1 cip_top cip_mid sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcip2 cip_top cip_mid sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcip3 cip_top cip_mid sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcip4 cip_top cip_mid sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcip5 cip_top cip_mid sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xswp cip_bot HIGH cip_mid VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffp cip_mid 0 VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcip_b cip_bot VCM 0
vrsp_a ZP rsp_top 0
xrsp rsp_top rsp_bot VSS sky130_fd_pr__res_high_po W=0.35 L=250
vrsp_b rsp_bot 0 0
vcsp_a ZP csp_top 0
xcsp csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
vcsp_b csp_bot 0 0

* copies on the N side
vcin_a ZN cin_top 0
xcin1 cin_top cin_mid sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcin2 cin_top cin_mid sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcin3 cin_top cin_mid sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcin4 cin_top cin_mid sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcin5 cin_top cin_mid sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xswn cin_bot HIGH cin_mid VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffn cin_mid 0 VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcin_b cin_bot VCM 0
vrsn_a ZN rsn_top 0
xrsn rsn_top rsn_bot VSS sky130_fd_pr__res_high_po W=0.35 L=250
vrsn_b rsn_bot 0 0
vcsn_a ZN csn_top 0
xcsn csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
vcsn_b csn_bot 0 0

* probe currents: drawn from the outputs, delivered to the summing nodes and to the sense node
fcip_a OUTP 0 vcip_a 1
fcip_b 0 xdut.xp vcip_b 1
frsp_a OUTP 0 vrsp_a 1
frsp_b 0 xdut.cms vrsp_b 1
fcsp_a OUTP 0 vcsp_a 1
fcsp_b 0 xdut.cms vcsp_b 1
fcin_a OUTN 0 vcin_a 1
fcin_b 0 xdut.xn vcin_b 1
frsn_a OUTN 0 vrsn_a 1
frsn_b 0 xdut.cms vrsn_b 1
fcsn_a OUTN 0 vcsn_a 1
fcsn_b 0 xdut.cms vcsn_b 1

* current injection at the outputs
izp 0 OUTP dc 0 ac 0
izn 0 OUTN dc 0 ac 0

.control
set noaskquit

* check the operating point
op
let idd_ua = -i(vdd) * 1e6
echo "intloop: outputs $&v(OUTP) $&v(OUTN) V, summing nodes $&v(xdut.xp) $&v(xdut.xn) V"
echo "intloop: supply current $&idd_ua uA"

* inject voltage differentially (plot ac1)
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 40 100 1g
let tv = -(v(OUTP) - v(OUTN)) / (v(OUTP) - v(OUTN) + 2)
let yci = i(vcip_a)
let yci_far = -i(vcip_b)
let yrs = i(vrsp_a)
let yrs_far = -i(vrsp_b)
let ycs = i(vcsp_a)

* inject current differentially (plot ac2)
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 40 100 1g
let loadp = (ac1.yci * v(OUTP) + ac1.yci_far * v(xdut.xp)) + ac1.yrs * v(OUTP) + ac1.yrs_far * v(xdut.cms) + ac1.ycs * (v(OUTP) - v(xdut.cms))
let loadn = (ac1.yci * v(OUTN) + ac1.yci_far * v(xdut.xn)) + ac1.yrs * v(OUTN) + ac1.yrs_far * v(xdut.cms) + ac1.ycs * (v(OUTN) - v(xdut.cms))
let iload = (loadp - loadn) / 2
let ti = (1 - iload) / iload

* combine the two runs into the loop gain
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = cph(loop) * 180 / pi
meas ac fc_dm when loop_db = 0 fall = 1
meas ac ph_dm find loop_ph at = fc_dm
let pm_dm = 180 + ph_dm
let fc_mhz = fc_dm / 1e6
echo "intloop: differential loop crosses at $&fc_mhz MHz with $&pm_dm deg"
set pm_dm = "$&pm_dm"

* inject voltage in common mode (plot ac3)
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @izn[acphase] = 0
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 0
ac dec 40 100 1g
let tv = -(v(OUTP) + v(OUTN)) / (v(OUTP) + v(OUTN) + 2)

* inject current in common mode (plot ac4)
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 40 100 1g
let loadp = (ac1.yci * v(OUTP) + ac1.yci_far * v(xdut.xp)) + ac1.yrs * v(OUTP) + ac1.yrs_far * v(xdut.cms) + ac1.ycs * (v(OUTP) - v(xdut.cms))
let loadn = (ac1.yci * v(OUTN) + ac1.yci_far * v(xdut.xn)) + ac1.yrs * v(OUTN) + ac1.yrs_far * v(xdut.cms) + ac1.ycs * (v(OUTN) - v(xdut.cms))
let iload = (loadp + loadn) / 2
let ti = (1 - iload) / iload

* combine the two runs into the loop gain
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = cph(loop) * 180 / pi
meas ac fc_cm when loop_db = 0 fall = 1
meas ac ph_cm find loop_ph at = fc_cm
let pm_cm = 180 + ph_cm
let fc_mhz = fc_cm / 1e6
echo "intloop: common-mode loop crosses at $&fc_mhz MHz with $&pm_cm deg"
set pm_cm = "$&pm_cm"

* sweep the outputs over +-0.35 V a side, reading the gain at 1 mHz
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @idcp[acmag] = 1
alter @idcn[acmag] = 1
alter @idcn[acphase] = 180
set gain_min = 1000
set dc_gain = 0
foreach level -0.36 -0.24 -0.12 0 0.12 0.24 0.36
  let icp = $level * 1e-9
  let icn = -icp
  alter idcp = $&icp
  alter idcn = $&icn
  op
  let swing = v(OUTP) - v(VCM)
  set swing = "$&swing"
  ac lin 1 1m 1m
  let gain = db((v(OUTP) - v(OUTN)) / (v(xdut.xp) - v(xdut.xn)))
  echo "intloop: OUTP at VCM + $swing V, gain $&gain dB"
  if gain < $gain_min
    set gain_min = "$&gain"
  end
  if abs($level) < 0.01
    set dc_gain = "$&gain"
  end
end

* report
let pm_pair = vector(2)
let pm_pair[0] = $pm_dm
let pm_pair[1] = $pm_cm
let pm_deg = vecmin(pm_pair)
echo "pm_deg = $&pm_deg"
echo "pm_dm_deg = $pm_dm"
echo "pm_cm_deg = $pm_cm"
echo "dc_gain_db = $dc_gain"
echo "gain_min_db = $gain_min"
.endc
.end
