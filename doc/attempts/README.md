# Design attempts not adopted

Each patch applies to the product with `patch -p1` from the repository's root. The bank's second design
(doc/blocks/crobis_bank.md) is kept because its rail runs a relaxation cycle at the PCE point, and the
detector's release attempt because it did not meet row release_lag:

| patch | what |
|---|---|
| bank_second_design.patch | xschem/crobis_bank.sch and bench/bank.sp of the second design |
| bank_second_design_layout.patch | layout/ redrawn for it (signoff/core.toml passed on it: 131.1 x 110.0 um) |
| bank_gate_on_vdc.patch | its planted circuit fault (a deliberate test bug), for patch -p1 on top of the first patch |
| por_release.patch | xschem/crobis_por.sch with MR's gate on the tap, no MRC, CH 0.49 pF and a 185 um divider: a release attempt for row release_lag (R18) that left it missed at every corner (doc/failures.md, crobis_por) |
