* crobis meas test input: a long run for readraw's speed (written by the Crobis project for tests/meas.test)
* Test input, not a bench: tests/meas.test runs it with ngspice -b in build/tests/, where it writes
* long.raw, about 300,000 points x 8 vectors (19 MB), which readraw must read in a few seconds;
* the raw file is never committed.

V1   a 0  SIN(0 1 402e6)   ; 1 V peak at 402 MHz
Vam  a b  0                ; ammeter
R1   b c  1k               ; an RC ladder: each node a different waveform
C1   c 0  1p
R2   c d  1k
C2   d 0  1p
R3   d e  1k
C3   e 0  1p

.control
* 300 ns at a fixed 1 ps step: 300,000 points
tran 1p 300n 0 1p
write long.raw v(a) v(b) v(c) v(d) v(e) i(vam) i(v1)
.endc
.end
