* code decoder

* Weigh DOUT as a two's-complement code, for the benches' measures
.subckt code_decoder D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 CODE threshold=0.9
bcode CODE 0 v = -512 * (v(D9) > {threshold}) + 256 * (v(D8) > {threshold})
+ + 128 * (v(D7) > {threshold}) + 64 * (v(D6) > {threshold}) + 32 * (v(D5) > {threshold})
+ + 16 * (v(D4) > {threshold}) + 8 * (v(D3) > {threshold}) + 4 * (v(D2) > {threshold})
+ + 2 * (v(D1) > {threshold}) + (v(D0) > {threshold})
.ends code_decoder
