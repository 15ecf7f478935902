* loop of known gain

* normal loop, and the loop that reset_on = 1 selects
.param gain=1000 pole_1=100 pole_2=1e12 pole_3=1e12 pole_4=1e12 pole_5=1e12
.param lead_zero=1e12 lead_pole=1e13
.param reset_gain=1000 reset_pole_1=100 reset_pole_2=1e12 reset_pole_3=1e12 reset_pole_4=1e12 reset_pole_5=1e12
.param reset_lead_zero=1e12 reset_lead_pole=1e13
.param r_return=1k r_load=3k

.param gain_now={reset_on ? reset_gain : gain}
.param pole_1_now={reset_on ? reset_pole_1 : pole_1}
.param pole_2_now={reset_on ? reset_pole_2 : pole_2}
.param pole_3_now={reset_on ? reset_pole_3 : pole_3}
.param pole_4_now={reset_on ? reset_pole_4 : pole_4}
.param pole_5_now={reset_on ? reset_pole_5 : pole_5}
.param zero_now={reset_on ? reset_lead_zero : lead_zero}
.param lead_now={reset_on ? reset_lead_pole : lead_pole}

* one real pole behind a buffer
.subckt pole_stage in out freq=1
r in mid 1k
c mid 0 {1 / (6.283185307179586 * 1k * freq)}
e out 0 mid 0 1
.ends pole_stage

* lead network, its loss made up in the buffer
.subckt lead_stage in out zero=1 pole=10
r1 in mid 1k
c1 in mid {1 / (6.283185307179586 * 1k * zero)}
r2 mid 0 {1k * zero / (pole - zero)}
e out 0 mid 0 {pole / zero}
.ends lead_stage

* probe: GATE is the amplifier side, SENS the returning side
vprobe gate sens dc 0 ac 0
iprobe 0 sens dc 0 ac 0
rload gate 0 {r_load}

* inverting gain, five poles and three leads, then the return resistance
egain s0 0 gate 0 {-gain_now}
xpole1 s0 s1 pole_stage freq={pole_1_now}
xpole2 s1 s2 pole_stage freq={pole_2_now}
xpole3 s2 s3 pole_stage freq={pole_3_now}
xpole4 s3 s4 pole_stage freq={pole_4_now}
xpole5 s4 s5 pole_stage freq={pole_5_now}
xlead1 s5 s6 lead_stage zero={zero_now} pole={lead_now}
xlead2 s6 s7 lead_stage zero={zero_now} pole={lead_now}
xlead3 s7 s8 lead_stage zero={zero_now} pole={lead_now}
rreturn s8 sens {r_return}
