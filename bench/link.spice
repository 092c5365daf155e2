* Crobis bench link (architecture "Definitions", Source): a floating 50 ohm sine source at f, and the
* coil split L/2 + R/2 into each leg, R = 2 pi f L / Q with Q = 30 at the band under test.
* L = 0.39 uH is the datasheet value: with the macro's input (about 11.5 kohm || 0.4 pF at 402 MHz)
* it forms the L-match from 50 ohm, and the band bank retunes the shunt C for 434 MHz.
* vs is the source's open-circuit peak: P_av = vs^2 / (8 * 50). The source floats: no DC path to VSS.
.subckt crobis_link P N vs=0.2 f=402e6 lc=0.39u q=30 ton=0
Vs A B sin(0 {vs} {f} {ton})
Rs A A1 50
L1 A1 A2 {lc/2}
R1 A2 P {3.14159265*f*lc/q}
L2 B B1 {lc/2}
R2 B1 N {3.14159265*f*lc/q}
.ends crobis_link
