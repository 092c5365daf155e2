* crobis meas test input: a complex (AC) raw file (written by the Crobis project for tests/meas.test)
* Test input, not a bench: tests/meas.test runs it with ngspice -b in build/tests/, where it writes
* ac_complex.raw, which readraw must refuse with an error that says the data are complex.

V1  a 0  DC 0 AC 1
R1  a b  10k
C1  b 0  0.5p

.control
ac lin 5 100e6 1e9
write ac_complex.raw v(a) v(b)
.endc
.end
