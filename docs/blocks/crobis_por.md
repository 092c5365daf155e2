# crobis_por: power-on detector (first cut)

Ports `VDC PGOOD VSS`. Schematic `xschem/crobis_por.sch` (39 kit devices, the reason for each size
beside it), symbol `xschem/crobis_por.sym`, bench `bench/pgood.sp`. No bias current: the detector
runs from VDC and draws only its own sense current and leakage.

## Topology

- **Divider.** Seven equal PMOS diodes (MD1..MD7, 20/0.3, each n-well on its own source) set
  tap = 6/7 VDC whatever the thresholds are. C1 (cap_cmim, 0.66 pF) from VDC onto tap makes the tap
  follow fast edges without any bias current (R10).
- **Current-starved sense.** A PMOS stack (MP1..MP4, 4 x 0.3/9, gates on VSS) pulls the sense node
  `s` up. An NMOS stack (MN1..MN10, 10 x 0.15/10, gates on tap) pulls it down. The node trips where
  the two currents are equal.
- **Hysteresis.** MSW (gate `sb`) shorts MN9..MN10 while PGOOD is low. Once PGOOD is good the NMOS
  stack is 10/8 longer, so the fall trip is lower by about 90 mV.
- **Inverters.** INV1 (MI1P 0.5/0.13; MI1N 0.15/3 in series with the lockout MI1L, whose gate is on
  VDC) drives `sb`. INV2 (MOP 1/0.13, MON 2/0.13) drives PGOOD. The lockout keeps `sb` high at
  VDC < 0.3 V. MON is twice MOP so that PGOOD stays low at 0.2 V.
- **Brown-out release (R10), no bias current.**
  - H is a copy of VDC held by CH (0.18 pF) through MPH (0.15/10, tau about 0.3 us).
  - MR (PMOS, source H, gate VDC) drives `gr` once VDC falls about |Vtp| below H.
  - `gr` then:
    - pulls `s` low (MRN) and PGOOD low (MRP);
    - resets tap (MRT);
    - drains the charge that the PMOS stack holds (MRS1..MRS3).
  - MGR keeps `gr` low while VDC is steady or slow. Slow ramps never trigger MR.

## How the trip's corner spread is computed

In strong and moderate inversion, the balance sqrt(bn)(a V - Vtn) = sqrt(bp)(V - Vtp), with a = 6/7,
gives:

    V_trip = (Vtp - k Vtn) / (1 - k a),   k = sqrt(bn/bp)

A common threshold shift d moves the trip by d (1 - k)/(1 - k a). The stack ratios were therefore
chosen for k near 1, so that Vthn and Vthp skews cancel (R9). Temperature moves both thresholds the
same way, so it cancels the same way.

The spread comes from DC sweeps. The first sweeps used an ideal tap (`build/hand/por/char/bal2.py`).
The last ones were run on the netlisted block, sweeping up and then down (`build/hand/por/it/dcs.sp`):

| corner | static rise (V) | static fall (V) |
|---|---|---|
| tt 27 C | 0.625 | 0.535 |
| ss 0 C (wcs) | 0.595 | 0.535 |
| ff 70 C (bcs) | 0.635 | 0.535 |

The spread is 0.615 +- 0.020 V before mismatch, inside the +-60 mV target.

For comparison, one device threshold alone (10 nA, W/L 1) moves +79/-89 mV over the same corners.

## What the bench showed

`bench/pgood.sp` runs the PWL sequence (steps 1-4 of the brief, plus a 25 us hold at 1.0 V).

Copies of it ran in `build/hand/por/mc/`:
- at three corners: tt 27 C; ss 0 C with res/cap wcs; ff 70 C with res/cap bcs;
- nominal, and with `mos_*_mismatch` and `.option seed=1..10`.

Each run takes 12 s.

| figure | tt nominal | tt seeds 1-10 | ss nominal | ss seeds 1-10 | ff nominal | ff seeds 1-10 |
|---|---|---|---|---|---|---|
| rise_v (V) | 0.604 | 0.588 .. 0.616 | **0.480** | **0.476 .. 0.484** | 0.656 | 0.634 .. 0.679 |
| hyst_v (mV) | 97 | 91 .. 102 | 56 | **37** .. 88 | 147 | 132 .. **160** |
| early_v (V) | 0.584 | 0.579 .. 0.587 | **0.480** | **0.476 .. 0.484** | 0.656 | 0.634 .. 0.679 |
| release_lag_v (mV) | -54 | -78 .. -43 | -118 | -158 .. -107 | -96 | -126 .. -82 |
| i_por_na | 124 | 121 .. 128 | 99 | 97 .. 100 | 506 | 418 .. 618 |

Notes on the table:
- **tt meets every budget.** The slow-ramp release happens 43 to 78 mV *above* the fall threshold.
- **ff meets** the rise and early rows. The hysteresis goes up to 160 mV on 2 of the 10 seeds, above
  the 150 mV budget; the locked row asks only >= 50 mV.

## Unmet and why: ss 0 C on ramps

On the ramps, ss trips at 0.48 V. Its static trip is 0.595 V. The cause is the divider at ss 0 C:
- The stack carries about 80 pA at 0.6 V.
- The NMOS sense gates leak about 37 pA.
- The static tap ratio sags to 0.834, and the tap time constant is about 0.5 ms.

So on every ramp the tap follows the C1 divider instead of 6/7 VDC: tap/VDC is about 0.72 to 0.80 on
the way up. That tap is low, so the NMOS stack is weak and the trip comes early.

Raising C1 to 0.9 or 1.3 pF moved the ss trip only to 0.49 or 0.52 V. It also stopped the slow-ramp
release at ss, because the tap then falls faster than 6/7 VDC.

The ss rows therefore fail:
- rise_v and early_v (locked row 0.52 to 0.72 V);
- hyst_v on 2 seeds (37 and 48 mV against >= 50 mV).

The next step is a divider that holds 6/7 at ss 0 C during a 100 us ramp. The options are:
- a linear C2 that swamps the sense gate capacitance (with C1 scaled to 6:1);
- more stack current;
- a smaller sense-gate area.

Not tested: the 300-sample run, band 1 (it does not enter this bench), sf/fs, -40/125 C, and
a VDC decay slower than 100 ns that starts below 0.9 V.
