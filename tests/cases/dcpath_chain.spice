* high-pass of known corner

.param high_pass_1=20 high_pass_2=1e-9 low_pass=1e12
.param lag_pole=1e12 lag_zero=2e12 lead_zero=1e12 lead_pole=2e12

* one high-pass pole behind a buffer
.subckt high_pass_stage in out freq=1
c in mid {1 / (6.283185307179586 * 1k * freq)}
r mid 0 1k
e out 0 mid 0 1
.ends high_pass_stage

.subckt low_pass_stage in out freq=1
r in mid 1k
c mid 0 {1 / (6.283185307179586 * 1k * freq)}
e out 0 mid 0 1
.ends low_pass_stage

* lag network, pole below its zero
.subckt lag_stage in out pole=1 zero=2
r1 in mid {1k * (zero / pole - 1)}
r2 mid bottom 1k
c bottom 0 {1 / (6.283185307179586 * 1k * zero)}
e out 0 mid 0 1
.ends lag_stage

* lead network, its loss made up in the buffer
.subckt lead_stage in out zero=1 pole=2
r1 in mid 1k
c1 in mid {1 / (6.283185307179586 * 1k * zero)}
r2 mid 0 {1k * zero / (pole - zero)}
e out 0 mid 0 {pole / zero}
.ends lead_stage

vin in 0 dc 0 ac 1
xhigh1 in s1 high_pass_stage freq={high_pass_1}
xhigh2 s1 s2 high_pass_stage freq={high_pass_2}
xlow s2 s3 low_pass_stage freq={low_pass}
xlag s3 s4 lag_stage pole={lag_pole} zero={lag_zero}
xlead s4 out lead_stage zero={lead_zero} pole={lead_pole}
rout out 0 1meg
