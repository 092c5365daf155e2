* crobis meas test input: a lossy two-port (written by the Crobis project for tests/meas.test)
* Test input, not a bench: tests/meas.test runs it with ngspice -b in build/tests/, where it writes
* twoport.raw; the raw file is never committed. It stands in for a rectifier: power goes in at one
* port, 90 % of it comes out at the other, so exchanging input and output shows in the PCE.
* Known answers: P_in = 50 uW, P_out = 45 uW, PCE = 90 %, P(Rs) = 5 uW.

V1   src 0    SIN(0 1 402e6)   ; 1 V peak at 402 MHz
Vin  src in   0                ; ammeter: the input port current, flowing in at node in
Rs   in  out  1k               ; the loss: 10 % of the power
Vout out outr 0                ; ammeter: the output port current, flowing in at node out
RL   outr 0   9k               ; the load: 90 % of the power

.control
* 25 cycles of T = 2.487562 ns; TMAX = 24.87562 ps <= T/100
tran 24.87562p 62.18905n 0 24.87562p
write twoport.raw v(in) v(out) i(vin) i(vout) i(v1)
.endc
.end
