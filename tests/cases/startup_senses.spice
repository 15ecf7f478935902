* sense nodes settling at known times

* times after the release at trel
.param settle_p=50u settle_n=30u
.param glitch_start=100u glitch_width=40u glitch_height=0
.param final_p=0.3 final_n=0.283 kick_sense=11m at_final=0

* each node falls linearly from 11 mV off and crosses 1 mV at its settle time
vsensp sensp 0 pwl(0 {final_p * at_final} {trel - 1u} {final_p * at_final} {trel} {final_p + kick_sense}
+ {trel + 1.1 * settle_p} {final_p})
vsensn sensn_ramp 0 pwl(0 {final_n * at_final} {trel - 1u} {final_n * at_final} {trel} {final_n - kick_sense}
+ {trel + 1.1 * settle_n} {final_n})

* triangular glitch on SENSN, more than 1 mV off over its middle half
vglitch sensn sensn_ramp pwl(0 0 {trel + glitch_start} 0 {trel + glitch_start + glitch_width / 2} {glitch_height}
+ {trel + glitch_start + glitch_width} 0)
rsensp sensp 0 1meg
rsensn sensn 0 1meg

* nets that the bench saves
vrst rst 0 pwl(0 {vdd} {trel} {vdd} {trel + 2n} 0)
.subckt trim_bias
vpg pg 0 1
.ends trim_bias
.subckt core
xtrim trim_bias
.ends core
.subckt amp
xcore core
.ends amp
xampp amp
xampn amp
