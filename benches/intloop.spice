demod integrator loops

.include spice/demod.spice

* supplies and references
vdd VDD 0 {vdd}
vss VSS 0 0
vcm VCM 0 0.3
vref VREF 0 0.6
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

* Both loops are opened at the amplifier outputs inside the cell: AMPP and AMPN drive, and
* OUTP and OUTN carry every load of the cell (Ci, the dump switch, the CMFB sense).
xdut VDD VSS IBIAS VCM INP INN OUTP OUTN S1 S1B S2 S2B CHOP CHOPB DUMP DUMPB
+ ENP ENPB ENN ENNB VREF AMPP AMPN demod_open

* ADC top plates while sampling
cadcp OUTP VSS 4p
cadcn OUTN VSS 4p

* Tian probes: a series voltage source from the load side to the amplifier side, and a current
* into the amplifier side
vprobep OUTP AMPP dc 0 ac 0
vproben OUTN AMPN dc 0 ac 0
iprobep 0 AMPP dc 0 ac 0
iproben 0 AMPN dc 0 ac 0

* Set the DC level of the summing nodes with 1 Gohm across Ci. Its pole near 300 Hz is far
* below crossover. The currents into the summing nodes move the outputs for the gain sweep.
rdcp OUTP xdut.xcore.xp 1G
rdcn OUTN xdut.xcore.xn 1G
idcp 0 xdut.xcore.xp dc 0 ac 0
idcn 0 xdut.xcore.xn dc 0 ac 0

.control
set noaskquit
set num_threads=1

* check the operating point
op
let idd_ua = -i(vdd) * 1e6
echo "intloop: outputs $&v(OUTP) $&v(OUTN) V, summing nodes $&v(xdut.xcore.xp) $&v(xdut.xcore.xn) V"
echo "intloop: supply current $&idd_ua uA, with the 10 uA bias input"
echo "idd_ua = $&idd_ua"

* inject voltage differentially (plot ac1)
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 40 100 1g
let tv = -(v(AMPP) - v(AMPN)) / (v(OUTP) - v(OUTN))

* inject current differentially (plot ac2)
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 100 1g
let iprobe = (i(vprobep) - i(vproben)) / 2
let ti = (1 + iprobe) / (-iprobe)

* combine the two runs into the loop gain
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = cph(loop) * 180 / pi
meas ac fc_dm when loop_db = 0 fall = 1
meas ac ph_dm find loop_ph at = fc_dm
meas ac loop_dc_dm find loop_db at = 1k
let pm_dm = 180 + ph_dm
let fc_mhz = fc_dm / 1e6
echo "intloop: differential loop gain $&loop_dc_dm dB at 1 kHz, crosses at $&fc_mhz MHz with $&pm_dm deg"
set pm_dm = "$&pm_dm"

* inject voltage in common mode (plot ac3)
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @iproben[acphase] = 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 0
ac dec 40 100 1g
let tv = -(v(AMPP) + v(AMPN)) / (v(OUTP) + v(OUTN))

* inject current in common mode (plot ac4)
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 40 100 1g
let iprobe = (i(vprobep) + i(vproben)) / 2
let ti = (1 + iprobe) / (-iprobe)

* combine the two runs into the loop gain
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = cph(loop) * 180 / pi
meas ac fc_cm when loop_db = 0 fall = 1
meas ac ph_cm find loop_ph at = fc_cm
meas ac loop_dc_cm find loop_db at = 1k
let pm_cm = 180 + ph_cm
let fc_mhz = fc_cm / 1e6
echo "intloop: common-mode loop gain $&loop_dc_cm dB at 1 kHz, crosses at $&fc_mhz MHz with $&pm_cm deg"
set pm_cm = "$&pm_cm"

* sweep the outputs over +-0.35 V a side, reading the gain at 1 mHz
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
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
  let swing = v(OUTP) - v(VREF)
  set swing = "$&swing"
  ac lin 1 1m 1m
  let gain = db((v(OUTP) - v(OUTN)) / (v(xdut.xcore.xp) - v(xdut.xcore.xn)))
  echo "intloop: OUTP at VREF + $swing V, gain $&gain dB"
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
