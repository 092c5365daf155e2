* Crobis bench link (architecture "Definitions", Source): a floating 50 ohm sine source at f, and the
* coil split L/2 + R/2 into each leg, R = 2 pi f L / Q with Q = 30 at the band under test.
* L = 0.39 uH is the datasheet value: with the macro's input (about 11.5 kohm || 0.4 pF at 402 MHz)
* it forms the L-match from 50 ohm, and the band bank retunes the shunt C for 434 MHz.
* vs is the source's open-circuit peak: P_av = vs^2 / (8 * 50). The source floats: no DC path to VSS.
* The source is on from t = 0 at vs; at tstep its peak moves to vs2 (over 1 ns), at tstep3 to vs3, and
* at toff it stops (over 1 ns). Defaults: a steady source.
.subckt crobis_link P N vs=0.2 f=402e6 lc=0.39u q=30 vs2=-1 tstep=1 vs3=-1 tstep3=1 toff=1
.param vsb='vs2 < 0 ? vs : vs2'
.param vsc='vs3 < 0 ? vsb : vs3'
Bs A B v = sin(6.283185307*{f}*time) * ({vs} + ({vsb} - {vs}) * min(1, max(0, (time - {tstep}) / 1n)) + ({vsc} - {vsb}) * min(1, max(0, (time - {tstep3}) / 1n))) * min(1, max(0, ({toff} - time) / 1n))
Rs A A1 50
L1 A1 A2 {lc/2}
R1 A2 P {3.14159265*f*lc/q}
L2 B B1 {lc/2}
R2 B1 N {3.14159265*f*lc/q}
.ends crobis_link
