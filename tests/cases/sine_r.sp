* crobis meas test input: a sine into a resistor (written by the Crobis project for tests/meas.test)
* Test input, not a bench: tests/meas.test runs it with ngspice -b in build/tests/, where it writes
* sine_r.raw (binary) and sine_r_ascii.raw (ascii); the raw files are never committed.
* Known answer: 1 V peak into 10 kohm delivers V^2 / (2 R) = 50 uW; v(m) has a mean of 0.5 V.

V1   src 0   SIN(0 1 402e6)        ; 1 V peak at the 402 MHz band centre
Vam  src b   0                     ; ammeter: i(vam) flows in at node b, into R1
R1   b   0   10k                   ; about the rectifier's R_in, so the currents are of its order
V2   m   0   SIN(0.5 0.25 402e6)   ; 0.5 V mean under a 0.25 V ripple, for the front end's mean
R2   m   0   1k

.control
* 25 cycles of T = 2.487562 ns; TMAX = 24.87562 ps <= T/100 (architecture.md, Definitions)
tran 24.87562p 62.18905n 0 24.87562p
write sine_r.raw v(src) v(b) v(m) i(vam) i(v1)
set filetype=ascii
write sine_r_ascii.raw v(src) v(b) v(m) i(vam) i(v1)
.endc
.end
