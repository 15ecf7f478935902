* shutter model

* C_k(t) = c0 + s_k cm sin(2 pi f0 t + phase), and i_k = d/dt[C_k(t) (v(FLD) - v(SENS_k))].
* The modulated current is split as cm m'(t) v + m(t) cm dv/dt, with cm dv/dt taken from a real
* capacitor across a copy of v. A ddt() of the product loses charge at every clock breakpoint and
* read the gain 40% high. The (time > 0) factor keeps the operating point, ac and noise on c0 alone.
.subckt shutter FLD SENSP SENSN VSS f0=15k cm=100f c0=200f cp=4.2p phase=0
c0p FLD SENSP {c0}
c0n FLD SENSN {c0}
cpp SENSP VSS {cp}
cpn SENSN VSS {cp}

* copies of the plate voltages
ecopyp vp 0 FLD SENSP 1
ccopyp vp ip {cm}
vcopyp ip 0 0
ecopyn vn 0 FLD SENSN 1
ccopyn vn in {cm}
vcopyn in 0 0

* modulated currents, in antiphase
bmp FLD SENSP i = (time > 0) * (2 * pi * {f0} * {cm} * cos(2 * pi * {f0} * time + {phase}) * v(vp)
+ + sin(2 * pi * {f0} * time + {phase}) * i(vcopyp))
bmn FLD SENSN i = -(time > 0) * (2 * pi * {f0} * {cm} * cos(2 * pi * {f0} * time + {phase}) * v(vn)
+ + sin(2 * pi * {f0} * time + {phase}) * i(vcopyn))
.ends
