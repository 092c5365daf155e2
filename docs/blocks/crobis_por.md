# crobis_por: power-on detector (second cut)

Ports `VDC PGOOD VSS`. Schematic `xschem/crobis_por.sch` (36 kit devices, the reason for each size
beside it), symbol `xschem/crobis_por.sym`, bench `bench/pgood.sp`. No bias current: the detector
runs from VDC and draws only its own sense current and leakage.

## Topology

- **Divider.** Seven equal PMOS diodes (MD1..MD7, 200/0.3, ng 40, each n-well on its own source) set
  tap = 6/7 VDC whatever the thresholds are. C1 (cap_cmim, 0.66 pF) from VDC onto tap makes the tap
  follow fast edges without any bias current (R10). Nothing resets the tap.
- **Current-starved sense.** A PMOS stack (MP1..MP4, 4 x 0.3/7.3, gates on VSS) pulls the sense node
  `s` up. An NMOS stack (MN1..MN8, 8 x 0.15/10, gates on tap) pulls it down. The node trips where
  the two currents are equal.
- **Hysteresis.** MSW (gate `sb`) shorts MN8 while PGOOD is low. Once PGOOD is good the NMOS stack
  is 8/7 longer, so the fall trip is lower.
- **Inverters.** INV1 (MI1P 1/0.13; MI1N 0.15/3 in series with the lockout MI1L, whose gate is on
  VDC) drives `sb`. INV2 (MOP 1/0.13, MON 2/0.13) drives PGOOD. CS (14 fF) holds `s` low on fast
  ramps.
- **Brown-out release (R10), no bias current.**
  - H is a copy of VDC held by CH (0.18 pF) through MPH (0.15/10, tau about 0.3 us).
  - MR (PMOS, source H, gate VDC) drives `gr` once VDC falls about |Vtp| below H.
  - `gr` then pulls `s` low (MRN) and PGOOD low (MRP), and drains the PMOS stack's nodes
    (MRS1..MRS3).
  - MGR keeps `gr` low while VDC is steady or slow. Slow ramps never trigger MR.

The trip follows V_trip = (Vtp - k Vtn)/(1 - k a), with a = 6/7 and k = sqrt(bn/bp). A common
threshold shift moves it by d (1 - k)/(1 - k a), so the stacks are sized for k near 1 (R9).

## What the second cut changed, and why

The first cut tripped at 0.48 V at ss 0 C on every rising ramp. `build/hand/por2/it` (debug copies
of the bench that also save `tap`) showed two causes.

1. **The tap reset.** MRT pulled the tap to VSS while `gr` was high. At ss 0 C, H decays slowly
   after a brown-out, so `gr` stayed high while VDC climbed back from 0 to 0.2 V. The tap then
   started the slow ramp 0.15 V below 6/7 VDC, and the 80 pA divider could not restore it in
   100 us: tap/VDC was 0.49 at 0.3 V and 0.72 at 0.6 V. MRT is removed. Removing it alone gave
   tap/VDC = 0.83..0.85 and a rise of 0.652 V at ss.
2. **Too little divider current against the sense-gate leakage.** The 15 um2 of NMOS sense gate
   leaks about 70 pA at tap 0.55 V and 1.4 nA at tap 1.05 V at ss 0 C (6.8 nA and 34 nA at 1.05 V
   at tt and ff). The old stack carried 46 pA at 0.6 V at ss 0 C. So the tap sagged during the 1.2 V holds,
   and the slow fall came 80 mV below the static one. The diodes are now 10 times wider: 0.46 nA
   at 0.6 V at ss 0 C, and 66 nA at 1.0 V tt. On the slow ramp of the final design, between 0.5
   and 1.0 V, tap/VDC is now:
   - 0.840..0.858 at ss (0.849 at 0.6 V);
   - 0.851..0.858 at tt;
   - 0.857 at ff.

A resistor divider was weighed. Its current moves only about 2x over the corners, against 144x for
the diodes. But rhigh would need about 80 Mohm, which is tens of thousands of squares. A capacitive
divider (C2 to VSS, with C1 at 6:1) was also tried: with C2 = 0.1 pF, and without the stronger stack,
the tap drifted above 6/7 VDC after the brown-outs, and the ss rise went to 0.727 V. It was dropped.

With the tap holding, the sense was retuned:
- MP 9 to 7.3 um, to bring the rise back to 0.62 V;
- hysteresis part 2 of 10 to 1 of 8, so the hysteresis on the 12 mV/us ramp at ss stays under
  150 mV (with 2 of 9 it reached 149 mV at the nominal corner);
- MI1P 0.5 to 1 um and CS 24 to 14 fF. A smaller CS shortens the lag of `s` on the slow ramp. The
  wider MI1P keeps `sb` following VDC from 0.2 V on the 10 us ramp at ff 70 C: with CS 14 fF and the
  old MI1P, PGOOD asserted at 0.217 V there.

Device count went from 39 to 36 (MRT and two NMOS stack devices removed).

## What ran

The runs are copies of `bench/pgood.sp` on the netlisted schematic (`build/netlist/crobis_por.spice`),
in `build/hand/por2/mc/`:
- at three corners: tt 27 C; ss 0 C with res/cap wcs; ff 70 C with res/cap bcs;
- nominal, and with `mos_<corner>_mismatch` and `.option seed=1..30`.

Each run takes about 13 s. The table gives the nominal value, then [min .. max] over seeds 1..30.

| figure | tt 27 C | ss 0 C (wcs) | ff 70 C (bcs) |
|---|---|---|---|
| rise_v (V) | 0.626 [0.609 .. 0.641] | 0.624 [0.607 .. 0.639] | 0.627 [0.597 .. 0.671] |
| fall_v (V) | 0.532 [0.517 .. 0.547] | 0.506 [0.485 .. 0.524] | 0.536 [0.511 .. 0.575] |
| hyst_v (mV) | 93 [89 .. 97] | 118 [113 .. 123] | 91 [83 .. 99] |
| early_v (V) | 0.626 [0.609 .. 0.641] | 0.624 [0.607 .. 0.639] | 0.627 [0.597 .. 0.671] |
| release_lag_v (mV) | -39 [-55 .. -14] | -43 [-64 .. -18] | -88 [-124 .. -51] |
| i_por_na | 220 [215 .. 226] | 123 [121 .. 126] | 2072 [1969 .. 2291] |

Against the budgets, over all 90 samples and the three nominals:
- **rise:** 0.597 to 0.671 V, inside 0.62 +- 80 mV and the locked 0.52..0.72 V.
- **hysteresis:** 83 to 123 mV, inside 80..150 mV.
- **early_v:** at least 0.597 V. In every run the lowest asserted VDC is on the slow ramp itself;
  the fast ramps and the rises after the dropouts assert higher.
- **release lag:** -124 to -14 mV, so the brown-out release always comes above the slow-ramp fall.
- **current:** 215 to 226 nA at 1.0 V tt, against 250 nA. ff 70 C draws about 2 uA (the divider
  alone is 0.5 uA there); no budget applies at ff.

Static trips of the netlisted block come from a DC sweep up then down, 2 mV steps
(`build/hand/por2/dcs/`):

| corner | static rise (V) | static fall (V) | static hysteresis (mV) |
|---|---|---|---|
| tt 27 C | 0.605 | 0.557 | 48 |
| ss 0 C | 0.607 | 0.569 | 38 |
| ff 70 C | 0.609 | 0.555 | 54 |

## Limits and untested

- **The hysteresis depends on the ramp rate.** On the 12 mV/us ramp it is 83..123 mV. At DC it is
  only 38..54 mV, because `s` lags at nA currents: about +20 mV on the rise and -30..-65 mV on the
  fall. A VDC slower than the bench gets less hysteresis than the table shows. A larger static part
  (2 of 9) pushes the ss bench figure to the 150 mV edge.
- Not tested:
  - the 300-sample run;
  - sf/fs corners. The trip amplifies a Vthn-Vthp difference by about 1/(1 - a) = 7;
  - -40/125 C;
  - band 1 (it does not enter this bench);
  - a VDC decay slower than 100 ns that starts below 0.9 V.
- Removing MRS1..MRS3 was tried, to save devices. It lowered the ff slow-ramp rise to 0.573 V, so
  the state of the PMOS stack's nodes after a brown-out matters at ff; they stay.
