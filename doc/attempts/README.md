# Design attempts not adopted

Each patch applies to the product with `patch -p1` from the repository's root. The bank's second
design (doc/blocks/crobis_bank.md) is kept because its rail runs a relaxation cycle at the PCE point,
its third design because its rail starves in the slow_cold band-0 start, the detector's release
attempt because it did not meet row release_lag, the model bench's lighter load step because it lost
slow_cold band 1, its smaller step because slow_cold band 0 still stops, and the limiter's fast path because
it misses the step from a settled start.

| patch | what |
|---|---|
| bank_second_design.patch | xschem/crobis_bank.sch and bench/bank.sp of the second design |
| bank_second_design_layout.patch | layout/ redrawn for it (signoff/core.toml passed on it: 131.1 x 110.0 um) |
| bank_gate_on_vdc.patch | its planted circuit fault (a deliberate test bug), for patch -p1 on top of the first patch |
| bank_third_design.patch | xschem/crobis_bank.sch and bench/bank.sp of the bank's third design, whose rail is bounded by a diode into VDC: steady at the PCE point (70.61 % at tt in band 0), but q_min is 98.6 at slow_cold, the band-0 cold start at slow_cold stalls at 0.395 V and the rail passes 1.5 V above VDC = 1.0 V (doc/failures.md, crobis_bank) |
| por_release.patch | xschem/crobis_por.sch with MR's gate on the tap, no MRC, CH 0.49 pF and a 185 um divider: a release attempt for row release_lag (R18) that left it missed at every corner (doc/failures.md, crobis_por) |
| model_light_step.patch | bench/model.tcl fitting at -10, -11 and -12 dBm available with the load step going lighter (25 kohm) and a 0.5 V floor: model_pce 0.16 to 1.03 pp at tt and fast_hot, 5.52 pp at slow_cold band 0 (measured there for the first time) and 5.58 pp at slow_cold band 1, where the product's bench gives 1.01 pp (doc/failures.md, crobis_rnm) |
| model_small_step.patch | bench/model.tcl fitting at -10, -11 and -12 dBm available with a 5 % heavier step (20 kohm \|\| 400 kohm) and a 0.5 V floor: model_pce 0.22 to 2.81 pp at five corners and bands, slow_cold band 0 still stops (0.355 V at -12 dBm), and the model's range reads 36.1 dB at slow_cold band 1, an extrapolation far past its fit (doc/failures.md, crobis_rnm) |
| lim_fast_path.spice | crobis_lim with a fast current path beside the first cut's loop, the second design's attempt 1: the 0 dBm step on the macro at 1.31 V (tt) and 1.48 V (slow_cold) from a settled -12 dBm point, 8 uA 10 ns after the onset behind 7 kohm (doc/blocks/crobis_lim.md). A SPICE subcircuit, not a patch: it replaces build/netlist/crobis_lim.spice in a hand run |
