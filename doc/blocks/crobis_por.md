# crobis_por: power-on detector (fourth cut)

Ports `VDC PGOOD VSS`. Schematic `xschem/crobis_por.sch` (47 kit devices, the reason for each size
beside it), symbol `xschem/crobis_por.sym`. The pgood deck is written by `bench/pgood.tcl` into
`build/bench/pgood.sp` (`make decks`); the node-stress design bench is `bench/porstress.tcl`. The
detector has no bias current: it runs from VDC and draws only its own sense current and leakage.

## Topology

- **Divider.** Seven equal PMOS diodes (MD1..MD7, 200/0.3, ng 40, each n-well on its own source) set
  tap = 6/7 VDC whatever the thresholds are. C1 (cap_cmim, 0.66 pF) from VDC onto tap makes the tap
  follow fast edges without any bias current (R10). C2 (45 fF) from tap to VSS brings C1's share,
  with the stack's gate charge, near 6/7, so the tap also follows slow ramps at ss 0 C, where the
  divider carries under 1 nA. Nothing resets the tap.
- **Current-starved sense.** A PMOS stack (MP1..MP4, 4 x 0.3/7.3, gates on VSS) pulls the sense node
  `s` up. An NMOS stack (MN1..MN8, 8 x 0.15/10, and MN9, 0.15/8, gates on tap) pulls it down. The
  node trips where the two currents are equal. Each inner node of the NMOS stack (n1..n6, nh, nh2) has
  a 4 fF cap_cmim to VSS (CN1..CN6, CNH, CNH2, 1.6 x 1.6 um), so none is left with only its junction
  on fast edges.
- **Hysteresis.** MSW (gate `sb`) shorts MN8 and MN9 while PGOOD is low. Once PGOOD is good the NMOS
  stack is 88/70 as long, so the fall trip lies about 7 n Ut ln(88/70) below the rise.
- **Inverters.** INV1 (MI1P 1/0.13; MI1N 0.15/3 in series with the lockout MI1L, whose gate is on
  VDC) drives `sb`. INV2 (MOP 1/0.13, MON 2/0.13) drives PGOOD. CS (14 fF) holds `s` low on fast
  ramps.
- **Brown-out release (R10), no bias current.**
  - H is a copy of VDC held by CH (0.18 pF) through MPH (0.15/10, tau about 0.3 us).
  - MR (PMOS 4/0.5, source H, gate VDC) drives `gr` once VDC falls about |Vtp| below H, through the
    cascode MRC (PMOS 4/0.13, gate on d6 = VDC/7), which keeps MR's drain `x` above VSS (0.16 V at
    the lowest, tt 10 ns fall).
  - `gr` then pulls `s` low (MRN) and PGOOD low (MRP), and drains the PMOS stack's nodes
    (MRS1..MRS3).
  - MGR (0.15/1, gate on d4 = 3/7 VDC) keeps `gr` low while VDC is steady or slow. Slow ramps never
    trigger MR.

The trip follows V_trip = (Vtp - k Vtn)/(1 - k a), with a = 6/7 and k = sqrt(bn/bp). A common
threshold shift moves it by d (1 - k)/(1 - k a), so the stacks are sized for k near 1 (R9).

## Thresholds and hysteresis

The static thresholds come from the por_static bench: the detector alone, VDC swept at DC up from
0.15 V and down from 1.2 V in 0.5 mV steps, each point solved from the one before, PGOOD on 50 fF and
read as the Definitions read it. They are what a VDC that drifts slowly near the trip sees, and the
model's vrise and vfall are fitted from the same sweeps (bench/model.tcl). On a ramp the sense node
lags, which raises the rise and lowers the fall, so the pgood bench's 12 mV/us ramp adds 35 to 80 mV
of hysteresis to the static figure. The ramp part is largest at ss 0 C, where C1 and the divider's
sub-nA current leave the tap off 6/7 after a fast decay.

Thresholds over 30 mismatch samples, [min .. max], static and ramp from CI's run of commit 47475cc
(benches por_static and pgood; both bands give the same values), first ramp from discharged nodes from
the same run's por_dc bench (nominal only):

| figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| static rise (V) | 0.589 .. 0.623 | 0.590 .. 0.621 | 0.590 .. 0.649 | 0.52 .. 0.72 (pgood_static_rise) |
| static fall (V) | 0.518 .. 0.536 | 0.534 .. 0.552 | 0.502 .. 0.547 | - |
| static hysteresis (mV) | 70.5 .. 87.5 | 56.0 .. 69.5 | 80.5 .. 110.0 | >= 50 (pgood_static_hyst) |
| ramp rise (V) | 0.610 .. 0.635 | 0.641 .. 0.664 | 0.596 .. 0.676 | 0.52 .. 0.72 (pgood_rise) |
| ramp fall (V) | 0.491 .. 0.508 | 0.501 .. 0.524 | 0.469 .. 0.539 | - |
| ramp hysteresis (mV) | 115.4 .. 132.1 | 134.4 .. 147.0 | 119.9 .. 146.4 | >= 50 (pgood_hyst), budget 80 .. 150 |
| first ramp rise / hysteresis | 0.623 V / 122.6 mV | 0.640 V / 126.5 mV | 0.627 V / 130.6 mV | >= 50 mV (por_hyst) |

The idle bench at tt (CI's run of commit 47475cc) gives i_por_na 201.5 nA and
i_lim_por_na 263.8 nA (row idle, 400 nA; the third cut drew 219.6 and 281.8 nA).

## Release from a settled level (R18): open

The release lag is taken from 100 ns decays that start from settled 1.2, 0.9 and 0.7 V, and
release_lag_v is the worst of the three. PGOOD releases early from 1.2 V but late from the lower
levels, because MR fires only once VDC has fallen about a threshold below the held copy H. The
release path is the third cut's, so row release_lag is missed at every corner; the tables below are
the third cut's runs. On the fourth cut CI's run of commit 47475cc gives release_lag_v +0.205 .. +0.235 V (tt),
+0.277 .. +0.313 V (slow_cold) and +0.143 .. +0.211 V (fast_hot).

`signoff sim signoff/crobis.toml pgood --corner C -j 2 --out build/signoff/por_C`, 30 samples x 2
bands; [min .. max] over the 60 values:

| figure | tt | slow_cold | fast_hot | row or budget |
|---|---|---|---|---|
| rise_v (V) | 0.612 .. 0.635 | 0.612 .. 0.633 | 0.600 .. 0.677 | 0.52 .. 0.72 (budget 0.62 +- 0.08) |
| fall_v (V) | 0.517 .. 0.539 | 0.489 .. 0.514 | 0.514 .. 0.576 | - |
| hyst_v (mV) | 89 .. 99 | 116 .. 127 | 82 .. 101 | >= 50 (budget 80 .. 150) |
| early_v (V) | 0.612 .. 0.635 | 0.612 .. 0.633 | 0.600 .. 0.677 | >= 0.52 |
| lag12_v (mV) | -168 .. -135 | -141 .. -112 | -148 .. -55 | - |
| lag09_v (mV) | +80 .. +102 | +106 .. +139 | +40 .. +105 | - |
| lag07_v (mV) | +233 .. +260 | +268 .. +299 | +184 .. +245 | - |
| release_lag_v (mV) | +233 .. +260 | +268 .. +299 | +184 .. +245 | <= 50 |

From 0.7 V the fall threshold lies only 0.18 V below the settled level. MR must swing `gr` (about
10 fF) within a few ns, which takes a few hundred nA, and it reaches that only with |Vtp| plus some
overdrive (0.3 to 0.45 V) between H and VDC. Larger MR, a weaker MGR and a larger CH were tried on the
detector alone (doc/failures.md, crobis_por). The best of them, CH 0.73 pF, brought the 0.9 V lag to
about +35 mV at tt but left the 0.7 V release at 0.30 V. A release at a level that does not scale with
VDC needs a biased comparator, and the idle budget has no room for a standing bias (219.6 nA used of
220 nA at 1.0 V, tt).

A later attempt (doc/attempts/por_release.patch, not adopted) put MR's gate on the tap, so MR rests at
|Vgs| = VDC/7 and fires after a smaller drop, removed MRC, raised CH to 0.49 pF and narrowed the divider
to 185 um to pay for MR's rest current. It roughly halves the 0.7 V lag but leaves the row missed at
every corner. `signoff sim signoff/crobis.toml pgood --corner C -j 2 --out build/signoff/pgood_C`,
30 samples x 2 bands, [min .. max] over the values:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| rise_v (V) | 0.612 .. 0.635 | 0.611 .. 0.632 | 0.600 .. 0.678 |
| fall_v (V) | 0.517 .. 0.539 | 0.489 .. 0.514 | 0.515 .. 0.578 |
| hyst_v (mV) | 90 .. 99 | 114 .. 125 | 81 .. 100 |
| early_v (V) | 0.612 .. 0.635 | 0.611 .. 0.632 | 0.600 .. 0.678 |
| lag12_v (mV) | -377 .. -346 | -352 .. -324 | -377 .. -314 |
| lag09_v (mV) | -80 .. -55 | -42 .. -18 | -107 .. -47 |
| lag07_v = release_lag_v (mV) | +119 .. +142 | +160 .. +187 | +77 .. +135 |

At tt, 59 of the 60 runs gave values; band 0 sample 14 stopped with "timestep too small" in the
limiter. The idle bench at tt gives i_por_na 215.95 nA, and the porstress bench gives at most 1.5007 V
(MRP, slow_cold, 10 ns fall). Every variant tried (doc/failures.md) trades the 0.7 V lag against rest
current in the release path: about 135 nA more at 1.0 V meets the row at tt only.

The whole macro with RF removed at the -12 dBm point (hand decks `build/hand/rfoff/tt.sp` and `ss.sp`:
the link at 0.200 V source peak, band 0, 20 kohm || 1 pF, RF stopped at 4 us, run with `tools/handsim`):

| corner | settled VDC (V) | PGOOD released at (V) | slow-ramp fall, nominal (V) | lag (mV) |
|---|---|---|---|---|
| tt | 0.923 | 0.449 | 0.531 | +82 |
| slow_cold | 0.807 | 0.299 | 0.505 | +206 |

The fall thresholds are from `signoff sim signoff/crobis.toml pgood --corner C --samples 0`. PGOOD
releases 4.09 us (tt) and 4.14 us (slow_cold) after RF stops at 4 us, so R18's case stands as found.

## The pgood bench

`bench/pgood.tcl` writes the deck. VDC is a PWL for the ramps and holds, plus one analytic
exponential term for each decay. Every ramp of the Definitions is in it: the 10 ns start, the
100 ns, 300 ns, 1 us and 10 us rises, each followed by a decay, the dropouts from 0.9 V to 0.3 V and
to 0.1 V with 10 ns and 100 ns rises, the 12 mV/us ramp 0 -> 1.2 -> 0 V, and 25 us at 1.0 V for the
idle current (i_vdc_na, the whole macro). The decays from settled 0.9 and 0.7 V follow 1 us ramps
and 5 us holds. early_v covers every rising segment.

| deck | max step | points | ngspice time, tt, one core | rise_v (V) | fall_v (V) |
|---|---|---|---|---|---|
| earlier deck (PWL, decays sampled every 5 ns) | 20 ns | 25,229 | 21.1 s | 0.62703 | 0.53117 |
| earlier deck | 1 us | 10,614 | 10.5 s | 0.62669 | 0.53120 |
| `bench/pgood.tcl` | 20 ns | 18,034 | 16.8 s | 0.62703 | 0.53117 |
| `bench/pgood.tcl` (default) | 200 ns | 3,772 | 5.8 s | 0.62644 | 0.53119 |

The times are for the nominal tt run (`--samples 0`), with ngspice run on the signoff run folder's
deck. Most of the cost was the PWL's breakpoints, because every point costs the solver about five
steps and each decay had about 300 points. The slow ramp costs little, since PGOOD's own edges set
the steps where the thresholds are found. A 1 us max step was faster, but two of 120 runs stopped
with "timestep too small" on the slow ramp, in the bank and at rfp. Against the 20 ns run, rise_v
moves 0.6 mV, fall_v 0.02 mV and each lag less than 1.1 mV. A corner of 60 runs took 177 to 192 s
on two cores, about 18 core-minutes for CI's 180 runs, down from about 60.

## The por_dc and por_static benches

`bench/por_dc.sp` (bench por_dc) drives the detector alone on a ramp of VDC from 0 to 1.2 V and back to
0 at 12 mV/us, starting from discharged nodes, with PGOOD into 50 fF: the first slow power-up. Row
por_hyst (at least 0.05 V, three corners, no samples) holds its hyst_v. `bench/por_static.sp` (bench
por_static) takes the static thresholds from two DC sweeps, and rows pgood_static_rise and
pgood_static_hyst hold them with 30 samples at three corners. Both read PGOOD as the Definitions do,
asserted where V(PGOOD) > 0.5 V(VDC) and judged from VDC = 0.2 V. A por_static run takes about 2 s, so
the planted hysteresis fault is aimed at row pgood_static_hyst (design review F4).

The sweeps start at 0.15 V: below it the mismatch models need about 400 Newton iterations a point, and
starting there leaves every figure of the 90 runs unchanged (2.9 against 12 core-minutes).

On the first slow rise at ss 0 C the divider carries under 1 nA, so the tap follows C1's capacitive
share rather than 6/7. Without C2 that share was about 0.89 (C1 against the stack's gate charge), and the
first rise came at 0.683 to 0.695 V; C2 brings the share near 6/7 and the rise to 0.640 V.
`signoff sim signoff/crobis.toml por_dc --corner tt,slow_cold,fast_hot --samples 30`, fourth cut, gives
rise 0.606 to 0.640 V (tt), 0.626 to 0.652 V (slow_cold) and 0.608 to 0.669 V (fast_hot), with 115 to
130, 120 to 130 and 120 to 152 mV of hysteresis.

## What the third cut changed, and why: node stress on fast edges

**The fault.** On fast VDC edges the inner nodes of the NMOS stack ran far outside the rails, and the
macro's oxide figure was taken from them (clamp bench, tt, band 0, second cut: xpor.xmn6 oxide 4.33 V,
xpor.xmn7 Vds 4.88 V). The porstress bench (a design bench, then `tools/porstress`: the detector alone, VDC 0 -> 1.5 V in 10 or
30 ns from discharged nodes, held, then 1.5 V -> 0 in the same time, PGOOD on 50 fF) gives, for the
second cut at tt:

| edge | rise: worst device | rise: highest node | fall: worst device |
|---|---|---|---|
| 10 ns | MN7 \|Vds\| 6.78 V, MN6 \|Vgs\| 6.14 V | n6 6.84 V | MR \|Vds\| 1.70 V, MRS1 \|Vgd\| 1.57 V |
| 30 ns | MN7 \|Vds\| 5.51 V, MN6 \|Vgs\| 4.94 V | n6 5.55 V | MR \|Vds\| 1.59 V, MRP \|Vgd\| 1.50 V |

**Cause, stack.** Each inner node of MN1..MN8 had only its drain/source junction, about 0.05 fF. As the
tap rises in a few ns, a node can sit between two saturated 10 um channels: the kit's quasi-static
(PSP) charge model then feeds it from the gate while it has almost no capacitance of its own, and
neither channel's current depends on it, so it runs away until the channels conduct (10 ns step, tt:
n6 6.8 V at 5 ns, n1 4.4 V at 6 ns, then n5, n2, n4 and n3 in turn). A 10 um channel's transit time,
about L^2/(mu V), is of the order of ns, so on these edges the model is outside its quasi-static range; the node is still the design's fault, since a
real node with no capacitance between two saturated devices has no defined voltage either. nh went
to 1.86 V the same way before MSW turned on.

**Fix, stack.** A 4 fF cap_cmim (1.6 x 1.6 um, near the kit's 1.14 um minimum) from each of n1..n6 and
nh to VSS (CN1..CN6, CNH). A hand run with 1 fF on n6 alone (build/hand/porstep.sp, tt, 30 ns) left
n5 at 3.57 V. Fewer, longer devices cannot replace the stack: the kit's pcell limit for sg13_lv_nmos is L <= 10 um
(`nmos_maxL` in the kit's sg13g2_tech.json), so W/L 1/467 at W = 0.15 um needs seven 10 um devices.
The caps add 28 fF to a stack that moves at nA, which the slow-ramp trips do not show (tt nominal:
rise 0.6258 -> 0.6271 V, fall 0.5323 -> 0.5311 V, hand copy of the pgood deck of the time).

**Cause, release path.** On the 10 ns fall, `gr` was pulled to -0.21 V while H held 1.50 V: MGR
(0.15/10, gate on VDC) put its channel charge onto `gr` faster than its own on-resistance could
return it. That dip goes as L^2 of MGR, and is not set by the capacitance of `gr`.

**Fix, release path**, after these trials (tt, hand copies of the pgood deck of the time unless named):

| trial | result | kept |
|---|---|---|
| MGR's gate on H | no release in the 100 ns decay; early_v 0.30 V | no |
| MGR 0.15/0.5 to 0.15/5 on VDC, MR 2/0.5 to 8/0.5 | gr dip -6 to -26 mV, but release lag +0.06 to +0.23 V; no release at fast_hot (0.15/1, MR 2/0.5) | no |
| 14 to 100 fF cap on gr | dip barely changes (-21 mV with 14 fF and MGR 0.15/2.5); release lag +0.26 to +0.28 V and early_v 0.30 V (40 and 100 fF) | no |
| PMOS cascode on MR, gate on VSS | its middle node drifts to 0 V at rest and is pulled below: MR \|Vds\| 1.53..1.55 V | no |
| MGR 0.15/0.5 or 0.15/1 with its gate on d3 (4/7 VDC), MR 4/0.5, MRC | stress clean at tt; release lag -0.05 to -0.07 V tt, +0.11 to +0.17 V fast_hot | no |
| MGR 0.15/1 with its gate on d4 (3/7 VDC), MR 4/0.5, cascode MRC 4/0.13 with its gate on d6 | stress clean; release lag -0.15 / -0.12 / -0.10 V (tt / ss / ff) | **yes** |

- MGR (0.15/1, gate on d4): at the release point (VDC near 0.6 V, d4 near 0.26 V) it is subthreshold
  and weak, but its channel is 10 times shorter, so `gr` dips only 13 mV (tt, 10 ns fall).
- MRC (PMOS 4/0.13, gate on d6 = VDC/7, its own well): MR's drain `x` stays above VSS, so MR
  never holds H's full 1.5 V against a `gr` below VSS. Without MRC, with the other two changes, MR's
  \|Vds\| was 1.512 V.
- MR 4/0.5 (was 2/0.5): the release comes earlier at every corner.

Device count: 36 -> 44 (seven caps, MRC).

## What ran (third cut)

Sign-off benches on the netlisted schematic (`make netlist`), 30 mismatch samples x 2 bands at each
corner (`signoff sim signoff/crobis.toml pgood --corner C`, with the pgood deck of the time, which
decayed from 1.2 V only); [min .. max] over the 60 values:

| figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| rise_v (V) | 0.613 .. 0.635 | 0.613 .. 0.634 | 0.600 .. 0.677 | 0.52 .. 0.72 |
| fall_v (V) | 0.517 .. 0.539 | 0.489 .. 0.514 | 0.514 .. 0.576 | - |
| hyst_v (mV) | 90 .. 99 | 117 .. 127 | 82 .. 101 | >= 50 (budget 80 .. 150) |
| early_v (V) | 0.613 .. 0.635 | 0.613 .. 0.634 | 0.600 .. 0.677 | >= 0.52 |
| release_lag_v (mV), decay from 1.2 V only | -168 .. -136 | -138 .. -110 | -148 .. -54 | <= 50 |

Idle bench, tt (`signoff sim signoff/crobis.toml idle --corner tt`): i_por_na 219.6 nA (budget 250 nA),
i_lim_por_na 281.8 nA (row 400 nA), both bands.

Node stress, the porstress bench of the time (`tools/porstress CORNER EDGE`, now
`signoff sim signoff/crobis.toml porstress --corner C`) on the netlist (the detector alone; with VDC at
1.5 V a device across the rails reads 1.5000 V):

| corner, edge | rise: largest \|Vgs\|, \|Vgd\|, \|Vds\| | fall: largest | internal nodes, lowest .. highest |
|---|---|---|---|
| tt, 10 ns | 1.5000, 1.5000, 1.5000 V | 1.5000, 1.5002 (MRP), 1.5000 V | -0.73 V (n5, fall) .. 1.4999 V (h) |
| tt, 30 ns | 1.5000, 1.5000, 1.5000 V | 1.5000, 1.5001 (MRP), 1.5000 V | -0.61 V (n4, fall) .. 1.4999 V |
| slow_cold, 10 ns | 1.5000, 1.5000, 1.5000 V | 1.5000, 1.5002 (MRP), 1.5000 V | -0.74 V (n5, fall) .. 1.4999 V |
| slow_cold, 30 ns | 1.5000, 1.5000, 1.5000 V | 1.5000, 1.5001 (MRP), 1.5000 V | -0.63 V (n4, fall) .. 1.4999 V |
| fast_hot, 10 ns | 1.5000, 1.4994, 1.5000 V | 1.5000, 1.4994, 1.4998 V | -0.72 V (n5, fall) .. 1.4994 V |
| fast_hot, 30 ns | 1.5000, 1.4994, 1.5000 V | 1.5000, 1.4994, 1.4998 V | -0.61 V (n4, fall) .. 1.4994 V |

The same bench in Tcl (`signoff sim signoff/crobis.toml porstress --corner tt`, unchanged detector)
prints oxide_10ns_v 1.5002 V (MRP), vds_10ns_v 1.5000 V, oxide_30ns_v 1.5001 V, vds_30ns_v 1.5000 V and
internal nodes from -0.727 V (n5) to 1.4999 V, as above. slow_cold and fast_hot were not rerun with it.

MRP's 1.5002 V is PGOOD (lagging VDC on the fall) against `gr` 13 mV below VSS; it is 0.2 mV over,
about the solver's tolerance (reltol 1e-4 of 1.5 V). Below VSS: on the rises the PMOS stack's nodes
p1..p3 (down to -0.44 V, slow_cold 10 ns), on the falls the NMOS stack's nodes (down to one junction drop,
-0.74 V, as before the caps): their gates are low at the same time, so no device is stressed, but
those junctions forward-bias for a few ns.

Clamp bench, 0 dBm stepped on (`signoff sim signoff/crobis.toml clamp --corner C`, runs from0, from12,
fromonset, both bands). The bench prints the macro's worst device; the detector's own worst device
comes from the same raw files (largest |Vgs|, |Vgd|, |Vds|, |Vgb| over the detector's sg13_lv devices):

| corner | VDC max (V) | detector's worst device (V) | macro's worst oxide (V), where | pgood_vdc_v (V) |
|---|---|---|---|---|
| tt | 1.114 .. 1.651 | 1.651 (MP1 \|Vgs\| = VDC) | 3.31, crobis_bank KC1/KC2 | 1.476 .. 1.522 |
| slow_cold | 1.651 .. 1.707 | 1.707 (MP1 \|Vgs\| = VDC) | 3.34, crobis_bank KC1/KC2 | 1.455 .. 1.484 |
| fast_hot | 1.084 .. 1.465 | 1.465 (MP1 \|Vgs\| = VDC) | 3.04, crobis_bank KC1/KC2 | 1.276 .. 1.317 |

No detector device sees more than VDC max in these runs: the worst is VDC itself across MP1's gate
(VSS) and source (VDC). Before the third cut the clamp bench's worst device of the
whole macro was in the detector (tt band 0: xpor.xmn6 oxide 4.33 V, xpor.xmn7 Vds 4.88 V); it is now in
crobis_bank. A hand copy of the from0 run (tt, band 0) with the second cut's detector gives VDC max
1.612 V and PGOOD's first assertion at VDC 1.522 V, the same as with the third cut (1.522 V), so the
stack caps did not move pgood_vdc_v.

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

## What ran (second cut)

The runs are copies of the pgood deck of the time on the netlisted schematic (`build/netlist/crobis_por.spice`),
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

Static trips of the second cut's netlisted block come from a DC sweep up then down, 2 mV steps
(`build/hand/por2/dcs/`):

| corner | static rise (V) | static fall (V) | static hysteresis (mV) |
|---|---|---|---|
| tt 27 C | 0.605 | 0.557 | 48 |
| ss 0 C | 0.607 | 0.569 | 38 |
| ff 70 C | 0.609 | 0.555 | 54 |

## Limits and untested

- **In the clamp bench VDC itself exceeds 1.5 V** (up to 1.65 V at tt and 1.71 V at slow_cold: the
  limiter's open vdc_max failure). The detector's devices that span the rails (MP1, MOP, MON, MRP) then see VDC; none of its
  nodes goes above VDC, so its worst device equals VDC max, and 1.5 V is met only once VDC is held.
- **In the 0 dBm step PGOOD first asserts only at VDC 1.28 to 1.52 V** (clamp bench, three corners;
  row pgood_rf >= 0.52 V is met): on VDC's 12 to 25 mV/ns climb the nA sense node lags by tens of ns.
  The second cut gave the same 1.522 V at tt band 0.
- **The stack node caps (4 fF each) were checked on 10 and 30 ns edges only**; faster edges were not
  run.
- **The hysteresis depends on the ramp rate.** 56..110 mV static, 115..147 mV on the 12 mV/us ramp
  (Thresholds and hysteresis). A VDC slower than the bench gets the static figure. MN9 at 0.15/10
  (a switched part of 2/9) gave 60..118 mV static but up to 154 mV on the ramp, over the 150 mV budget.
- **The release is late from settled levels below about 1 V** (row release_lag, R18): see
  "Release from a settled level".
- **The static rise has a tail at fast_hot.** `make pgood-300` (results/por_static_300.csv) gives a
  static rise of 0.573 to 0.732 V over 300 fast_hot samples, mean 0.614 V and sigma 20 mV; sample 67
  rises at 0.732 V, about 6 sigma out. At ff 70 C the sense node has little gain: in that sample `s`
  moves from 0.11 to 0.41 V while VDC goes from 0.5 to 0.72 V, so the trip is where `s` crosses INV1's
  threshold, and INV1's mismatch moves it. Not traced further. The static hysteresis held at least
  54 mV in all 900 samples, and the ramp's rise 0.587 to 0.692 V.
- Not tested:
  - sf/fs corners. The trip amplifies a Vthn-Vthp difference by about 1/(1 - a) = 7;
  - -40/125 C;
  - band 1 (it does not enter the pgood bench: the two bands give the same figures);
  - a VDC decay slower than 100 ns that starts below 0.9 V.
- Removing MRS1..MRS3 was tried, to save devices. It lowered the ff slow-ramp rise to 0.573 V, so
  the state of the PMOS stack's nodes after a brown-out matters at ff; they stay.
