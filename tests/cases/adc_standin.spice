* ADC stand-in with known codes and timing

.param offset=0.1 gain=1 glitch=0 glitch_at=15 valid_skip=0 swing=1
.param decision=6n regeneration=2n window_lead=1n window=20n msb_step={0.3 / 1.02}
.param flush_start={tdemod + 124.75 * tclk}

* Supplies of 100 uA and 10 uA
vadc vdd_adc 0 1.8
radc vdd_adc 0 18k
vref vref 0 0.6
rref vref 0 60k

* Inputs as the bench drives them
vinput input 0 pwl(0 0
+ {tx + 0 * tperiod} -2.875      {tx + 1 * tperiod} -2.875      {tx + 1 * tperiod + 10n} -2.625
+ {tx + 2 * tperiod} -2.625      {tx + 2 * tperiod + 10n} -2.375
+ {tx + 3 * tperiod} -2.375      {tx + 3 * tperiod + 10n} -2.125
+ {tx + 4 * tperiod} -2.125      {tx + 4 * tperiod + 10n} -1.875
+ {tx + 5 * tperiod} -1.875      {tx + 5 * tperiod + 10n} -1.625
+ {tx + 6 * tperiod} -1.625      {tx + 6 * tperiod + 10n} -1.375
+ {tx + 7 * tperiod} -1.375      {tx + 7 * tperiod + 10n} -1.125
+ {tx + 8 * tperiod} -1.125      {tx + 8 * tperiod + 10n} -0.875
+ {tx + 9 * tperiod} -0.875      {tx + 9 * tperiod + 10n} -0.625
+ {tx + 10 * tperiod} -0.625     {tx + 10 * tperiod + 10n} -0.375
+ {tx + 11 * tperiod} -0.375     {tx + 11 * tperiod + 10n} -0.125
+ {tx + 12 * tperiod} -0.125     {tx + 12 * tperiod + 10n} 0.125
+ {tx + 13 * tperiod} 0.125      {tx + 13 * tperiod + 10n} 0.375
+ {tx + 14 * tperiod} 0.375      {tx + 14 * tperiod + 10n} 0.625
+ {tx + 15 * tperiod} 0.625      {tx + 15 * tperiod + 10n} 0.875
+ {tx + 16 * tperiod} 0.875      {tx + 16 * tperiod + 10n} 1.125
+ {tx + 17 * tperiod} 1.125      {tx + 17 * tperiod + 10n} 1.375
+ {tx + 18 * tperiod} 1.375      {tx + 18 * tperiod + 10n} 1.625
+ {tx + 19 * tperiod} 1.625      {tx + 19 * tperiod + 10n} 1.875
+ {tx + 20 * tperiod} 1.875      {tx + 20 * tperiod + 10n} 2.125
+ {tx + 21 * tperiod} 2.125      {tx + 21 * tperiod + 10n} 2.375
+ {tx + 22 * tperiod} 2.375      {tx + 22 * tperiod + 10n} 2.625
+ {tx + 23 * tperiod} 2.625      {tx + 23 * tperiod + 10n} 2.875
+ {tx + 24 * tperiod} 2.875      {tx + 24 * tperiod + 10n} 3.125
+ {tx + 25 * tperiod} 3.125      {tx + 25 * tperiod + 10n} 200
+ {tx + 26 * tperiod} 200        {tx + 26 * tperiod + 10n} -0.125
+ {tx + 27 * tperiod} -0.125     {tx + 27 * tperiod + 10n} -200
+ {tx + 28 * tperiod} -200       {tx + 28 * tperiod + 10n} -0.125
+ {tx + 29 * tperiod} -0.125     {tx + 29 * tperiod + 10n} 200
+ {tx + 30 * tperiod} 200        {tx + 30 * tperiod + 10n} 0.125
+ {tx + 31 * tperiod} 0.125      {tx + 31 * tperiod + 10n} -200
+ {tx + 32 * tperiod} -200       {tx + 32 * tperiod + 10n} 0.125
+ {tx + 33 * tperiod} 0.125      {tx + 33 * tperiod + 10n} 200
+ {tx + 34 * tperiod} 200        {tx + 34 * tperiod + 10n} 0.375
+ {tx + 35 * tperiod} 0.375      {tx + 35 * tperiod + 10n} -200
+ {tx + 36 * tperiod} -200       {tx + 36 * tperiod + 10n} 0.375
+ {tx + 37 * tperiod} 0.375)
rinput input 0 1meg

* Codes at VALID, one conversion off by glitch
.param glitch_time={tdemod + glitch_at * tperiod + 14 * tclk}
bcode code 0 v = floor(v(input) * {gain} + {offset}) + {glitch} * (abs(time - {glitch_time}) < {2 * tclk})
vvalid valid 0 pulse(0 1.8 {tdemod + (1 + valid_skip) * tperiod + 14 * tclk} 1n 1n {tclk} {tperiod})

* Sixteen comparator clocks a conversion, six of them while SAMPLE is high
vclock clock_all 0 pulse(0 1 {tdemod} 1n 1n {tclk / 2 - 1n} {tclk})
venable enable_src 0 pwl(0 1 {16 * tclk} 1 {16 * tclk + 1n} 0 {tperiod - 1n} 0 {tperiod} 1) r=0 td={flush_start}
benable enable 0 v = v(enable_src) * (time > {flush_start})
bcmpclk cmpclk_l 0 v = 1.8 * v(clock_all) * v(enable)
vsample sample_src 0 pwl(0 1.8 {6 * tclk} 1.8 {6 * tclk + 1n} 0 {tperiod - 1n} 0 {tperiod} 1.8)
+ r=0 td={flush_start - 0.25 * tclk}
bsample sample_l 0 v = v(sample_src) * (time > {flush_start - 0.25 * tclk})

* Latch outputs parting a fixed time after each clock
vlatch latch_all 0 pulse(0 1 {tdemod + decision} {regeneration} 1n {tclk / 2 - decision - regeneration} {tclk})
bdrive drive 0 v = {swing} * v(latch_all) * v(enable)

* Windows around every CLK fall
vsteps comparator_steps 0 pulse(0 1 {tdemod - window_lead} 0.1n 0.1n {window} {tclk})

xdut cmpclk_l drive adc_standin

.subckt adc_standin cmpclk drive
eclock clock 0 cmpclk 0 1
btop top_p 0 v = 0.6 + {msb_step} * (time > {tdemod + tperiod + 3.5 * tclk})
vtop top_n 0 0.6
xcomp drive comparator_standin
.ends adc_standin

.subckt comparator_standin drive
vlatchp latchp 0 1.8
blatchn latchn 0 v = 1.8 - 1.8 * v(drive)
.ends comparator_standin
