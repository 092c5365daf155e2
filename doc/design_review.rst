Crobis: second review of the plan
==================================

Four cases found by reading the plan and the specification (the project's issue "Cases from a second
review of the plan"). Each held for the plan as written; each is now a bench case and a row of
signoff/crobis.toml. Status as of the run named in the README.

1. Limiter overshoot only tested from 0 V
-----------------------------------------
The clamp bench stepped 0 dBm on only from 0 V, where the feed-forward cap sees the whole rise. From a
settled -12 dBm point (VDC about 0.94 V, shunt gate low) the cap lifts the gate too little and a nA gain
stage is too slow. **Bench:** bench/clamp.tcl now runs three cases (from 0 V, from -12 dBm, from just
below the onset) and takes vdc_max_v and oxide_v as the worst of them (row ``vdc_max``). **Status:** still
open. The case is real: on the macro the limiter lets VDC reach about 1.7 V (signoff/pending).

2. PGOOD never checked at the slope of a real cold start
--------------------------------------------------------
Only the 10 ns and 100 us ramps were run; a -12 dBm start rises at a few mV/ns, where a lagging sense node
asserts early. **Bench:** the pgood bench (bench/pgood.tcl) adds rising ramps of 100 ns, 300 ns, 1 us and 10 us to early_v;
bench/start.tcl reports the time PGOOD is asserted below VDC = 0.52 V in the cold start (own row
``pgood_start``, at most 0 ns; it is 0 also where VDC stays below the threshold and PGOOD rightly never
asserts), and the VDC at its first assertion. **Status:** fixed for the detector (early_v equals the slow ramp's rise in every run).

3. PGOOD reasserts early after a short dropout
----------------------------------------------
Internal nodes starved of current keep their 'good' state through a 120 ns dropout. **Bench:**
the pgood bench (bench/pgood.tcl) adds decays from 0.9 V to 0.3 V and to 0.1 V, each followed at once by 10 ns and 100 ns
rises, all inside early_v. **Status:** fixed (the detector's reset devices MRS and the held copy H).

4. The steady-state test accepts a run that is still settling
-------------------------------------------------------------
A 20-cycle window cannot see a bootstrap node that settles with a 1 us time constant. **Bench:**
bench/pce.tcl compares two windows 3 us apart (at least three times the slowest bootstrap time constant,
about 0.3 us); VDC must move < 0.1 % and each bootstrap node < 1 mV. A run not steady at the target
level is run again for twice as long (at most to 24 us), and one still not steady fails the bench.
**Status:** fixed; the first 5.2 us runs failed it (1.44 mV) and the runs became 6 us; at fast_hot the
6 us runs failed it too (a bootstrap node 5.6 mV, doc/failures.md), hence the longer rerun.
