* channel bench

.include benches/channel_fixture.spice

* Hold the step fine over every SAR decision. Without it ngspice steps across the comparator's
* regeneration and decides wrongly, and repeatably, on inputs of a few millivolts.
.include benches/comparator_steps.spice

* Field electrode: +field for the first period, -field from the next DEMOD rise
vfld fld_src 0 pwl(0 {vcm + vf} {tswap} {vcm + vf} {tswap + 100n} {vcm - vf})
vinj vinj_src 0 pwl(0 {vcm + vinj_step} {tswap} {vcm + vinj_step} {tswap + 100n} {vcm - vinj_step})
