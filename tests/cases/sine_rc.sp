* crobis meas test input: a sine into R parallel C (written by the Crobis project for tests/meas.test)
* Test input, not a bench: tests/meas.test runs it with ngspice -b in build/tests/, where it writes
* sine_rc.raw; the raw file is never committed. Review R11: the pin current is mostly reactive.
* Known answer: real power V^2 / (2 R) = 50 uW; C's current peak is w C V = 1.26 mA, 12.6x R's.

V1   src 0   SIN(0 1 402e6)   ; 1 V peak at 402 MHz
Vam  src p   0                ; ammeter: i(vam) flows in at node p
R1   p   0   10k              ; the real part: 50 uW
C1   p   0   0.5p             ; |Zc| = 792 ohm at 402 MHz: the current is mostly reactive

.control
* 25 cycles of T = 2.487562 ns; TMAX = 24.87562 ps <= T/100
tran 24.87562p 62.18905n 0 24.87562p
write sine_rc.raw v(src) v(p) i(vam)
.endc
.end
