* sense amplifier

* open loop at the input gate for the loop-gain bench
.subckt sense_amp_open VDD VSS IB_AMP IB_TRIM VCM VREF VINJ SENS GATE OUT RST RSTB INJON INJONB
+ T6 T5 T4 T3 T2 T1 T0
xtia VDD VSS IB_AMP VCM SENS GATE OUT RST TRIMA TRIMB tia
xtrim VDD VSS IB_TRIM VREF TRIMA TRIMB RST T6 T5 T4 T3 T2 T1 T0 trim_dac
xinj VDD VSS VCM VINJ SENS INJON INJONB inject
* Starting guesses for the operating point, at typical with the plate at VCM = 0.3 V. They change no
* solution; without them Newton's method fails from zero on the high-gain loop and every operating
* point falls back to gmin stepping, about 700 iterations instead of 10 to 60.
.nodeset v(sens)=0.3 v(gate)=0.3 v(out)=0.3 v(xtia.pseudo)=0.3 v(xtia.pseudo1)=0.3 v(xtia.pseudo2)=0.3
+ v(xtia.tail)=1.4 v(xtia.casa)=1.1 v(xtia.casb)=1.1 v(xtia.nb)=0.91 v(trima)=0.66 v(trimb)=0.66
+ v(xtia.nz)=0.66 v(xtia.nr)=0.13
.ends

.subckt sense_amp VDD VSS IB_AMP IB_TRIM VCM VREF VINJ SENS OUT RST RSTB INJON INJONB
+ T6 T5 T4 T3 T2 T1 T0
xcore VDD VSS IB_AMP IB_TRIM VCM VREF VINJ SENS SENS OUT RST RSTB INJON INJONB
+ T6 T5 T4 T3 T2 T1 T0 sense_amp_open
.ends
