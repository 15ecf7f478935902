* outputs converging at a known time

.param settle_out=20u kick_out=110m before_out=0.3

* difference falls linearly from 110 mV and crosses 10 mV at settle_out
boutp outp 0 v = 0.6 + v(difference) / 2
boutn outn 0 v = 0.6 - v(difference) / 2
vdifference difference 0 pwl(0 {before_out} {trel} {kick_out} {trel + 1.1 * settle_out} 0)
