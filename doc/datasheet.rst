tolfield-readout datasheet
==========================

tolfield-readout is the readout IP of an electrostatic field-meter chip, on SKY130 at 1.8 V. A
resonant MEMS shutter modulates the capacitance between the field and two sense plates in antiphase
at 15 kHz. Two matched sense amplifiers hold the plates at a virtual ground of 0.3 V, an
integrate-and-dump demodulator adds one half-period and subtracts the other, and a 10-bit SAR ADC
gives you one two's-complement code a shutter period. At typical, and with a shutter that moves each
plate's capacitance by 100 fF around its 200 fF, one code is 50 uV at a plate, or 25 V/m across the
2 um shutter gap, so full scale is +-12.8 kV/m. The scale goes with the modulation's amplitude, and
over the corners it moves by the field gain error in the table below; at ff_hot +-12.8 kV/m clips at
-512 and 511 (``make field-range``, extracted leaves, tree of 40f531b).

Any offset at a plate reads as a false field (150 uV reads as 75 V/m), so each amplifier has a 7-bit
trim DAC into its first-stage load. The DAC's unit current follows the input pair's gm through a
replica pair, so a code stays close to a fixed input voltage over process and temperature, and a
code found at 27 C holds at -40 and 85 C.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V, from 1.7 to 1.9 V
   * - IBIAS
     - input
     - 5 uA bias current into the IP
   * - VCM
     - input
     - 0.3 V, the plates' virtual ground and the shutter's potential
   * - VREF
     - input
     - 0.6 V, the ADC's full scale, the demodulator's output common mode and the trim's scale
   * - SENSP, SENSN
     - input
     - sense plates, about 4.2 pF each outside the IP
   * - TEST, INJ, VINJ
     - input
     - injection enable, tester square wave, injection level
   * - SEL1, SEL0
     - input
     - offset reading: 00 both amplifiers, 01 P alone, 10 N alone, 11 both demodulator inputs on VCM
   * - TRIMP6..0, TRIMN6..0
     - input
     - trim codes, offset binary (64 is the middle)
   * - CLK
     - input
     - 1.92 MHz, 128 times the shutter frequency
   * - DEMOD
     - input
     - demodulation reference, high while the P plate's capacitance is above C0
   * - RST_N
     - input
     - reset, active low
   * - DOUT9..0, VALID
     - output
     - two's-complement code, and one VALID pulse a shutter period

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.7 to 1.9 V
   * - temperature
     - -40 to 85 C
   * - shutter frequency
     - 15 kHz, at most 16 kHz (each half-period must last 60 CLK or more)
   * - source capacitance
     - 4.2 pF from each plate to VSS, 200 fF of shutter rest capacitance, 100 fF peak on each plate,
       in antiphase, at the shutter frequency
   * - IBIAS, VCM, VREF
     - 5 uA, 0.3 V and 0.6 V from the tester or the chip's reference

Electrical characteristics
--------------------------

The table is written by ``make datasheet`` from the values that the sign-off run leaves in
``build/signoff/readout/spec/values.csv`` and ``build/signoff/sense_amp/spec/values.csv``. The
netlist column says where each figure comes from: extracted means that the sense amplifier's drawn
leaves (tia, trim_dac, inject) and the bias block are simulated from their extracted layouts
(capacitance only); schematic means that some block of the bench, such as the demodulator or the
ADC, is a schematic; model means the real-number model. The table below was written from the
clean-clone CI run of revision 49a0d02, in which every conversion's comparator decisions were
resolved by fine time steps and every deck ran at its corner's own supply (1.7 V at ss_cold, 1.9 V
at ff_hot).

.. include:: datasheet_table.rst

Operation
---------

Each half-period starts at a DEMOD edge, which the controller synchronises in two flip-flops. After
a guard of 6 CLK, the demodulator samples the difference of the two amplifier outputs in 13 slots of
4 CLK and adds it to its integrator, with a positive sign in the half where DEMOD is high and a
negative sign in the other. The demodulator's amplifier is chopped between the two halves, so its
own offset cancels, and equal slot counts make it blind to DC at its input. At the end of the
negative half the integrator holds, the ADC samples the held output, and the integrator is dumped
at the start of the next positive half. The conversion takes the first 10 CLK of that half, and DOUT
is valid when VALID rises one CLK later. A positive field gives a positive code.

A half-period shorter than 60 CLK withholds that period's VALID rather than losing a slot.

Reset
~~~~~

Hold RST_N low for at least 100 us after VDD and VREF are valid, and after every change of a trim
code or SEL. While RST_N is low, both amplifiers are followers of their own plates and the trim bias
filter is bypassed so that it settles. After RST_N rises, the amplifiers stay in reset until the
next DEMOD edge, so that no differential charge is stored, and the first conversion covers the first
whole period that starts at a rising DEMOD edge. Discard that first code after a code or SEL change,
because a trim change of dVos moves about 62 times dVos through Cf, which the pseudo-resistor takes
seconds to remove without the reset.

Test mode and offset reading
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With TEST high, a 50 fF capacitor on each plate is switched between VCM and VINJ by the tester's
square wave INJ, in phase on the P plate and in antiphase on the N plate. A step of VINJ - VCM =
40 mV injects 2 fC, which gives about 266 codes. With TEST low both capacitors are held at VCM.

SEL picks what the demodulator reads. With SEL = 01 or 10 the other amplifier's output is replaced by
VCM, so the code reads one amplifier's offset at 100 uV a code. With SEL = 11 both demodulator inputs
are on VCM and the code is the channel's own zero, which you subtract from the other readings.

Trimming
~~~~~~~~

The trim codes are found at 27 C and kept over temperature. ``trim/trim.tcl`` searches them from DC
readings of each plate against VCM in ngspice, with the amplifiers in reset as followers of their
own plates. On a tester you read the offsets through the channel, as ``trim/channel.tcl`` does:

1. Set TEST low, SEL = 11, pulse RST_N, wait out the start-up (200 us), discard three conversions
   and average 256: this is the zero code. The amplifiers' outputs settle over the first three
   conversions after the release (the real-number model, which has no release transient, discards
   one).
2. Set TEST high, VINJ = VCM + 40 mV and then VCM - 40 mV, and read the gain in codes per fC from
   the two means (16 conversions each serve). A code with one amplifier is 100 uV x 133 / gain.
3. Set TEST low and SEL = 01, choose a code for TRIMP, pulse RST_N, wait out the start-up, discard
   three conversions and average at least 256. Subtract the zero code and scale; the channel reads an
   offset as a field of the opposite sign. Read twice, and a third time if the two disagree in
   sign. One conversion carries about 180 uV rms of noise, so fewer conversions do not resolve the
   130 uV trim step.
4. Read codes 0 and 127; then read the three codes around the crossing of the straight line
   through the nearest readings either side of zero, and repeat until two neighbouring codes read
   on either side of zero. Keep the one of them whose reading is nearer zero. Where readings can be
   taken several at once, both amplifiers' ends go with the zero and gain readings, and the
   three-code reads of both amplifiers go together.
5. Repeat with SEL = 10 for TRIMN.

``make trim-channel`` runs this program on the real-number model at typical with its noise on and
with 1.234 mV and -2.345 mV planted on the two amplifiers; ``tests/trim_channel_test.tcl`` checks
that the codes it finds leave both amplifiers within 150 uV (the model, from the block runs of
``signoff sim signoff/readout.toml model --corner tt``).

``make trim-channel-ngspice`` runs the same program on the transistors at typical, from the
schematics, with each reading a single conversion of a whole-channel transient (the transient has
no noise) and the planted offsets applied as the field electrode's voltage during each amplifier's
readings. Each reading is the fourth conversion after RST_N rises, with every comparator decision
resolved by fine time steps. Its run of 26a6a45 took 13 readings in 2 rounds, 111 minutes on seven
cores, and landed 1.234 mV on P on code 52 and -2.345 mV on N on code 79, which by the trim sweep of
the amplifier in reset leave -236 and -201 uV (schematic, tt), outside the 150 uV of offset_27c;
codes 54 and 80 would leave 32 and -68 uV. At the same codes the channel reads each amplifier 110 to
190 uV above its plate offset in reset, a shift between the SEL = 11 zero and the one-amplifier
readings that is not traced. This is open (signoff/pending); the sign-off rows' trim codes come
from the DC program above.

Main curves
-----------

The curves are drawn by ``tools/curves.tcl`` (``make datasheet``, with gnuplot) from the outputs
that the benches leave in a sign-off run; each title names the run. The trim transfer, noise and
loop curves are from ngspice with the sense amplifier's leaves extracted; the transfer and DNL are
from the real-number model, whose parameters come from block runs at the same corner.

.. figure:: datasheet_trim.png

   Trim transfer: the plate's offset against VCM over the 128 codes (trim sweep, tt sample 1).

.. figure:: datasheet_noise.png

   Input-referred noise of one sense amplifier with its 4.2 pF source, middle trim code (noise
   bench at tt).

.. figure:: datasheet_loop.png

   Sense loop gain and phase in normal operation (loop bench at tt, Tian's probe).

.. figure:: datasheet_transfer.png

   Injected transfer over 17 levels and its distance from the fitted line (model at tt).

.. figure:: datasheet_dnl.png

   ADC DNL with the kit's MIM mismatch (model at tt, sample 1).

.. figure:: sense_amp_layout.png

   The drawn core: tia, trim_dac, inject and the bias block, from ``make picture``.
