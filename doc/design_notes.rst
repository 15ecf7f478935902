Design notes
============

Each entry is a failure met while designing, with its cause and its fix. Figures come from
schematic simulations, by signoff sim or signoff run at the corner named, unless an entry says that
a transient was run outside the benches.

Controller clocked twice per CLK edge
-------------------------------------

In the first run of the controller through d_cosim, every register advanced twice per CLK period:
S2 followed S1 after one CLK instead of two, and the DEMOD synchroniser lost both of its stages.
The analog-to-digital bridges had separate low and high thresholds (0.5 V and 1.3 V), so each edge
passed through the unknown state, and Icarus takes both 0 to X and X to 1 as a rising edge. The
bridges now have one threshold at half the supply (in_low = in_high = 0.9 V), and the sequence
matches the Icarus bench edge for edge.

Channel gain read 40% high with a ddt() shutter
-----------------------------------------------

The first whole-channel run at typical converted +6.4 kV/m to 377 codes instead of about 256, while
each sense amplifier alone gave the expected 12.8 mV peak. With a 1.92 MHz clock added to the
amplifier bench alone, its output grew by the same 40%. The bench's shutter drove its modulated
current as ddt() of C(t) times the plate voltage in a B source, and ngspice's ddt() loses charge at
every breakpoint that the clocks force. The shutter now splits the current into cm m'(t) v plus
m(t) times the current of a real capacitor across a copy of v, which the simulator integrates
itself. The amplifier's output is then the same with and without the clock.

Differential DC stored by the amplifier reset
---------------------------------------------

Releasing the amplifiers' reset at an arbitrary point of the shutter cycle leaves each side's
momentary modulated charge on its Cf, so the two outputs sat up to 25 mV apart at full field, past
the 10 mV allowed at the demodulator input. The controller now holds the amplifiers in reset until
the next synchronised DEMOD edge, where both plates are at C0. The field run at typical then shows
3.3 mV of differential DC.

Input pairs of pfet_01v8 have no headroom at VCM
------------------------------------------------

A pfet_01v8 of 1 um or longer needs a gate-source voltage of 1.02 V at typical and 1.2 V at the
slow, cold corner. With the inputs at 0.6 V that leaves no room for a tail at 1.7 V. The first cut
used pfet_01v8_lvt for the sense amplifier's input pair and the trim replica, which the channel does
not allow. VCM is now 0.3 V and both are pfet_01v8. The pair's tail keeps 186 mV at ss_cold (noise
bench, tail_vsd_mv, schematic). The demodulator's own input pair stays lvt, since its inputs sit at
VREF.

Sense amplifier flicker noise
-----------------------------

The first sizing read 200 nV/rtHz at 15 kHz. Flicker of the small nfet mirror loads dominated. The
loads are now W = 40 um, L = 20 um, with the bias nfets at 4/16 and the pfet mirror units at 20/4,
which gives 28 nV/rtHz at typical.

Trim bias too slow to settle after power-up
-------------------------------------------

The trim unit bias is filtered with a time constant of about 0.3 ms, and at the fast, hot corner it
had not settled 2 ms after the supply came up. An nfet driven by RST now shorts the filter resistor
while the amplifiers are in reset. The startup bench holds reset for 100 us after the supply and
VREF ramps, with TRIMP = 127 and TRIMN = 0, and settles within 43 us at every corner (signoff run,
schematic).

DC path corner set by the reset switch
--------------------------------------

dcpath read 54 Hz at the fast, hot corner. The pseudo-resistor was not the cause. The zero-bias
drain junction of the reset switch on the sense node was. The switch is now 1 um wide, which gives
35 Hz. The planted fault wide_reset_switch undoes this.

Reset loop margin
-----------------

With the narrower reset switch the reset follower's margin fell to 41 degrees at the fast, hot
corner. The resistor in series with the Miller capacitor was raised to about 10.5 kohm, which gives
57 to 67 degrees.

Long nfets rejected at -40 C
----------------------------

An nfet_01v8 of W = 0.42 um and L = 20 um stops the simulation at the slow corner at -40 C, because
a model parameter check fails. The filter nfets use L = 16 um.

Demodulator latched at the slow, cold corner
--------------------------------------------

At ss_cold the demodulator's operating point latched with both outputs at VDD, because in dump the
input pair closes a positive common-mode loop. Two thirds of the folding current are now under the
common-mode loop's control, so the stage can pull the outputs back down.

Demodulator offset left after the dump
--------------------------------------

With a plain dump, the chopped amplifier's offset still appeared once at the output (2 mV of offset
gave 2.1 mV). The dump now stores the offset on Ci, with the amplifier in unity gain and Ci between
VCM and the output. This relies on the ADC sampling in one CHOP state and the dump running in the
other, which is the controller's order. With a planted 2 mV offset the output moves by 0.25 mV.

Held output lost through switch leakage
---------------------------------------

At ff_hot the held output lost 0.22 mV during the ADC's sampling kick through lvt switches leaking
between the summing nodes. Those switches are now regular nfets with L = 0.3 um.

Comparator decided against the input
------------------------------------

A NAND latch wired directly on the StrongARM's output nodes loaded them differently in its two
states, and a 1 mV input could be decided the wrong way. Inverters now buffer the StrongARM's nodes
into a NOR latch. A strong tail with a regular-Vt pair decided within the clock edge at 0.9 V common
mode and took 34 ns at the slow, cold corner, so the tail is now 1 um by 1 um, the pair is lvt, and
a 34 fF MIM on each X node sets the noise.

Comparator latch at power-up
----------------------------

The operating point leaves the comparator's output latch half-set, and the first decision after
power-up can be wrong. The controller clocks the comparator while in reset and while the ADC samples,
which clears the latch before each conversion.

Trim searched at the corner's temperature
-----------------------------------------

The first whole sign-off run read 221 uV after trim at ss_cold, although each search ended within
one step of zero. The trim program set 27 C once, but every reset after a code change reloads the
deck, and with it the corner's temperature, so the search ran at -40 C and the 27 C reading did not
match it. The program now sets 27 C after every reset, writes the temperature into its deck, and
checks the temperature that ngspice reports for each operating point. A test with a stand-in
simulator that answers at -40 C must fail.

Load flicker in the pfet_01v8 sense amplifier
---------------------------------------------

The first sizing of the rebuilt tia read 32.3 nV/rtHz at typical, with 60 uA in each nfet load at
L = 4 um. At a fixed current and length, a load's flicker is nearly independent of its overdrive,
and 67% of the noise was load flicker. Long nfet sinks (3/20) on the load nodes now carry 52.5 of
the 60 uA a side, so the loads carry 7.5 uA and stay 4 um long. Typical then read 20.5 nV/rtHz
(noise bench, schematic).

First-stage gain with a short input pair
----------------------------------------

With the pair at L = 1 um and 60 uA a side, the first-stage gain was only about 330. A pfet cascode
under each side, gated at VSS, follows the pair's source-gate voltage, so the pair keeps about 0.3 V
of drain-source voltage at every corner. The first-stage gain is now 476 to 753 from -40 to 85 C at
every corner (operating points of the schematic).

Reset loop of the rebuilt tia
-----------------------------

The reset follower's margin went negative with a small zero resistor and fell to 24 degrees at
ss_cold after the loads grew, because of a pole near 20 MHz from the mirror with the plate on OUT.
RZ is now a 7.5 um res_high_po_0p35 and 16 pF more Miller capacitance is switched in while RST is
high, which gives 49 to 72 degrees (loop bench, pm_reset_deg, schematic).

Offset read at OUT below 0 C
----------------------------

At -40 C the output of the rebuilt tia moved by 80 to 170 uV against its input, while its input
offset moved by 6 uV at most. The pfet_01v8 pseudo-resistor passes about 1e-24 A when cold, so
OUT - SENS is set by junction and gmin currents. The field only sees the plate, so the trim program
now reads each amplifier's offset as v(SENS) - v(VCM), and the trim sweep reads its steps there too.

Demodulator offset surviving the chop
-------------------------------------

The first demodulator with its output common mode from VREF read 1.45 LSB of held offset on one
ff_hot sample. Its 9.5 mV amplifier offset was cancelled only to 12%, because the fixed capacitance
on the summing nodes does not change sides with the chopper, and about 2 Cp/Ci of the offset
survives the flip. Narrower summing-node switches and a larger input pair and CMFB load gave
0.47 LSB (demodoff, six samples, schematic).

Demodulator output common mode moved by its CMFB mirror
-------------------------------------------------------

Lengthening the CMFB-driven loads to 8/4 while their diodes stayed 2/2 pushed the output common mode
to 0.72 V, and the held offset at ss_cold grew to 1.48 LSB. The diodes now have the loads' length,
and the output common mode is back at 0.60 V.

Long nfets of 0.42 um at the slow corner
----------------------------------------

The first trim DAC with W = 0.42 um, L = 20 um unit sinks would not simulate at ss: every
operating point failed, because the kit's bin for that size fails BSIM4's parameter check there
(negative Pclm). Every long nfet of the trim DAC is now 0.5 um wide.

Trim steps resolved through the pseudo-resistor
-----------------------------------------------

With the amplifier closed only through the pseudo-resistor, ngspice resolved the sense node to
about 10 uV, and the nominal steps scattered from 0.117 to 0.146 mV, also with reltol = 1e-6. With
the amplifier in reset (OUT shorted to SENS, a follower at DC like the closed loop) the scatter is
0.1321 to 0.1329 mV, so the trim sweep runs in reset.

Trim filter bypass at ss_cold
-----------------------------

With its source near 0.8 V, an nfet_01v8 0.42/0.15 bypass left the unit current 12% low after
20 us of reset at ss_cold. An nfet_01v8_lvt 1/0.15 settles it within 0.6% in 10 us.

Steering headroom of the trim units
-----------------------------------

The first cut's pfet units starved behind their steering nfets at ss_cold (R17). The units are now
nfet sinks from the load nodes, with their switches' gates at VDD and sources near 0.2 V, so every
unit keeps 599 mV or more across it at every corner and sample (trimsweep, unit_vsd_mv, six
samples, schematic).

Replica offset against the step window
--------------------------------------

The plan holds every trim step within 0.105 to 0.15 mV at 4 sigma, and assumed a replica offset
under 5% of V_unit. With the kit's pfet threshold mismatch, two 10/1 units a side give about
1.85 mV of replica offset at 1 sigma, which is 9.3% of the 20 mV V_unit. Over six samples at each
corner the mean step ran from 0.118 to 0.143 mV, and 4 of 18 runs had a step outside the window
(0.095 to 0.156 mV), while every trim row still held. A larger replica or a larger V_unit would
be needed to hold the window itself.

MIM units clipped by the generator
----------------------------------

The tia's 37 um Miller units were drawn 30 um wide, because the kit's MIM generator silently clips
w and l to its default maximum and prints only a line on stderr. The script now passes wmax and
lmax equal to the unit's size.

Floating dummy capacitors in the extracted netlist
--------------------------------------------------

The first extracted runs read 557 nV/rtHz of noise and no loop crossover. The dummy MIM units of
the drawn inject leaf had their plates shorted to each other but tied to nothing, so the extracted
netlist had nodes with only capacitors on them, the operating point failed, and ngspice fell back
to a transient one. Every dummy unit is now tied to VSS, in inject and in the tia.

Bridged metal2 pads
-------------------

Magic flags metal2 pads that sit closer than 0.14 um even when they carry one net. A bridge drawn
across a 1 um gap between two such pads shorted SENS to OUT, because another net's wire ran
between them. Bridges are now drawn only across gaps under 0.6 um.

Tracks under the MIM arrays
---------------------------

Metal3 of another net must stay 1.34 um from a MIM's capm (capm.11), so the tracks that pass under
a capacitor array keep that clearance.

Reset loop margin after extraction
----------------------------------

With the tia drawn, the reset follower's margin at ss_cold fell from 49.2 degrees on the schematic
to 41.0 degrees (loop bench, pm_reset_deg). Most of the loss is about 265 fF of wiring on the
first-stage output TRIMB, which runs across the sink rows. Narrower, wider-spaced TRIMA and TRIMB
tracks gained about 2 degrees.

Demodulator offset from the transfer switches' charge
-----------------------------------------------------

Two ss_cold mismatch samples held 1.22 and 1.13 LSB of offset. Most of it was not the amplifier's
offset but the turn-off charge of the transfer switches. Their gate edge was fast, so the charge
split between Cs and the chopper's node by the on-resistance of whichever chopper switch was on,
and the mismatch of those switches left about 35 aC a transfer that did not reverse with CHOP
(26 transfers, about 1.5 mV). A 100 kohm and 102 fF RC on the transfer gates now opens them after
the left plates float, so their charge enters the summing node in both states and cancels. The
offset-setting loads were also lengthened at the first cut's currents. demodoff then reads at most
0.52 LSB at every corner over six samples (schematic).

Demodulator offset read at a phase edge
---------------------------------------

demodoff reported up to 290 uV of drift that was not there, because it read the held output at the
edge where the phases change and its next time point lay past the change. It now reads 1 ns before
the edge and takes its figure from plates behind a copy of the ADC's sampling switch. The switch
opens about two gate delays before DUMP and CHOP move the output, which is a small margin.

Channel gain lost in the drawn tia
----------------------------------

With the tia drawn, field_tt read 14.1% (codes 217 and -223 at +-6.4 kV/m) against 2.3% with the
tia's schematic, and the injection gain fell from about 131 to 119 LSB/fC. An AC run of the
amplifier alone at 15 kHz gave 0.853 of its ideal closed-loop gain extracted and 0.967 from the
schematic. The extraction adds about 10 fF between SENS and OUT (about 5 fF of it between the
plates of the two Cf units, outside the MIM device, and the rest on the wiring), and about 11 fF
from SENS to the pseudo-resistor's inner nodes, all in parallel with the 100 fF Cf. Taking them
out of the extracted netlist brought the gain back to 0.965. Moving the OUT spine away from the
SENS spine recovered 2 fF. The demodulator's Cs/Ci is now 4/6 units instead of 3/5, set for the
feedback capacitance as drawn. Shielding SENS from the pseudo-resistor's nodes is still open.

Trim steps on the extracted DAC
-------------------------------

The first extracted trim sweep at tt read a largest step of 0.204 mV in one of six samples
(0.153 to 0.204 mV), against 0.2 mV. In two samples the whole scale was about 25% larger while the
largest step stayed about 1.26 times the mean, which is the replica's offset against V_unit (see
"Replica offset against the step window"). The extracted samples are other mismatch draws than the
schematic's, since the devices are numbered differently.

Layout rules met in the trim DAC
--------------------------------

Via2 pads on buses at 0.72 um pitch met corner to corner closer than 0.3 um until the tracks were
0.6 um apart. Two via2 pads on a 0.3 um metal3 spine left a notch that Magic flags on one net, so
the spines are as wide as the pads, and a spine with a single via is extended to its minimum area.
A via1 pad 0.08 um from the next row's ring strap was a met1.2 error until the strap moved 0.145 um
clear. The kit's standard cells are placed from its own Magic views and extracted flat, and LVS
matches them to the kit's subcircuits.

Trim step row: attempts
-----------------------

trim_step_max was missed in two recorded attempts. The first cut read 0.92 mV at ss_cold
(steering switches starved the pfet units, R17). The rebuilt DAC with nfet unit sinks, three
thermometer MSBs and a 2-unit replica met every trim row on the schematic at all three corners
over six samples (0.156 mV at most) and read 0.204 mV on one extracted sample at tt, from the sweep
that expanded its deck again at every code. With the deck expanded once (see "Operating points of
the trim searches") and the DAC's switch drains on buses, the extracted sweep at tt over six samples
reads 0.130 to 0.155 mV (signoff sim signoff/readout.toml trimsweep --corner tt --samples 6, all
four drawn leaves extracted). The layout changed between the two runs, so the extracted devices
are numbered differently and the samples are other draws; the cause of the 0.204 mV reading was not
traced further. The CI run of the sign-off holds the row at every corner.

Circuit fault hidden by the extracted tia
-----------------------------------------

The planted fault wide_reset_switch widened the reset switch in the tia's schematic only. Once the
tia was drawn, the channel's sign-off simulated its extracted layout, so the fault left dcpath at
34.2 Hz at ff_hot and was no longer caught. The patch now widens the switch in the schematic and in
the drawing alike, as a designer's change would, and dcpath reads 86.5 Hz at ff_hot
(signoff sim dcpath on the patched copy, extracted).

Operating points of the trim searches
-------------------------------------

With the trim DAC extracted, a trim run took tens of minutes, which kept the DAC on its schematic in
the channel's sign-off. Two causes, read from ngspice's own timing (rusage) on the three-amplifier
deck: each code was set by alterparam and reset, which expands the deck again (50 to 120 s for the
three amplifiers), and Newton's method failed from zero on every operating point of the high-gain
loop, so each one fell back to dynamic gmin stepping (about 700 iterations). Fix: the bit sources
are altered, with no reset, so the deck is expanded once and the mismatch sample is kept; and
spice/sense_amp.spice gives starting guesses (.nodeset) for the amplifier's main nodes, with which
an operating point takes 10 to 65 iterations. The solutions do not move: at tt the plate read
-1.63313 mV with and without them. The extracted trim sweep at tt fell from 9 to 2 minutes.

Trim readings at -40 C
----------------------

The CI run of the previous revision ended SIGNOFF FAIL: at ss_cold sample 3 the trim program's
reading at -40 C failed in Newton's method, both gmin steppings and source stepping, and ngspice
fell back to a transient operating point, which the program refuses (the plate read 410 mV there,
not settled). Cause: out of reset the plate's only DC path is the pseudo-resistor, whose conductance
below 0 C is under the simulator's gmin of 1e-15 S, so the operating point is ill-posed. Fix: the
trim program reads each amplifier in reset, a follower driving its own plate, as the trim sweep
already did; the plate then sits at VCM plus the amplifier's input offset, which is what the field
sees. On that sample's deck the two readings at 27 C agree within 1.3 uV, and at -40 C the reading
in reset solves (by hand with ngspice on the deck that trim.tcl writes).

Reset loop and the trim DAC's wiring
------------------------------------

With the trim DAC extracted, the reset follower's phase margin at ff_hot fell from 50.5 to 39.3
degrees (signoff sim loop at ff_hot, with and without the DAC's layout key). First cause: each
steering switch's drain reached the TRIMA or TRIMB spine by its own track beside the unit nodes'
tracks, which put 150 fF of wiring on each first-stage output. The drains now join on two short
metal1 buses by the switch row (31 fF each), which gained 2.3 degrees (41.6 at ff_hot, 46.5 at
ss_cold, 55.3 at tt). The rest: each unit-drain net (SEG1 to SEG7, BIT0 to BIT3) carries 200 to
234 fF of array wiring, and the on-switches hang it on the first-stage outputs, about 1.2 pF a
side. Not fixed yet: the array's buses need shortening, or the steering switches need to work as
cascodes so that the outputs do not see the unit nodes.

Bias block drawn
----------------

The sense amplifier's own row in signoff/sense_amp.toml could not be judged as extracted while the
bias block, which feeds its bench, was a schematic. The bias block is now drawn in
layout/sense_amp.tcl (the nfet mirror's copies in mirror order about the row's centre, dummies at
the ends) and is DRC-clean and LVS-matched; the row then reads 0.132 to 0.135 mV over the three
corners (signoff run signoff/sense_amp.toml --only spec).

Convergence of the trim readings
--------------------------------

The starting guesses let Newton's method stop within its default tolerance (reltol 1e-3), which at
the 0.3 V plate is 0.3 mV. At the ss_hot crossing the trim sweep then read a step of 0.419 mV
between codes 27 and 28, the same in either sweep direction, and 0.135 mV with reltol 1e-6. At
1e-6 the three-amplifier trim deck failed every operating point (all methods, then a transient
operating point, which the trim program refuses), so the CI run of that revision was stopped. At
1e-5 one trim run (ff_hot sample 1) and one sweep (ss_cold sample 2) still fell back to a transient
operating point, which in the sweep deck passes silently and read a false step of 0.38 mV. Both
cases pass at 1e-4, which bounds the error at about 30 uV (signoff sim trim at ff_hot and
trimsweep at ss_cold, two samples each). The trim program and the sweep now use reltol 1e-4. In
the CI run of 259ba51 every trim run (12 samples a corner) and every sweep (6 samples a corner)
converged, and the sweep at the seven crossings (make crossings on 01d0dd4) read steps of 0.131 to
0.135 mV.

Logic bench
-----------

benches/logic_tb.sv runs the controller with the model at nominal values in Icarus, and
benches/logic_checks.sv checks every half-period's phases. By hand, five slips in copies of the
controller were each caught (12 slots, a half-period limit of 50 CLK, a 3-CLK dump, ENN taken from
the wrong SEL bit, the amplifiers released without a DEMOD edge), and a register left without its
reset was counted as unknown outputs. The first version flagged the half after a second reset,
where no conversion runs; the checks now restart their count of whole halves at each reset.


Model bench: the comparator's offset read as 29 mV
--------------------------------------------------

The first model bench read the comparator's offset as 29 mV at tt with no mismatch, and the
model's ADC then showed 10 missing codes and 10 LSB of INL. The comparator was not at fault: its
deck ran the 60 mV ramp with a largest time step of 5 ns, longer than the latch's regeneration,
so some decisions came out wrong, and the offset was taken from the first rise of the output,
which was such a wrong decision near the start of the ramp. The deck now runs with a largest step
of 1 ns, reads every decision at the end of its clock's high half, places the turn by the count
of low decisions, and fails if a decision disagrees with the ramp more than 1 mV from the turn:
the offset reads 0 at tt with no mismatch and -3 to 4 mV over 8 samples (signoff sim model at tt).
The ADC's first code edge is now searched over a bracket of +-100 LSB about its place with no
offset, so that an offset cannot start the edge search in the wrong code.

Model bench: out-of-memory kills
--------------------------------

An ngspice run of the extracted sense amplifiers with the kit's mismatch models holds 2 to 3 GB.
Nine model runs started beside a whole sign-off's eight trim runs filled this machine's 24 GB, and
the kernel ended runs of both, which then failed as crashes. The model bench now runs its channel
blocks only at the nominal run of each corner (model_dnl, the one model row with samples, needs
the DAC and the comparator alone, which take tens of MB), `make check` runs the two configurations
one after the other on 7 cores, and the DAC's capacitors are read from the netlist with the kit's
own mismatch draw of the run rather than from a draw of the bench's.

Field and inject benches stopped by the time-out
------------------------------------------------

With the trim DAC and the bias block extracted, a whole-channel transient of 168 us takes about 33
minutes at a corner with two others running (signoff sim inject at ss_cold and ff_hot). In the CI
run of 259ba51 the six field and inject runs started last, beside each other, and signoff's default
time-out of 30 minutes ended all six, so field_tt, field_corners, the three gain rows, idd and the
goals had no value and the sign-off failed. The two benches now declare 90 minutes; the time
was not shortened by a coarser step, which would move the codes.

Channel trim on the transistors: cells left out of the netlist
--------------------------------------------------------------

The first run of the trim program's ngspice reader (make trim-channel-ngspice) stopped at its
first deck on "too few nodes: xbdem demod": a command bench's netlist holds the cells its `cell`
list names and the standard cells those cells use, and the channel's top level uses four kit cells
(buf_2, inv_2, nand2_1, buf_1) that no leaf does. The bench's list in trim/channel.toml now names
them. A whole-channel reading then takes about 25 minutes from the schematics with seven at once,
so a search of both amplifiers, bisection step by bisection step, would take eight rounds; the
reader runs the two readings that can follow each reading with it, which makes five.

Channel trim on the transistors: single conversions not settled
---------------------------------------------------------------

In the run of make trim-channel-ngspice on 5583de1 (tt, schematics, 27 readings), the first and
second conversions after RST_N differ by up to 5 codes at the same trim code with no noise
(P at code 47: 12 then 7; N at code 75: 5 then 10), and the second conversions near zero are not
monotone in the code (P reads 7 codes at 47 and 8 at 49, N reads 3 at 77 and 5 at 78, and P reads
1 code at 51, 53 and 54, where the trim sweep moves 0.13 mV a code). The search landed
P on code 55 and N on 79, which by the trim sweep in reset leave 166 and -201 uV of the planted
1.234 and -2.345 mV, one code from the DC program's 54 and 80. The chop alternates within each
period, not between conversions, so it is not the cause; the slow settling of the sense amplifiers
after the release is the likely one and has not been traced. Not fixed: a reading on the
transistors would need the mean of several conversions after a longer wait, each about 67 us more
of transient. Open in signoff/pending.

Comparator clock gate not timed
-------------------------------

The comparator's clock was gated by a latch written in the controller and an AND with CLK's
inverse. Synthesis made them two separate cells, and at CLK's rise the latch's output had to move
after CLK's fall reached the AND: 0.28 ns later at the fast corner, read by hand from the routed
controller. OpenSTA timed no check there, since the gated clock reaches no register. Synthesis now
takes the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1, on CLK's inverse, whose latch
and gate are one characterised cell; simulation keeps the same latch and gate written out. OpenSTA
times the enable at the cell's GATE pin as a clock gating check: 258.8 ns of setup and 261.2 ns of
hold slack at the slow corner, 259.9 and 260.6 ns at the fast one (report_checks on the routed
controller of signoff sim signoff/readout.toml flow). The flow ends with 9.386 ns of setup and
0.141 ns of hold slack and no violation.

Reset loop margin: the reset Miller capacitor
---------------------------------------------

The third attempt on the reset follower's margin (41.6 degrees at ff_hot, 46.5 at ss_cold and
55.3 at tt with every drawn leaf extracted, after the two attempts in "Reset loop margin after
extraction" and "Reset loop and the trim DAC's wiring"). Runs of the loop bench at ff_hot with the
tia's schematic and the other leaves extracted, which read 44.6 degrees as drawn:

- The zero resistor is not the lever. At 11.25 um it read 46.0 degrees but the crossover moved from
  3.6 to 7.6 MHz, because the zero fell under the output pole and the gain flattened near 0 dB; at
  15 um it read 26.5 and at 4.5 um the loop was unstable.
- A Miller switch twice as wide read 43.8 degrees.
- The reset Miller capacitor at 8, 10 and 12 units instead of 6 read 52.3, 58.8 and 64.4 degrees:
  the zero and the crossover both move down, away from the pole of RZ with the first-stage output's
  capacitance, which the trim DAC's wiring raises.

The reset Miller capacitor is now 10 units (27 pF), two more columns in the drawing (DRC and LVS of
signoff run signoff/sense_amp.toml --only drc,lvs pass; the tia grows to 0.118 mm2). With every
drawn leaf extracted the follower reads 62.8 degrees at tt, 48.3 at ss_cold and 55.6 at ff_hot
(signoff sim signoff/readout.toml loop --corner tt,ss_cold,ff_hot); the sense loop is unchanged at
88.3 to 92.5. At ss_cold the crossover stays near 10 MHz at 6, 10 and 12 units with the tia's
schematic (9.1 MHz drawn), where RZ is high and the gain flat, so more capacitance no longer helps
there.

Feedback capacitance of the drawn tia: attempts
-----------------------------------------------

The drawn tia put 21.4 fF in parallel with Cf, read from the extracted netlist of the loop bench's
run as the capacitance from SENS to OUT (10.0 fF) and to the pseudo-resistor's inner nodes
(11.4 fF). Three attempts; each was checked by Magic DRC and netgen LVS (signoff run
signoff/sense_amp.toml --only drc,lvs) and read from the extraction of signoff sim
signoff/readout.toml loop --corner tt:

- Moving the OUT spine away from the SENS spine gained 2 fF (see "Channel gain lost in the drawn
  tia").
- The pseudo-resistor's inner nodes ran their tracks across the row's width to spines on the rail
  beside SENS's, and SENS's tracks lay between theirs. They now join at short spines just left of
  the pseudo-resistor row: 16.6 fF (10.7 to OUT, 5.9 to the inner nodes).
- SENS's tracks are now narrow and at twice the pitch, as TRIMA's and TRIMB's are: 13.4 fF (10.3 to
  OUT, 3.1 to the inner nodes).

What is left is mostly SENS to OUT at the Cf array: the fringe between the plates of the two units
outside the MIM device and their plate wiring. The block run of the model bench reads Cf as
115.0 fF at tt, and its injection gain rose from 134.25 to 136.25 LSB/fC (signoff sim
signoff/readout.toml model --corner tt --samples 0). The demodulator's Cs/Ci stays 4/6: the field
bench reads codes 250 and -255 at tt (1.4%), -14.1% at ss_cold and +13.1% at ff_hot, against
3.1%, 15.8% and 10.9% before (signoff sim signoff/readout.toml field --corner tt,ss_cold,ff_hot).
Shielding the Cf array itself is not done.

Trim step window: attempts
--------------------------

The plan holds every step within 0.105 to 0.15 mV at every corner and sample; the extracted sweep
reads 0.100 to 0.167 mV (see "Replica offset against the step window"). With the schematics at
tt, six samples, the trim DAC as built reads steps of 0.108 to 0.160 mV (signoff sim
signoff/readout.toml trimsweep --schematic --corner tt --samples 6).

- First attempt, V_unit doubled: the divider's taps two units either side of its middle (28:4:28,
  V_unit 40 mV) and 88 reference stacks instead of 44, so that the nominal step stays 0.13 mV and
  the replica's offset is half as large against V_unit. On the schematics, six samples a corner,
  the steps read 0.115 to 0.150 mV at tt, 0.113 to 0.147 at ss_cold and 0.113 to 0.157 at ff_hot,
  and the spread of the largest step fell from 0.0153 to 0.0081 mV (1 sigma) at tt. It was drawn
  (the array grew by eleven rows; DRC and LVS passed) and four extracted samples at tt read 0.118 to
  0.147 mV. It is not kept: at 40 mV the replica's tanh error is about 10% at 27 C in weak
  inversion, 8% at 85 C and 16% at -40 C (with n of about 1.3, an estimate, not simulated), where
  the plan asks for under 2% so that a trim set at 27 C holds over temperature.
  The layout and schematic went back to 29:2:29 and 44 stacks.
- A larger replica at V_unit 20 mV, by arithmetic from the kit's mismatch: the replica's 1.85 mV
  (1 sigma) at two 10/1 units a side must fall to 1 mV, 5% of V_unit, which needs 3.4 times the
  area. Seven units a side at the pair's density would draw about 61 uA of replica tail against the
  trim DAC's 25 uA. Not run.

Neither holds the window within the plan's other limits, so the row stays open; a third attempt,
for example chopping the replica's inputs and outputs so that its offset averages out in the
unit bias filter, is not designed.

Channel trim on the transistors: conversions after the release
--------------------------------------------------------------

The second attempt on the unsettled single conversions: the reader's decks for P (tt, schematics,
1.234 mV planted) with five conversions after RST_N instead of two, run by hand with ngspice.

- With the reader's largest time step of 50 ns, codes 49, 51, 53 and 55 read 9 8 8 8 8, 3 1 4 1 1,
  -1 1 0 1 1 and 0 0 0 0 0: at 51 and 53 the conversions still move by up to 3 codes after the
  second, with no trend.
- At code 53 with a largest step of 5 ns they read 3 1 0 0 0: the conversion settles within three
  conversions of the release and then holds.

- At a largest step of 5 ns, codes 54 and 55 read -3 1 -3 -3 -3 and 0 0 0 0 0.

So three causes add. The release needs about three conversions, and a 50 ns step moves single
conversions by a few codes near zero, as the comparator's deck showed before (see "Model bench:
the comparator's offset read as 29 mV"). Even settled and at 5 ns, codes 53, 54 and 55 read 0, -3
and 0, where the trim sweep moves the offset 0.13 mV (about 2.7 LSB) a code, so the channel's
conversion is not monotone near zero. That third cause is not traced. A reader that discards two
conversions, takes the mean of the next three and steps at 5 ns would remove the first two only.
It is not built: a reading would take about 85 minutes from the schematics beside eight
other runs on eight cores, against 25 minutes now, so the whole program (27 readings in 5 rounds) would
take about seven hours.

Channel trim on the transistors: a shift between the zero and the readings
--------------------------------------------------------------------------

The third attempt on landing the channel trim on the transistors. The reader discards three
conversions after RST_N and reads the fourth, every comparator decision is resolved by the
channel's fine steps, the readings step at 200 ns at most, and the program asks for its readings in
batches (the zero, the gain readings and both trims' end codes, then the three codes around each
line's crossing), so the run took 13 readings in 2 rounds and 111 minutes on 7 cores (`make
trim-channel-ngspice`, tt, schematics, run of 26a6a45). The zero read 0 codes and the gain 145.75
codes per fC (91.25 uV a code). P read 1, -1 and -2 codes at trim codes 52, 53 and 54 and landed on
52; N read 2, 1 and -1 at 78, 79 and 80 and landed on 79. The trim sweep of the same amplifier in
reset (`signoff sim signoff/readout.toml trimsweep --corner tt --schematic --samples 0`) leaves
-236 and -201 uV there, where codes 54 and 80 leave 32 and -68 uV: the limit of 150 uV is missed by
86 and 51 uV.

At each code read, the channel puts the amplifier's offset 110 to 190 uV above the plate offset in
reset (P: 145, 193 and 150 uV at codes 52 to 54; N: 153, 110 and 159 uV at 78 to 80), with the same
sign for both amplifiers, whose readings enter the program with the same sign. A single conversion
quantises to 91 uV, so some 50 uV of this is the quantisation, but not all of it: a reading with one
amplifier released sits about two codes below the zero read with SEL = 11, beyond the amplifier's
offset. Candidates are a DC level at the released amplifier's output that the demodulator's chop
does not cancel, and charge that the release leaves; neither is traced, since each diagnostic is a
whole-channel transient of about 55 minutes. Not fixed, and with three recorded attempts the row
stays in signoff/pending with its best figure.

Full-scale field step under the second stage's headroom
-------------------------------------------------------

The review's R29 case, run outside CI by `make field-range` (benches/channel_cases.toml, extracted
leaves): the field bench from -12.8 to +12.8 kV/m read out_min_mv 202.35 at tt (codes -506 and
498, run of 0a9fa5e), 212.58 at ss_cold (-441 and 434) and 191.05 at ff_hot (runs of 549d9a7),
against 311 to 320 for the +-6.4 kV/m step of the CI field bench. Cause: a positive field step
lowers each amplifier's output by C0/Cf times the field's voltage step, and the pseudo-resistor
holds that shift for seconds, so the modulation swings about a lower level; the tia was designed
to keep its second stage saturated down to 0.25 V. At ff_hot both codes clip, since that corner's
gain is 12.9 % high and 12.8 kV/m lies beyond its range, so its gain error there measures nothing;
the cases' judgement now also checks that the step's codes lie inside the range. The overload
bench (-6.4, then +25.6, then -6.4 kV/m) clipped at 511 and read the same code before and after at
every corner (-254, -223 and -293 at tt, ss_cold and ff_hot), with the output down to 158.66,
175.10 and 143.43 mV during the overload, so the channel recovers within the next conversion
(run of 549d9a7 at tt; `signoff sim benches/channel_cases.toml overload --corner ss_cold`, and
ff_hot, runs of 6725951, whose decks are the same). The overload with the other sign (+6.4, then
-25.6, then +6.4 kV/m; `tclsh tools/cases.tcl field-range 1 overload_negative_tt`, tree of 9d9db7a)
clipped at -512 and read 248 before and after it, with the outputs between 315.16 and 474.95 mV. Not fixed: the repair moves the tia's output level or its
second stage's headroom, and every extracted row must then be read again.

For scale, the second stage's device reads a saturation voltage of 137, 109 and 160 mV at tt,
ss_cold and ff_hot (schematic operating points of the tia after R27, OUT at VCM), so the lowest
outputs of the full-scale step lie 65, 104 and 31 mV above it; the step's gain at tt and ss_cold
(251.0 and 218.75 codes for 6.4 kV/m) is within 0.2 and 0.6 % of the +-6.4 kV/m step's (251.5 and
220, CI run of 549d9a7). The margin that the plan's 250 mV gives is what is missing, most at
ff_hot; the row stays open against that design point.

Two faults of the cases' own script were met on these runs: it judged the overload's distance from
the range's end, 5.7e-14 codes from the decoder's weighted sum, as not zero, and it took signoff
sim's error exit for a failed run where the field_tt row (at most 5 %) was judged at ss_cold. It
now takes a distance under half a code as clipped, and reads a run whose only error is a missed
row, printing that row; tests of both were added.

The control blocks of benches/overload.spice and benches/channel_start.spice were then run on
stand-in circuits (tests/cases/channel_codes.spice with a third VALID, and
tests/cases/channel_start_standin.spice), as the other benches' are. Codes of -3 and -2 left
channel_start's settled conversion unread: ngspice's compose took the values "-3 -2" as one
difference and made a scalar, so any start whose codes were negative would have failed. The deck
now fills the codes' vector by index. The three stopped runs of `make channel-start` had the old
deck; the overload runs above did not use compose for their codes.

The whole channel's start from a supply ramp (R30) then ran to its end at the three corners
(`make channel-start`, tree of 40f531b, with R27's tia, extracted leaves; about 115 minutes a
corner with up to seven runs on the machine). Each corner read the same code at all six
conversions of +6.4 kV/m (249 at tt, 218 at ss_cold, 286 at ff_hot), so the first conversion after
RST_N is already settled, and both sense nodes were within 0.1, 0.3 and 1.3 uV at the sixth DEMOD
rise of their level at the seventh, and within 25 uV (half an LSB at a plate) from the first DEMOD
rise after reset, 13.3 us after RST_N, the earliest instant that the deck reads. The right
codes at ss_cold show that the demodulator, whose CMFB was once seen latched at VDD there, came up
working; its CMFB node itself was not read.

Held output moving as the sample ended
--------------------------------------

The controller registered SAMPLE, DUMP and CHOP from the same next-state count, so DUMP and CHOP
moved on the very CLK edge at which SAMPLE fell (R28). The ADC's top plates then opened while the
integrator's output began to move, and only the drivers' gate delays kept the held value. DUMP and
CHOP are now registered from the present count, one CLK after SAMPLE falls and still inside the
guard. The logic bench checks that order at every period, and the planted fault chop_with_sample
(CHOP back on the next-state count) makes it fail with 67 failures (`signoff sim
signoff/readout.toml logic flow --corner tt`, run of 28b1762: 0 failures, 0 unknown outputs, setup
slack 9.385 ns, hold slack 0.155 ns, no violation).

Corner supply overridden by the benches
---------------------------------------

Every bench deck set `.param vdd=1.8` after the line in which signoff's header sets the corner's
supply, and in ngspice's hsa mode the later value wins, so the decks ran at 1.8 V at ss_cold and
ff_hot as well as at tt. A two-line deck with both lines reads 1.8 V (ngspice 45, signoff's
`.spiceinit`). The trim and model commands were not affected, because they take SIGNOFF_VDD. The
decks now take vdd from the header alone, the logic bridges of the controller take their levels
from it (they were fixed at 1.8 V), and the measurement tests give 1.8 V themselves. Every deck
figure at ss_cold and ff_hot before this change was read at 1.8 V, and so were the supply corners
of doc/crossings.rst, which was run again after the change. The CI run of 0b1b51f, at each corner's
own supply, read the noise and loop figures as before to the printed digits, the trim sweep's
within 0.01 mV of the run before, and the field gain error at ss_cold at 14.06 % against 14.1 %.

Comparator decisions resolved by breakpoints
--------------------------------------------

A StrongARM decision regenerates in well under a nanosecond, so at ngspice's usual largest step the
latch's outputs part in a single step and the decision depends on the step, not on the input (R26).
benches/comparator_steps.spice, generated by tools/comparator_steps.tcl, is a PWL source whose
corners are breakpoints 0.5 ns apart over every comparator evaluation, and whose value is 1 inside
a window so that a bench can check that each evaluation and each latch settling fell inside one.
Four faults were met on the way in the ADC bench (`signoff sim signoff/readout.toml adc`, tt,
ss_cold and ff_hot, schematics).

- With windows over the ten SAR decisions only, d_cosim reported a time reversal at the resets
  after the six flush evaluations during sampling, which voids the run. The windows now cover all
  sixteen evaluations, and each reset gets a 5 ns window too.
- A corner placed exactly on a CLK edge collided with the logic clock's own event and stopped the
  run with "Timestep too small". The corners now sit half a spacing off the edges.
- With 20 ns windows ss_cold missed 217 settlings, because the latch settles in 27.7 ns there.
  With 30 ns windows (0.25 ns apart) a mismatch sample at ss_cold, at its own 1.7 V, still missed
  17 (settling in 28.6 ns). The windows are now 40 ns long with breakpoints 0.5 ns apart, which at
  tt gave the same codes as 0.25 ns, and read no wrong decision and no missed window at tt,
  ss_cold and ff_hot with two samples each (`signoff sim signoff/readout.toml adc --corner
  tt,ss_cold,ff_hot --samples 2`, schematics, and the CI run of 0b1b51f).
- Without mismatch the comparator's offset is zero, so an input of exactly 0 LSB has no right
  answer and read -1 or 0 by the step size. The bench's small inputs lie 1/8 LSB off the quarter
  grid.

The model bench's comparator deck needed the same steps: at its 1 ns steps, 20 of 192 decisions at
0.75 V disagreed with the ramp by more than 1 mV. It now reads the offset at 0.6, 0.75 and 0.9 V
of common mode, which spread by at most 0.125 mV (one step of its ramp) over eight samples at tt,
and the model takes the value at 0.9 V.

CI time
-------

The last CI before this work took 6710 to 7624 s on 8 cores. From its run folders the trim command
bench took 401 core-minutes (39 runs of 6 to 18 minutes), inject 99 and field 97 (34 minutes a
run), the trim sweep 56 and every other bench under 30 together. Profiles with ngspice's `rusage
all` read 13,907 equations and 2.06 GB for the trim deck, about 9 s an operating point at 27 C
(3.7 s of it reordering the matrix), gmin stepping at -40 C (1178 iterations), every one of the 129
trim sweep operating points at ss_cold falling back to gmin stepping, and 11,535 equations and
24,796 steps for the field deck. The changes, each checked against the committed program or deck
(`signoff sim`, extracted leaves):

- The trim program sets all three amplifiers' codes at each operating point and reads all three
  offsets, so a run takes 12 operating points instead of 36. Codes and every offset at 27, -40 and
  85 C were the same to 0.1 uV at tt (nominal and two samples), ss_cold and ff_hot, and a run took
  2.6 to 3.6 minutes instead of 9.0 to 11.1.
- Walking the temperature to -40 and 85 C by a DC sweep in 10 C steps was slower (79 s against
  24 s for one fresh operating point at -40 C), since its steps fall back to gmin stepping as well.
  It is not used.
- The trim sweep is one DC sweep of a code source through bit decoders, each code solved from the
  one before. Its 128 points were the same as before at every corner, and it took 39 s instead of
  110 at tt and 30 instead of 90 at ff_hot. At ss_cold it still takes about 390 s, because every
  code falls back to gmin stepping even from the code before and with itl2 = 200, so the starting
  guess is not the cause there. A .nodeset for each corner cannot be told apart in a deck, since
  the header sets only the supply and temperature.
- xtrtol = 7 on the field deck stopped with a time reversal in d_cosim at the first SAR decision
  (92.19 us): ngspice backed up behind time that Icarus had already simulated. It is not used.
  With every decision resolved, xtrtol = 2 and 3 ran the field deck at tt to its end but with 104
  and 52 time reversals in d_cosim from 28.1 us on (`signoff sim` of the field deck with the option
  added, tree of 40f531b, extracted leaves), which void a run; at 3 the run took about 31 minutes
  against 40 for the deck as it is, beside six other runs, and read 249 and -253 against 249 and
  -254. Not used.
- The clean-clone CI run of 49a0d02, with nothing else on the machine, took 4571 s and 485.6
  core-minutes; its field and inject runs took 41.9 and 42.8 minutes at the longest, against 63
  to 68 in the run of 549d9a7, whose last 20 minutes three runs outside CI shared.
- A largest step of 200 ns instead of 50 ns outside the comparator windows gave the field bench the
  same codes and figures at tt (248 and -255, dc_diff_mv within 0.1%) in 13% less time. The field
  deck uses it. The inject deck then read the same codes at 200 ns as at 50 ns at tt (271 and -278,
  137.25 LSB/fC; `signoff sim signoff/readout.toml inject --corner tt`, run of 26a6a45 with the step
  changed) and uses it too, as do the channel trim's readings.
- The whole-channel rows stand first in the lock, so field and inject start with the first trim
  run, and signoff/sense_amp.toml runs beside the channel's configuration.
- The trim program's lockstep search takes each trim's next code at the crossing of the straight
  line through its range's two readings, with the Illinois rule against creeping, instead of the
  range's middle. Replayed over the 18 trim sweeps of the CI run of 0b1b51f (three corners, six
  samples each) with 41 planted offsets from -7.5 to 7.5 mV, it read at most 4 codes against
  bisection's 9 and landed on bisection's code in all 738 cases. Runs of the trim bench at tt
  (nominal and two samples), ss_cold and ff_hot (nominal) read the same codes and the same offsets
  to the printed digit as that CI run, with 4 operating points of search instead of 9; a run took
  1.5 to 2.2 minutes beside eight other simulations (`signoff sim signoff/readout.toml trim`,
  extracted leaves).
- The clean-clone CI run of 6043e8f failed: its field and inject runs at tt reached the bench's
  90-minute time-out, and those at ss_cold and ff_hot ended after 84 to 89 minutes. For its first
  hour three whole-channel runs of `make channel-start` ran beside it at the lowest priority of
  their own session group, where the CI's field runs had about two thirds of a processor each
  for the first 36 minutes; the unfinished field run at tt had used 71 processor-minutes. The
  three runs were suspended after an hour, and the CI run was stopped once its field run at tt
  had timed out. Cause: extra whole-channel runs beside CI. Fix: nothing runs beside the field
  and inject runs of a CI run. The next run, of 549d9a7, with nothing beside those runs (three
  runs of `make field-range` shared only its last 20 minutes), took 5766 s, and both
  configurations ended SIGNOFF PASS; its field and inject runs took 63 to 68 minutes, against 44
  to 47 in the CI run of 0b1b51f with the same field deck and circuits, a difference not traced.

Field run stopped at ss_cold
----------------------------

A field run at ss_cold at its own 1.7 V, with the 30 ns comparator windows 0.25 ns apart and a
50 ns largest step, stopped at 161.2 us with "Timestep too small" (trouble at the shutter's copy
source), during the sixth SAR decision of the second conversion, so code_neg was never read
(`signoff sim signoff/readout.toml field --corner ss_cold`, extracted leaves with schematics). The
cause was not traced: the window corners there lie at least 0.125 ns from the CLK source's own
breakpoints. With the 40 ns windows 0.5 ns apart and a 200 ns largest step, the same corner ran
through in the CI run of 0b1b51f (codes 217 and -223). A run that stops this way fails its rows,
so a recurrence cannot pass unseen.

Trim readings indexed after an operating point
----------------------------------------------

The first cut of the lockstep trim program read each plate as `v(sens)[last]` after `op`, and
ngspice refuses to index the single values that an operating point gives, so every real run
failed at its first reading. The fake ngspice of the trim tests ignored `let` lines, so the tests
still passed. The program reads `v(sens) - v(vcm)` directly again, and a test of a reading left at
27 C was added in place of the temperature walk's test.

Trim DAC's standing current in the first-stage sinks (R27)
----------------------------------------------------------

The trim DAC's 127 units always sink from TRIMA or TRIMB, so with the sinks at 21 units a side
the first-stage loads carried 1.30 uA a unit at tt against the second stage's 2.50, TRIMB - TRIMA
stood 43 to 60 mV apart at code 64, and the amplifier's own offset at the middle codes (the mean of
the plate offsets at codes 64 and 63 in reset, which takes out the half step) was 64.9 to 91.7 uV
over -40, 27 and 85 C at the three corners, against the plan's 50 uV (benches/sysoffset.spice on
the tree of 9d9db7a, extracted leaves). Fix: the sinks drop to 20 units a side, the middle units of
their second and fourth rows now dummies, so the trim DAC's standing current takes the place of
the unit removed and the loads carry 5.1 to 6.9 uA at the three corners (schematic operating
points, against 7.5 at the second stage's density). The own offset is now 18.0 to 31.8 uV, within
9.1 uV of its 27 C value at each corner, and TRIMB - TRIMA 8.8 to 25.5 mV (`make sysoffset`,
extracted leaves). Nineteen units a side (schematics, each corner at its own temperature) read
TRIMB - TRIMA of -18 to 1 mV but own offsets of -37 to 1 uV, a spread of 38 uV against 14 for
twenty, so twenty was kept.

The loads' higher current raised the reset follower's crossover at ss_cold from 9.1 to 10.4 MHz
and its margin fell from 48.3 to 44.8 degrees with every drawn leaf extracted (`signoff sim
signoff/readout.toml loop --corner ss_cold`), under the 45 degrees of the plan. A shorter zero
resistor is no lever: at 6 um (schematics) ss_cold read 73.6 degrees but ff_hot 30.0. The reset
Miller capacitor at 12 units instead of 10, one more column in the drawing (DRC and LVS of
`signoff run signoff/sense_amp.toml --only drc,lvs` pass; the tia grows to 0.132 mm2), reads 65.3,
45.3 and 63.1 degrees at tt, ss_cold and ff_hot, extracted; the sense loop reads 88.6 to 93.0 as
before. The input noise rose by 0.7 nV/rtHz with the loads' flicker, to 21.4, 18.7 and 23.4
(`signoff sim signoff/readout.toml noise`, extracted), and one nominal run of the trim bench at tt
read 45.9, 49.4 and 53.7 uV (offset_27c, offset_temp, offset_temp_large). The noise bench now
prints TRIMB - TRIMA (trim_diff_mv) at every corner. The sysoffset deck's control block is tested on a stand-in plate
(tests/cases/sysoffset_plate.spice) with known offsets of both signs, and a stand-in without the
load nodes must fail; the noise bench's new line has no stand-in test.
