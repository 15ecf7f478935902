# tolfield-readout

tolfield-readout is the readout of an electrostatic field-meter chip, built as analog IP on SKY130 at
1.8 V (1.7 to 1.9 V, -40 to 85 C). A resonant MEMS shutter modulates the capacitance between the
field and two sense plates in antiphase at 15 kHz. Two matched sense amplifiers hold the plates at
virtual ground, an integrate-and-dump demodulator adds one half-period and subtracts the other, and a
10-bit SAR ADC gives one two's-complement code a shutter period. At typical, and with a shutter that
moves each plate's capacitance by 100 fF around its 200 fF, one code is 50 uV at a sense plate, or
25 V/m across the 2 um shutter gap, so full scale is +-12.8 kV/m. The scale goes with the
modulation's amplitude, and over the corners it moves by the field gain error in the table below; at
ff_hot +-12.8 kV/m clips at -512 and 511 (`make field-range`, extracted leaves, tree of 40f531b).
Any offset at a plate reads as a false field, so each amplifier has a 7-bit trim DAC whose unit
current follows the input pair's gm (a replica pair driven by a fixed fraction of VREF), so that each
trim code stays close to a fixed input voltage over temperature and process.

```
 shutter (bench)        sense_amp x2                       demod               sar_adc
 FLD --Cp(t)--SENSP--[tia]--OUTP--+                     +------------+      +-----------+
              ^  |     ^ [trim_dac]<-TRIMP[6:0]         |  commutate |      | cap DAC   |
        [inject] |     |                                |  Cs -> Ci  |-OUTP-| StrongARM |--> ctrl
 FLD --Cn(t)--SENSN--[tia]--OUTN--+-------------------->|  hold/dump |-OUTN-|           |
              ^        ^ [trim_dac]<-TRIMN[6:0]         +------------+      +-----------+
        [inject]  TEST INJ VINJ          bias <- IBIAS        ^ phases, SEL       ^ bits
                                          readout_ctrl (SystemVerilog) <- CLK DEMOD RST_N SEL -> DOUT VALID
```

## Results

The channel's rows are judged by `signoff run signoff/readout.toml`, which simulates the tia, the
trim DAC, inject and the bias block from their extracted layouts (capacitance only) and the
demodulator and ADC from their schematics. The figures below come from the clean-clone CI run of
revision 49a0d02 (`bash .ci/run`, both configurations), except the rows that name another run. In
that run every conversion's comparator decisions were resolved by fine time steps, and every deck
ran at its corner's own supply (1.7 V at ss_cold, 1.9 V at ff_hot). E marks every drawn leaf
extracted, S schematics, M the real-number model (its parameters from block runs at the corner).
Rows with mismatch give the worst of all their samples. Open items are listed in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | netlist and run |
|---|---|---|---|---|---|
| offset after trim at 27 C | <= 150 uV | 69.5 | 67.9 | 69.6 | E, 12 samples a corner, CI run |
| offset at -40 and 85 C, 27 C code kept | <= 400 uV (250 stretch) | 80.6 | 91.7 | 75.2 | E, 12 samples a corner, CI run |
| the same, 5 mV in series with one input (recorded) | | 101.6 | 149.1 | 106.3 | E, CI run of revision 259ba51, before the tia's reset Miller capacitor and SENS tracks changed |
| trim reach below the middle | <= -6 mV | -7.09 | -6.96 | -7.17 | E, 6 samples a corner, CI run |
| trim reach above the middle | >= 6 mV | 6.96 | 6.84 | 7.04 | E, same runs |
| largest trim step | <= 0.2 mV | 0.156 | 0.154 | 0.157 | E, same runs |
| smallest trim step | >= 0 mV | 0.103 | 0.101 | 0.104 | E, same runs |
| largest trim step, sense amplifier alone, no mismatch | <= 0.2 mV | 0.134 | 0.132 | 0.135 | E, CI run of signoff/sense_amp.toml |
| input noise at 15 kHz | <= 30 nV/rtHz (15 stretch) | 21.4 | 18.7 | 23.4 | E, CI run |
| sense loop phase margin | >= 55 deg | 90.2 | 93.0 | 88.6 | E, with the demodulator's schematic as its load (so signoff names it schematic), CI run |
| reset loop phase margin (printed) | 45 deg | 65.3 | 45.3 | 63.1 | E, CI run, with the reset Miller capacitor at 12 units (R27) |
| DC path corner | <= 50 Hz | 0.076 | 0.0025 | 32.2 | E, CI run |
| start-up after reset | <= 200 us | 0.0001 | 0.0001 | 0.0001 | E with S, CI run: the nodes are within 1 mV at the release, since the trim bias settles during reset |
| integrator loop phase margin | >= 55 deg | 67.3 | 68.1 | 66.0 | S, CI run |
| demodulator held offset (the project's own row) | <= 1 LSB | 0.24 | 0.34 | 0.27 | S, 6 samples a corner, CI run |
| ADC wrong conversions near zero and after +-200 LSB (the project's own row) | 0 | 0 | 0 | 0 | S, 2 samples a corner, 37 conversions each, CI run |
| ADC steps down in a quarter-LSB sweep (the project's own row) | 0 | 0 | 0 | 0 | S, same runs |
| field gain error (+-6.4 kV/m) | <= 5 % at tt, <= 20 % | 1.76 | 14.1 | 12.9 | E with S, codes 249 / -254, 218 / -222 and 286 / -292, CI run |
| field offset at the middle trim codes (printed) | | -2.5 | -2 | -3 | E with S, same runs, in codes |
| supply current, converting | <= 0.75 mA | 0.471 | 0.459 | 0.479 | E with S, same runs (the row judges tt) |
| injection gain | 65 to 200 LSB/fC | 137.25 | 138.25 | 136.5 | E with S, CI run |
| model: injection gain | recorded; within 2 % of the transistors' | 136.5 | 137 | 135.25 | M, CI run |
| model: INL over 17 injection levels | <= 2 LSB | 0.49 | 0.50 | 0.47 | M, CI run |
| model: field resolution in 100 Hz (an estimate from .noise) | recorded | 3.97 | 3.87 | 4.13 | M, CI run |
| model: ADC DNL with the kit's MIM mismatch | recorded | 0.084 | | | M, 8 samples at tt, CI run |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | model at nominal values in Icarus, CI run |
| setup and hold slack, routing violations | >= 0 ns, >= 0 ns, 0 | 9.385, 0.155, 0 | | | stock OpenROAD flow, slow and fast Liberty, CI run |

The model's gain is within 0.55 % (tt), 0.90 % (ss_cold) and 0.92 % (ff_hot) of the transistors'
injection gain in the rows above. Small fields at tt read exactly on either side of the channel's
offset of -3.5 codes: +-200 V/m as 5 and -11 codes, +-50 V/m as -1 and -5 (`signoff sim
signoff/readout.toml field --corner tt --at field=200`, and `field=50`, run of the tree that became
b8655b1, with 20 ns comparator windows). Before the decisions were resolved, a review run read +-50 V/m as
-3 and -3. The gm-tracking trim held a 5 mV offset in series with one input to 149 uV or less over -40 to
85 C (CI run of 259ba51), against 400 uV.

The tester's trim through the channel, on the model at typical with its noise on, lands planted
offsets of 1.234, -2.345, -3.1 and 0.77 mV within 60 uV (`tests/trim_channel_test.tcl`, run by
`make test`). On the transistors (`make trim-channel-ngspice`: `signoff sim trim/channel.toml
trim_channel --corner tt --schematic`, run of 26a6a45), with three conversions discarded after
RST_N, every comparator decision resolved and the readings in batches, the program took 13 readings
in 2 rounds, 111 minutes on 7 cores. It landed the 1.234 mV planted on P on code 52 and the
-2.345 mV planted on N on code 79, which by the trim sweep of the amplifier in reset leave -236 and
-201 uV, against 150 uV; codes 54 and 80 would leave 32 and -68 uV. At the same codes the channel
reads each amplifier 110 to 190 uV above its plate offset in reset, a shift between the SEL = 11
zero and the one-amplifier readings whose cause is not traced. After three recorded attempts (the
first, run of 5583de1, left 166 and -201 uV) the case stays open in `signoff/pending`.

The review's whole-channel cases R29 (the field from -12.8 to +12.8 kV/m, and an overload beyond
full scale and back) and R30 (the whole channel from a supply ramp) are built as runs outside CI,
`make field-range` and `make channel-start` (extracted leaves). The full-scale step took the lowest
amplifier output to 202.35 mV at tt (codes -506 and 498; `signoff sim signoff/readout.toml field
--corner tt --at field=-12800`, run of 0a9fa5e), 212.58 mV at ss_cold (-441 and 434) and 191.05 mV
at ff_hot, where both codes clip at -512 and 511 because that corner's gain is 12.9 % high (runs
of 549d9a7): under the tia's 250 mV design point at every corner, so R29's headroom is not met.
The overload (-6.4, then +25.6, then -6.4 kV/m) clipped at 511 and read the same code before and
after it at every corner (-254 at tt, -223 at ss_cold, -293 at ff_hot), with the output down to
158.66, 175.10 and 143.43 mV while it lasted (run of 549d9a7 at tt, of 6725951 with the same
decks at ss_cold and ff_hot); the other sign at tt clipped at -512 and read 248 before and after
it (tree of 9d9db7a). These runs are of the tia before R27 below. After it, at tt only, the
full-scale step read -505 and 499 with the lowest output at 202.25 mV, and the overload clipped at
511 and read -253 before and after it, the output down to 158.62 mV (`tclsh tools/cases.tcl
field-range 2 step_tt overload_tt`, tree of 40f531b); the step at ss_cold read -441 and 434 with
212.53 mV, and at ff_hot -512 and 511 (clipped) with 190.89 mV (same tree); the overloads at
ss_cold and ff_hot were not run to their end after R27. R29
stays in `signoff/pending`.

The whole channel's start from a supply ramp (R30; `make channel-start`, tree of 40f531b, extracted
leaves) read the same code at all six conversions of +6.4 kV/m at every corner (249 at tt, 218 at
ss_cold, 286 at ff_hot), with both sense nodes within 25 uV of their final level from the first
DEMOD rise after reset, 13.3 us after RST_N.

R27 is built: the first-stage sinks are 20 units a side, so the trim DAC's standing current no
longer comes out of the loads, and the reset Miller capacitor is 12 units. The amplifier's own
offset at the middle trim codes is 18.0 to 31.8 uV at three corners and -40, 27 and 85 C, against
64.9 to 91.7 uV before, and TRIMB - TRIMA 8.8 to 25.5 mV (`make sysoffset`, extracted leaves; the
noise bench prints TRIMB - TRIMA as trim_diff_mv).

The four planted faults of the channel's configuration were caught in the CI run (wide_reset_switch
by dcpath_corner, lost_slot and chop_with_sample by logic_bench, short_msb by model_inl), and the
layout fault of signoff/sense_amp.toml by its LVS. Both configurations ended SIGNOFF PASS.

### Run time

The CI run of revision 49a0d02 took 4571 s (76 minutes) on 8 cores, against the 30-minute aim:
the channel's configuration on 7 cores, with signoff/sense_amp.toml beside it on one, and nothing
else on the machine. The table is `make minutes` on that run's folders: each bench's runs, its
longest run and its core-minutes (the sum of its runs' minutes, with 7 or 8 runs sharing the
machine). On 2 cores the same work would take about four hours.

| configuration | bench | runs | longest run, minutes | core-minutes |
|---|---|---|---|---|
| readout | inject | 3 | 42.8 | 124.8 |
| readout | field | 3 | 41.9 | 119.8 |
| readout | trim | 39 | 4.3 | 80.7 |
| readout | adc | 6 | 10.1 | 59.7 |
| readout | trimsweep | 18 | 7.9 | 54.9 |
| readout | model | 11 | 2.8 | 15.1 |
| readout | demodoff | 18 | 0.4 | 6.1 |
| readout | startup | 3 | 2.5 | 4.6 |
| readout | flow | 1 | 2.0 | 2.0 |
| readout | loop | 3 | 0.3 | 0.8 |
| readout | noise | 3 | 0.2 | 0.5 |
| readout | dcpath | 3 | 0.1 | 0.2 |
| readout | intloop | 3 | 0.0 | 0.1 |
| readout | logic | 1 | 0.0 | 0.0 |
| sense_amp | trimsweep | 3 | 7.5 | 16.4 |
| all | | | | 485.6 |

The field and inject runs start first and hold six of the seven slots for 42 to 43 minutes, and
set the run's length. In the CI run of 549d9a7 (5766 s, 649.0 core-minutes) the same decks' runs
took 63 to 68 minutes, when three whole-channel runs outside CI had shared its last 20 minutes and
the run before it had been stopped with three such runs beside it; in the CI run of 0b1b51f they
took 44 and 47. The trim command bench took 401 core-minutes before the lockstep search, 157 with
it and 81 to 103 with the search by the line's crossing. The design notes ("CI time") give what
was tried on the whole-channel transients.

The crossings of the specification's ranges are recorded in `doc/crossings.rst`, the failures met
on the way, with their causes and fixes, in `doc/design_notes.rst`, and the user guide is
`doc/datasheet.rst`.

## Using it

You need the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice with d_cosim and Icarus
support, xschem, Icarus Verilog, Magic, netgen, KLayout, Tcl, and `signoff`, the project's sign-off
tool. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | builds the netlists, the layout and the controller, then converts +6.4 and -6.4 kV/m on the whole channel at typical and prints both codes |
| `make layout` | draws the sense amplifier's leaves (tia, trim_dac, inject) and the bias block in Magic into `build/layout` |
| `make test` | builds everything and runs `tests/run.tcl`: the code decoder, the whole-channel cases' reading and judgement, the trim program and its channel mode (on a stand-in channel and on the model with planted offsets), and the figures of the bench decks, whose own control blocks are run on stand-in circuits from `tests/cases` with known answers |
| `make check` | builds everything, runs the project's tests, runs `signoff run` on `signoff/readout.toml` on 7 cores with `signoff/sense_amp.toml` beside it on one (for memory), then prints each bench's minutes and `signoff/pending` |
| `make minutes` | prints each bench's runs, longest run and core-minutes from the last sign-off of both configurations (`tools/minutes.tcl`) |
| `make crossings` | runs each block's shortest bench and the trim sweep at the crossings outside CI and writes `doc/crossings.rst` (about half an hour on 2 cores) |
| `make picture` | renders the drawn core into `doc/sense_amp_layout.png` |
| `make logic` | runs the controller and the model through the logic bench in Icarus and prints its failures and unknown outputs after reset |
| `make trim-channel` | runs the tester's trim through the channel (SEL, zero at SEL = 11, gain from injection, RST_N after every code, 256 conversions a reading) on the real-number model at typical with its noise on, with 1.234 mV and -2.345 mV planted on the two amplifiers (about half a minute) |
| `make trim-channel-ngspice` | runs the same trim program on the transistors in ngspice at typical from the schematics (`trim/channel.toml`), each reading a whole-channel transient of three discarded conversions and a fourth that is read, with resolved comparator decisions, the planted offsets applied as the field electrode's voltage during each amplifier's readings; up to seven readings at once: the zero, the two gain readings and both trims' end codes, then the three codes around each line's crossing, and more rounds only where a trim bows (about 75 minutes a round); finished readings are kept by their deck in `build/trim_channel_cache` |
| `make field-range` | runs the whole channel outside CI (`benches/channel_cases.toml`, `tools/cases.tcl`, seven at once, extracted leaves): the field bench stepping from -12.8 to +12.8 kV/m and the overload bench (-6.4 kV/m, then +25.6 kV/m beyond full scale, then -6.4 again) at three corners, with the other sign at tt, and prints each case's figures and judgement into `build/cases/field-range/summary.txt` |
| `make channel-start` | starts the whole channel from a supply ramp at three corners and converts a constant field six times (`benches/channel_start.spice`), and prints the codes, the first settled conversion and the sense nodes' settling against half an LSB at a plate into `build/cases/channel-start/summary.txt` |
| `make sysoffset` | reads the sense amplifier's own systematic offset at the middle trim codes (the mean of the plate offsets at codes 64 and 63 in reset) and TRIMB - TRIMA at three corners and -40, 27 and 85 C (`benches/sysoffset.spice`, extracted leaves, under a minute) |
| `make datasheet` | writes the datasheet's table from the last sign-off run's values |
| `make flow` | runs the controller through the kit's stock OpenROAD flow in `build/flow` (about 2 minutes on 2 cores) and prints its worst setup slack at the slow corner, its worst hold slack and its routing and antenna violations |

CI runs `bash .ci/run`, which checks the tools and calls `make check`. A test case that fails stays in
and is listed again under `misses:` at the end of `make test`.

## Layout

The sense amplifier's three leaves and the bias block are drawn by one Magic Tcl script,
`layout/sense_amp.tcl`, from the kit's device generators and, in the trim DAC's decoder, the kit's
standard cells. `signoff/sense_amp.toml` checks them with the kit's KLayout DRC deck, Magic's full
rules and netgen's LVS, and holds the trim sweep's largest step on the four leaves extracted.

![drawn core: tia, trim_dac, inject and bias](doc/sense_amp_layout.png)

| leaf | matching as drawn |
|---|---|
| tia | input pair in two ABBA rows of 14 with dummies at the row ends and a VSS guard ring; loads and second stage interdigitated with dummies; cascodes and sinks mirrored about the pair's axis; Cf's two units in a 4 x 3 array of dummy units tied to VSS; reset switch in a deep n-well with its p-well on OUT; pseudo-resistor in its own n-well on OUT |
| trim_dac | 127 unit stacks and 44 reference stacks in one array with a ring of dummies, every segment and binary bit point-symmetric about the centre except the one-unit bit; replica pair as a common-centroid quad; the 60 divider units in one row with end dummies |
| inject | Cinj in the middle of a 3 x 3 array of dummy units tied to VSS |
| bias | the nfet mirror's ten 4/16 units in one row, the copies in mirror order about the row's centre with a dummy at each end; the demodulator's pfet mirror with its diode between the two outputs and dummies at the ends |

Cf and Cinj are in two arrays, one in each leaf, because sense_amp stays a SPICE level above the
leaves. Both arrays use the same 50 fF unit with dummies on every side. The drawing is not
compacted. There are no dummy rows above and below the input pair, and the tail units sit beside
the pair rather than around it.

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V, from 1.7 to 1.9 V |
| IBIAS | input | 5 uA bias current into the IP |
| VCM | input | 0.3 V, the plates' virtual ground and the shutter's potential |
| VREF | input | 0.6 V, ADC full scale, the demodulator's output common mode and trim scaling |
| SENSP, SENSN | input | sense plates, about 4.2 pF each outside the IP |
| TEST, INJ, VINJ | input | injection enable, tester square wave, injection level |
| SEL1, SEL0 | input | offset reading: 00 both amplifiers, 01 P alone, 10 N alone, 11 both demodulator inputs on VCM |
| TRIMP6..0, TRIMN6..0 | input | trim codes, offset binary (64 is the middle) |
| CLK | input | 1.92 MHz, 128 times the shutter frequency |
| DEMOD | input | demodulation reference, high while C_P is above C0 |
| RST_N | input | reset, active low |
| DOUT9..0, VALID | output | two's-complement code and one VALID pulse a shutter period |

## Operation

Each half-period starts at a DEMOD edge, which the controller synchronises in two flip-flops. After
a guard of 6 CLK, the demodulator samples the difference of the two amplifier outputs in 13 slots of
4 CLK and adds it to its integrator, with a positive sign in the half where DEMOD is high and a
negative sign in the other. The demodulator's amplifier is chopped between the two halves, so its
own offset cancels, and equal slot counts make it blind to DC at its input. At the end of the
negative half the integrator holds, the ADC samples the held output on its capacitor DAC, and the
integrator is dumped at the start of the next positive half. The SAR conversion takes the first 10
CLK of that half, and DOUT is valid when VALID rises one CLK later. A half-period shorter than
60 CLK withholds that period's VALID.

A positive field gives a positive code. One code is 25 V/m (50 uV at a plate), and 2 fC injected
with TEST high gives about 266 codes.

Hold RST_N low for at least 100 us after VDD and VREF are valid, and after every change of a trim
code or SEL. While RST_N is low, both amplifiers are in reset and the trim bias filter is bypassed
so that it settles. After RST_N rises, the amplifiers stay in reset until the next DEMOD edge, so
that no differential charge is stored, and the first conversion covers the first whole period that
starts at a rising DEMOD edge.

Each amplifier's offset is nulled by its 7-bit trim code. On a tester, the trim is run through
the channel: SEL picks one amplifier with the injection off, the code at SEL = 11 is the zero that
is subtracted, the gain comes from an injected conversion, and RST_N is pulsed after every code or
SEL change. Discard the first three conversions after RST_N rises, because the amplifiers' outputs
settle over them, and take each offset reading as the mean of at least 256 conversions, because one
conversion carries about 180 uV rms of noise. `trim/channel.tcl` is that program (`make
trim-channel` runs it on the model, `make trim-channel-ngspice` on the transistors). For the sign-off
rows, `trim/trim.tcl` finds the codes from DC readings of each plate against VCM in ngspice, with
the amplifiers in reset as followers of their own plates, at 27 C, and reads the offsets at -40 and
85 C with the codes kept.
