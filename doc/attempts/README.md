# Design attempts not adopted

The bank's second design (doc/blocks/crobis_bank.md) is kept here as patches against the product, for
`patch -p1` from the repository's root, because its rail runs a relaxation cycle at the PCE point.
The third design, which bounds the rail with a diode into VDC, is kept the same way:

| patch | what |
|---|---|
| bank_second_design.patch | xschem/crobis_bank.sch and bench/bank.sp of the second design |
| bank_second_design_layout.patch | layout/ redrawn for it (signoff/core.toml passed on it: 131.1 x 110.0 um) |
| bank_gate_on_vdc.patch | its planted circuit fault (a deliberate test bug), for patch -p1 on top of the first patch |
| bank_third_design.patch | xschem/crobis_bank.sch and bench/bank.sp of the bank's third design, whose rail is bounded by a diode into VDC: steady at the PCE point (70.61 % at tt in band 0), but q_min is 98.6 at slow_cold, the band-0 cold start at slow_cold stalls at 0.395 V and the rail passes 1.5 V above VDC = 1.0 V (doc/failures.md, crobis_bank) |
