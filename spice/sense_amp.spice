* sense amplifier

* open loop at the input gate for the loop-gain bench
.subckt sense_amp_open VDD VSS IB_AMP IB_TRIM VCM VREF VINJ SENS GATE OUT RST RSTB INJON INJONB
+ T6 T5 T4 T3 T2 T1 T0
xtia VDD VSS IB_AMP VCM SENS GATE OUT RST TRIMA TRIMB tia
xtrim VDD VSS IB_TRIM VREF TRIMA TRIMB RST T6 T5 T4 T3 T2 T1 T0 trim_dac
xinj VDD VSS VCM VINJ SENS INJON INJONB inject
.ends

.subckt sense_amp VDD VSS IB_AMP IB_TRIM VCM VREF VINJ SENS OUT RST RSTB INJON INJONB
+ T6 T5 T4 T3 T2 T1 T0
xcore VDD VSS IB_AMP IB_TRIM VCM VREF VINJ SENS SENS OUT RST RSTB INJON INJONB
+ T6 T5 T4 T3 T2 T1 T0 sense_amp_open
.ends
