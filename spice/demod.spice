* demodulator

* amplifier outputs brought out for the loop bench
.subckt demod_open VDD VSS IBIAS VCM INP INN OUTP OUTN S1 S1B S2 S2B CHOP CHOPB DUMP DUMPB
+ ENP ENPB ENN ENNB VREF AMPP AMPN
xcore VDD VSS IBIAS VCM INP INN OUTP OUTN S1 S1B S2 S2B CHOP CHOPB DUMP DUMPB
+ ENP ENPB ENN ENNB VREF AMPP AMPN demod_core
.ends

.subckt demod VDD VSS IBIAS VCM INP INN OUTP OUTN S1 S1B S2 S2B CHOP CHOPB DUMP DUMPB
+ ENP ENPB ENN ENNB VREF
xopen VDD VSS IBIAS VCM INP INN OUTP OUTN S1 S1B S2 S2B CHOP CHOPB DUMP DUMPB
+ ENP ENPB ENN ENNB VREF OUTP OUTN demod_open
.ends
