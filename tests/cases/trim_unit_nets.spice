* trim DAC unit drains

.param vsd_rest=0.5
.param dip_net_1=0 dip_code_1=0 dip_vsd_1=0.5
.param dip_net_2=0 dip_code_2=0 dip_vsd_2=0.5

* one drain, pulled down at the codes of its dips
.subckt unit_drain code drain index=0
bdrain drain 0 v = {vsd_rest}
+ - {(vsd_rest - dip_vsd_1) * (index == dip_net_1)} * u(0.5 - abs(v(code) - {dip_code_1}))
+ - {(vsd_rest - dip_vsd_2) * (index == dip_net_2)} * u(0.5 - abs(v(code) - {dip_code_2}))
rdrain drain 0 1meg
.ends unit_drain

.subckt unit_trim code
xseg1 code seg1 unit_drain index=1
xseg2 code seg2 unit_drain index=2
xseg3 code seg3 unit_drain index=3
xseg4 code seg4 unit_drain index=4
xseg5 code seg5 unit_drain index=5
xseg6 code seg6 unit_drain index=6
xseg7 code seg7 unit_drain index=7
xbit3 code bit3 unit_drain index=8
xbit2 code bit2 unit_drain index=9
xbit1 code bit1 unit_drain index=10
xbit0 code bit0 unit_drain index=11
.ends unit_trim

.subckt unit_core code
xtrim code unit_trim
.ends unit_core

.subckt unit_amp code
xcore code unit_core
.ends unit_amp

xdut code unit_amp
