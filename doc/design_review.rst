Design review
=============

The plan was reviewed before design work, and the faults below were fixed in it. Each row names the
failing case, its severity, the fix, and the bench or run that covers it. Rows R11 to R13 come from a
second reading of the plan and are checked against the circuits as built. Rows R14 to R25 come from
a reading of the first transistor-level cut, netlist by netlist, and from a review of the revised
plan, and are checked against the repaired circuits. Rows R26 to R31 come from a review of the
closed channel, its benches and its CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cf built from 10 fF MIM units moves by +22.6% at the fast, low-capacitance corner, because
       the edge term of a small unit dominates, and the field gain leaves its 20% window.
     - blocks
     - Cf and Cinj share a 50 fF unit (Cf is two units, Cinj one), so the field gain moves by
       +16.8% and -13.6%.
     - field bench at every corner (row field_corners)
   * - R2
     - A trim step window of 0.095 to 0.19 mV cannot reach 6 mV in 63 steps at its low end and
       leaves no room at the MSB carry at its high end.
     - blocks
     - Step held within 0.105 to 0.15 mV at every corner and sample, with thermometer MSBs.
     - trimsweep with mismatch samples (rows trim_reach_pos, trim_reach_neg, trim_step_max,
       trim_monotonic)
   * - R3
     - A gm replica of a tenth of the input pair has an offset comparable to V_unit, so the step
       spreads over samples, and its noise reaches the input at large trims.
     - blocks
     - Replica at least 1/7 of the pair at the same current density, V_unit about 20 mV, unit bias
       filtered below 15 kHz.
     - trimsweep samples, noise bench at codes 0, 64 and 127
   * - R4
     - The offset-over-temperature budget left out the 27 C residual and failed for a sample trimmed
       near the end of its range.
     - blocks for large offsets
     - Trim tracking error held to 2%. The trim bench also records a case with 5 mV in series with
       one input.
     - trim bench (offset_temp_uv, offset_temp_large_uv recorded)
   * - R5
     - An injection scale taken from a 2/pi average reads 12% high against the sampled slots.
     - costs margin
     - Scale taken from the 13 sampled slots (sine sum about 9.76 a half), so 2 fC gives about 266
       codes.
     - field bench (field_tt), inject bench (gain rows)
   * - R6
     - A 60 dB demodulator amplifier leaks about 1% of the held charge over 26 transfers and turns
       input DC into codes.
     - costs margin
     - Amplifier gain of 75 dB or more over +-0.35 V a side, input DC within 10 mV, ADC top-plate
       parasitics within 3%.
     - intloop bench, inject bench at every corner
   * - R7
     - In reset each amplifier follows its own 5.5 pF plate and the loop had no margin.
     - costs margin
     - Reset loop compensated for 45 degrees. SEL replaces an amplifier's output with VCM at the
       demodulator instead of holding it in reset.
     - loop bench with reset (pm_reset_deg printed), startup bench
   * - R8
     - A trim or SEL change puts a 62-fold step on the output that decays over seconds and misleads
       the tester's search.
     - blocks the tester's trim
     - The tester pulses RST_N after every change, waits out the start-up, discards one conversion
       and needs two agreeing readings.
     - trim program's channel mode (trim/channel.tcl) on the model (tests/trim_channel_test.tcl)
       and on the transistors (make trim-channel-ngspice, recorded in the README; its codes sit one
       code from the DC program's, open in signoff/pending)
   * - R9
     - Leakage into the sense node (reset-switch junctions, the simulator's gmin) moves the output
       by tens to hundreds of mV.
     - blocks
     - Sense-node devices have near-zero junction bias, and gmin is 1e-15 S.
     - field bench (dc_diff_mv printed), startup row
   * - R10
     - The sequence needs 60 CLK a half-period, so a fast shutter or an early synchroniser edge
       loses a slot and leaks DC as codes.
     - costs margin
     - 13 slots after a 6-CLK guard, 60 CLK a half needed, and a short half withholds VALID.
     - field and inject benches; the logic bench holds the short-half case
   * - R11
     - The demodulator amplifier's own offset adds with one sign on all 26 transfers (27 codes for
       2 mV), reads as field and misleads the tester's trim, while every offset row still passes.
     - blocks the tester's trim
     - The amplifier's inputs and outputs are chopped between the two halves, so its offset
       cancels. SEL = 11 puts both demodulator inputs on VCM and gives the zero code to subtract.
     - demodoff bench over six mismatch samples at every corner (row demod_offset); the
       channel's zero-code reading is the trim program's channel mode's (trim/channel.tcl)
   * - R12
     - One channel conversion has about 180 uV rms of noise in an offset reading, so a tester trim
       from two agreeing readings ships parts above 150 uV. ngspice's transient is noiseless and
       cannot show it.
     - blocks the tester's trim
     - Each tester offset reading is the mean of 256 conversions or more, and the search is checked
       on the model with the estimated noise added.
     - the model bench and the trim program's channel mode on the model with its noise
       (tests/trim_channel_test.tcl)
   * - R13
     - Reset released before the filtered trim bias settles leaves part of a large trim to appear
       62-fold at the outputs, beyond the demodulator's range for seconds.
     - blocks
     - RST_N must stay low for at least 100 us after supply and VREF are valid, and the trim bias
       filter is bypassed while the amplifiers are in reset, so that it settles in that time at
       every corner.
     - startup bench with TRIMP = 127 and TRIMN = 0 and reset held 100 us after the ramps. The
       trim bias filter is bypassed while RST is high, and the controller releases the amplifiers
       at a DEMOD edge
   * - R14
     - The input pair and the gm replica were pfet_01v8_lvt, not the pfet_01v8 that the channel
       requires. A pfet_01v8 needs 1.08 V of source-gate voltage at typical and 1.20 V at ss and
       -40 C, so with its gates at 0.6 V its tail has no room at 1.7 V.
     - blocks
     - VCM moves to 0.3 V. The pair and the replica are pfet_01v8, and the demodulator takes its
       output common mode from VREF.
     - the tia and trim_dac netlists; noise bench prints tail_vsd_mv at every corner
   * - R15
     - A second stage of L = 0.5 um behind 20 um loads left the load nodes 69 to 113 mV apart at
       ff while the first-stage gain fell from 152 to 37, so the channel read 875 uV of its own
       offset at the middle codes and drifted by up to 1991 uV after trim.
     - blocks (offset over temperature)
     - Second stage at the loads' length and current density, first-stage gain of 200 or more at
       every corner and temperature.
     - trim bench (offset_temp); field bench prints offset_codes
   * - R16
     - The trim step moved by about 25% between mismatch samples (0.087 to 0.141 mV smallest step
       at tt), because the replica's differential current passed through small mirrors, and the
       carry into a 32-unit segment added its own error.
     - blocks (trim steps)
     - Replica load mirror and mirror chain sized for a step of 0.105 to 0.15 mV at 4 sigma, three
       thermometer MSBs of 16 units, unit area from the kit's mismatch.
     - trimsweep with mismatch samples
   * - R17
     - At ss_cold a segment's minimum-size steering nfet could not pass 32 units' current, its
       units dropped to 42 mV of source-drain voltage and the 63-to-64 step read -0.94 mV, also with
       the amplifier in reset. The earlier reason given for it, an inaccurate operating point, was
       wrong.
     - blocks (trim steps at ss_cold)
     - Steering switches and units sized so that every unit keeps 0.2 V or more across it on either
       side at ss_cold.
     - trimsweep at ss_cold with mismatch samples (unit_vsd_mv printed)
   * - R18
     - Noise read 33.2 nV/rtHz at ff_hot with 15 uA a side in the pair.
     - blocks (noise)
     - More current in the pair within the supply budget, noise target 17 nV/rtHz.
     - noise bench at codes 64, 0 and 127
   * - R19
     - The chopped demodulator's offset was checked only by one transient with a planted offset
       and no mismatch.
     - costs margin
     - A demodulator offset bench over mismatch samples, held to 1 LSB by a row of the project's
       own.
     - demodoff bench (row demod_offset)
   * - R20
     - The integrator loop bench opened the loop with hand-made copies of the cell's loads, which
       go stale when the cell changes.
     - costs margin
     - The loop is opened inside a test variant of the cell, which uses the cell's own devices.
     - intloop bench
   * - R21
     - With OUT at 0.3 V and swinging to 0.25 V, a second stage matched to a load at 0.5 V
       overdrive is in triode, and the gain moves by about 15% over corners.
     - blocks
     - Loads and second stage at 0.2 V overdrive or less at ff_hot.
     - field bench prints out_min_mv; gain rows; loop bench
   * - R22
     - Replica gates at 0.60 and 0.58 V leave a pfet_01v8 replica no headroom, and at ss_cold its
       current and the trim step fall to about a tenth.
     - blocks
     - Divider taps at VREF/2 + V_unit/2 and VREF/2 - V_unit/2, replica tail sized like the
       pair's.
     - trimsweep at ss_cold
   * - R23
     - At 60 uA a side the pair either grows to about 2.5 pF of input capacitance or leaves the tail
       0.11 to 0.17 V at ss_cold.
     - costs margin
     - Pair units, density and input capacitance chosen together; the tail keeps 0.1 V or more at
       ss_cold.
     - noise bench (tail_vsd_mv)
   * - R24
     - A second stage matched to a 20 um load puts about 15 pF on the first-stage output, and the
       reset follower then crosses near 5 MHz with under 15 degrees of margin.
     - costs margin
     - Loads and second stage 2 to 4 um long; the reset compensation counts the second stage's
       input capacitance.
     - loop bench (pm_reset_deg)
   * - R25
     - A replica of 1/7 of the pair at its density draws about 17 uA, so 10 uA a trim DAC was short.
     - costs margin
     - 25 uA a trim DAC, 585 uA for the channel.
     - field bench (idd)
   * - R26
     - A StrongARM decision regenerates in well under a nanosecond, far shorter than the
       transient's largest step, so ngspice made wrong, repeatable decisions on inputs of a few
       millivolts, and conversions near zero were wrong by 1 to 3 codes.
     - blocks
     - Every bench that converts includes fine steps over each comparator evaluation, generated
       by tools/comparator_steps.tcl. The circuit is unchanged.
     - adc bench at three corners with two mismatch samples each (wrong_decisions,
       nonmonotone_steps and windows_missed all 0), field and inject re-read (CI runs of 0b1b51f,
       549d9a7 and 49a0d02);
       +-50 and +-200 V/m at tt (README, "Results")
   * - R27
     - The trim DAC's standing current flows in the first-stage sinks, so the loads no longer
       match the second stage and the untrimmed channel carries a systematic offset.
     - costs margin
     - The first-stage sinks drop from 21 to 20 units a side, so the DAC's standing current takes
       the unit's place and the loads carry 5.1 to 6.9 uA against the second stage's 7.5; the
       reset Miller capacitor grows from 10 to 12 units to keep the reset follower at 45 degrees
       at ss_cold.
     - `make sysoffset` (own offset at the middle codes 18.0 to 31.8 uV over three corners and
       -40 to 85 C, 64.9 to 91.7 before; TRIMB - TRIMA 8.8 to 25.5 mV); the noise bench prints
       trim_diff_mv at every corner (8.8 to 25.5 mV), and the field bench's offset_codes fell
       from -3.5, -3 and -5 to -2.5, -2 and -3 codes at tt, ss_cold and ff_hot (CI run of
       49a0d02); design notes, "Trim DAC's standing current in the first-stage sinks (R27)"
   * - R28
     - DUMP and CHOP moved on the same CLK edge at which the ADC's sample ended, so only gate
       delays kept the held output still while the top plates opened.
     - costs margin
     - DUMP and CHOP move one CLK after SAMPLE falls, inside the guard.
     - logic bench (order check) and planted fault chop_with_sample (CI runs of 0b1b51f, 549d9a7
       and 49a0d02)
   * - R29
     - A field step from -FS to +FS lowers each amplifier's output by about 89 mV, to about 0.19 V
       with the modulation, so the second stage has no margin at full scale.
     - costs margin
     - The field bench also steps from -FS to +FS and holds out_min_mv, and an overload case shows
       the code clipping and recovering.
     - not met, listed in signoff/pending; built outside CI as `make field-range` (the field deck
       from -12.8 to +12.8 kV/m and benches/overload.spice). The step read out_min_mv 202.35 at
       tt (run of 0a9fa5e), 212.58 at ss_cold and 191.05 at ff_hot (runs of 549d9a7), under the
       tia's 250 mV design point; the overload clipped at 511 and read the same code before and
       after it at every corner (runs of 549d9a7 and 6725951), and the other sign at tt clipped at
       -512 and read 248 before and after it (tree of 9d9db7a). These runs are of the tia before
       R27; after it, at tt, the step read out_min_mv 202.25 and the overload clipped and
       returned to -253, and the step read out_min_mv 212.53 at ss_cold and 190.89 at ff_hot
       (tree of 40f531b). The headroom is not repaired.
   * - R30
     - The start-up bench starts the sense amplifiers alone, so the demodulator's and the ADC's own
       start-up from a supply ramp is not simulated.
     - costs margin
     - Start the whole channel from a supply ramp at every corner and settle to a fraction of an
       LSB.
     - `make channel-start` outside CI (benches/channel_start.spice at three corners, tree of
       40f531b, extracted leaves): the same code from the first conversion on (249, 218 and 286
       at tt, ss_cold and ff_hot), and both plates within 25 uV of their final level from the
       first DEMOD rise after reset, 13.3 us after RST_N
   * - R31
     - CI took 6710 to 7624 s on 8 cores against the 7200 s landing limit, most of it in the trim
       command bench (401 core-minutes) and the two whole-channel transients.
     - blocks
     - The trim program searches the three amplifiers in lockstep, each next code at the crossing
       of the line through its range's readings, the trim sweep is one DC sweep, the inject deck
       steps at 200 ns at most outside the comparator windows, the whole-channel rows start first,
       and signoff/sense_amp.toml runs beside the channel's configuration. Nothing is eased.
     - README table of runs, minutes and core-minutes from the CI run of 49a0d02 (4571 s, 485.6
       core-minutes, not yet the 30-minute aim; listed in signoff/pending)
