# crobis_lim: NMOS shunt limiter (first cut)

**Second attempt (real-macro step bench): the schematic is unchanged; vdc_max is still not met.** See
"Second attempt" at the end.
**Third attempt (level-gated rate path): the schematic is still unchanged; vdc_max is still not met.** See
"Third attempt" at the end.

Ports `VDC VSS`. Schematic `xschem/crobis_lim.sch` (symbol `xschem/crobis_lim.sym`), bench
`bench/lim.sp` (rows lim_response, lim_ring, lim_hold). Status: the DC window, idle budgets and sink budget
are met at tt 27 C, ss 0 C and ff 70 C, and so is row lim_hold; rows lim_response and lim_ring are **not
met** at any corner, nor is the earlier fast-step aim (VDC <= 1.25 V for 0.8 mA steps); after a cold start
at ff 70 C VDC sags for about 2 us. Details below.

## Bench

`bench/lim.sp` holds the limiter alone, each case on its own instance, in two transient runs. The first
forces VDC: the I-V ramp (0.95 and 1.0 V held 25 us for i_lim_0p95_na and i_lim_1p0_na, then 0.1 mV/us
through the onset for v_at_1ua_v, v_at_0p5ma_v and v_at_1ma_v), and on a second instance 20 us at 1.0 V,
three 2 us holds at 1.2 V 1 us apart, and 400 us at 1.0 V. hold_change_pct compares the mean current
over the last 50 us after the holds with the mean over the last 5 us before them, and the two drift
figures show each window's change against the window before it. hold_release_us records how long after
the last hold the current stays above 1.1 times its value before them.

The second run takes its levels from the first run's onset (v_at_1ua_v) and 1 mA point at the same
corner. Two instances are fed from 2.5 V behind 7 kohm into 6 pF, one stepped from 0 V with every node
at 0 V and one from a source held 0.1 V below the onset (v_below_v), each step over 1 ns.
i_10ns_ma is the limiter's current 10 ns after VDC first crosses the onset, the lower of the two, and
vpeak_7k_v the higher VDC peak. Two more instances are fed from a current source into 6 pF || 20 kohm,
ramped from 0 in 10 us to the 20 kohm current at the ramp's 1 uA or 1 mA point plus that shunt current,
held 50 us and stepped up by 10 %. ring_1ua_pct and ring_1ma_pct are the dip below the final VDC (mean of
the last 10 us) after the peak, as a percentage of the peak above it, and ring_pct the larger.
tail_1ua_mv and tail_1ma_mv give VDC's peak-to-peak over that last window, so a loop that never settles
shows there. One corner takes about 40 s. The first cut's figures (signoff sim of the lim bench at each
corner, commit 355ae31):

| figure | row | tt 27 C | ss 0 C | ff 70 C |
|---|---|---|---|---|
| i_10ns_ma (from 0 V / from below the onset) | >= 0.2 mA | **0.060 / 0.027** | **0.062 / 0.015** | **0.060 / 0.053** |
| vpeak_7k_v (from 0 V / from below the onset) | | 2.20 / 2.34 | 2.31 / 2.38 | 1.95 / 2.18 |
| ring_1ua_pct (tail_1ua_mv) | <= 25 % | **154** (121) | **117** (0.0) | **113** (6.6) |
| ring_1ma_pct | <= 25 % | **52** | **44** | **56** |
| hold_change_pct (hold_release_us) | <= 10 % | 0.001 (34) | 2.05 (109) | 0.000 (29) |

Behind 7 kohm the first cut's shunt takes over only at VDC's peak, 120 to 215 ns after the step, so 10 ns
after the onset it draws 15 to 62 uA. On the +10 % step at 1 uA the loop slews: at tt it falls into a
limit cycle of about 0.99 to 1.12 V, at ff 70 C it still rings 100 us later, and at ss 0 C it settles
after several cycles. After the 1.2 V holds the shunt stays on at 2.2 to 3.6 mA for about 10 to 20 us
and then lets go, so the settled current returns (row lim_hold) while the release is slow.

## Topology

```
 VDC ─┬──────────┬────────────┬──────────────┬───────────────┬─────────┬──────
      MA1 (P)    MB3 (N)      MCA (P, A1)    MPD (P diode)   MPY (P)   MP3 (P, gate Y)   MS drain, CFF, CY
      A1         B2           X ── CC ── Y   D1              Y         G ── MR (replica diode) ── MS gate
      MA2 (P)    MB2 (N)      MCB (N, B1)    MD (N, B1)      MN2 (N, gate X)
      VSS        B1 ─ MB1     CX to VSS
```

- Stack A: two PMOS diodes (MA1, MA2, each body on its own source) from VDC: I_A ~ exp((VDC - 2 V_p)/(2 n U_T)).
- Stack B: three NMOS diodes (MB3..MB1): I_B ~ exp((VDC - 3 V_n)/(3 n U_T)).
- Comparator X: MCA copies I_A up, MCB copies 1.2 x I_B down. I_A grows faster with VDC than I_B, so X
  goes high where 1.2 I_B = I_A: that crossing is the onset. It is a ratio of two currents, not a
  threshold sum.
- Stage 2: MN2 (gate X) against MPY, which carries 2 x I_B (through MD and MPD). The B copy is
  strongest at low VDC, so Y stays at VDC below the onset. CC (Y to X) is the Miller compensation.
- Output: MP3 (gate Y) feeds the shunt gate G. The pull-down on G is MR, a diode-connected 1/20
  replica of the shunt, so the shunt carries 20 to 70 x I(MP3) and G sits at the shunt's own
  threshold at every corner. CFF (VDC to G) is the feed-forward cap of R6.
- CY (VDC to Y) and CX (X to VSS) keep Y high and X low while VDC ramps, for the cold start.

Gain from VDC to the shunt gate between the 1 uA and 1 mA points (.dc on the netlist): at least 200 at
tt (0.22 V of gate swing in under 1 mV), 650 at ss 0 C and 57 at ff 70 C (0.435 V of gate swing in 7.6 mV).
The R5 requirement of gain >= 20 is met.

## Sizing equations and the onset's corner shift (as computed)

In weak inversion, with the same n for both types and I_0 the specific current of each stack:

    I_A = I_0A exp((V - 2 V_p) / (2 n U_T)),   I_B = I_0B exp((V - 3 V_n) / (3 n U_T))
    onset: I_A = r I_B (r = W_MCB / W_MCA = 1.2)
    =>  V_on = 6 (V_p - V_n) + 6 n U_T ln(r I_0B / I_0A)

The threshold terms cancel except for the difference V_p - V_n, and P and N move together between
corners. Term 1 is taken from the kit: V_SG,p - V_GS,n of W/L = 1 diodes at 10 nA, by .op (run folder
build/hand/lim/char/). It is 0.130 V at tt 27 C, 0.124 V at ss 0 C and 0.124 V at ff 70 C. Times 6,
that is -36 mV at both corners. Term 2 is PTAT: 1.063 - 0.78 = 0.283 V at 300 K, so -26 mV at 0 C and
+40 mV at 70 C.

| | computed shift | computed V_on | measured V at 1 uA (.dc) | measured V at 1 mA (.dc) |
|---|---|---|---|---|
| tt 27 C | (reference) | 1.063 V | 1.063 V | 1.063 V |
| ss 0 C | -36 - 26 = -62 mV | 1.001 V | 1.040 V (-23 mV) | 1.041 V |
| ff 70 C | -36 + 40 = +4 mV | 1.067 V | 1.018 V (-45 mV) | 1.026 V |

The first-order model does not predict the measured shifts well. Each A element sits at about 0.53 V,
which is moderate inversion; the upper B elements carry body effect; n differs between N and P. The
measured shift is the design figure. Both the computed and the measured shifts lie inside the window
the rows leave: the ff 70 C onset must stay above 0.95 V, and the ss 0 C 0.5 mA point must stay at or
below 1.2 V. For comparison, a plain P + N diode stack at 10 nA, computed from the same device table,
moves +152 mV at ss 0 C and -184 mV at ff 70 C. That misses the window, which is why this block
compares two stacks instead (R5).

Sizes: I_A and I_B are about 10 nA each at 1.0 V tt. That needs W/L = 0.15/16 (A) and 0.15/40 (B),
which are long bias devices; they can be drawn as series segments. L_B/L_A = 2.5 was found by sweep
(k = 2, 2.5, 3, 3.5, 4): 2.5 gave the smallest spread of the trip (tt 1.137, ss 1.100, ff 1.113 V with
MCB = 0.20u). The MCB width then sets the level: 0.15u gave 1.005 V, 0.18u gives 1.06 V. Shunt
20u/0.13u in 8 fingers: 1 mA needs Vgs = 0.85 V at ss 0 C for 10u, and L = 0.13u leaks least of
0.13/0.2/0.3u (12 nA per 10u at ff 70 C, Vgs = 0). Every device's reason is written beside it in the
schematic.

## What was run and what it showed

Deck `bench/lim.sp` as it was before the bench above replaced its 0.8 mA ideal steps (commit 81f5e81),
with the netlist from the conventions' xschem command (build/netlist/crobis_lim.spice). Corner copies
were made in build/hand/lim/final/{tt,ss,ff}/ (mos_ss + res/cap_wcs + .temp 0; mos_ff + res/cap_bcs +
.temp 70) and run with tools/handsim, at most two at a time.

| figure | budget | tt 27 C | ss 0 C | ff 70 C |
|---|---|---|---|---|
| i_lim_0p95_na | ff: <= 1000 | 55.5 | 20.2 | 368 |
| i_lim_1p0_na | tt: <= 100 | 66.6 | 25.0 | 564 |
| v_at_1ua_v | | 1.067 | 1.047 | 1.019 |
| v_at_0p5ma_v | ss: <= 1.20 | 1.068 | 1.049 | 1.029 |
| v_at_1ma_v | aim <= 1.2 | 1.069 | 1.049 | 1.030 |
| v_settled_v (0.8 mA) | | 1.065 | 1.043 | 1.026 |
| vmax_from0_v | <= 1.25 | **3.72** | **4.09** | **3.24** |
| vmax_from094_v | <= 1.25 | **4.15** | **4.44** | **3.58** |
| vmax_fromonset_v | <= 1.25 | **4.01** | **4.24** | **3.43** |
| small_peak_mv (0.8 -> 0.9 mA) | | 81 | 78 | 89 |
| small_ring_pct | | 53 | 46 | 59 |

The I-V is read on a 0.1 mV/us ramp. At 10 mV/us the ramp read 45 mV high, because the DC loop is slow
near its onset. The 0.1 mV/us ramp agrees with .dc within 5 mV (tt). After the small step the loop
rings once (one dip of about half the peak) and settles within a few microseconds. Without CC it limit-cycles
between 0.6 and 1.5 V.

Extra runs (run folder build/hand/lim/final/, not in the deck):
- **Cold start.** The proxy is a 6 pF || 20 kohm node fed from 1.88 V through 20 kohm (0.94 V final,
  t90 = 139 ns without the limiter). t90 is 187 ns (tt), 185 ns (ss 0 C) and 195 ns (ff 70 C). At
  ff 70 C VDC then sags to 0.67 V around 1 us and is back at 0.93 V by 3 us. With 5 kohm (t90 = 56 ns
  bare) t90 is 73, 72 and 75 ns, and the ff 70 C sag reaches 0.65 V. Cause: stack B's gate node B1
  settles in about 2 us, so until then the B copies are weak and MP3 turns on. CFF costs start time:
  in an earlier variant, removing it took t90 from 188 to 149 ns.
- **Steps of 0.35 mA** (the review's 0 dBm estimate), same node: VDC reaches 2.9, 3.2 and 2.5 V from 0 V
  and 3.2, 3.4 and 2.8 V from 0.94 V (tt, ss, ff). It then undershoots to 0.56 to 0.68 V for about
  1 us and settles at the DC level.

## Why the step requirement is not met

From 0.94 V, or from just below the onset, VDC has 0.15 to 0.31 V of headroom to 1.25 V. An ideal
0.8 mA step crosses that in 1.3 to 2.5 ns (0.35 mA: about 3 to 6 ns). Over that headroom the shunt must
go from tens of nA to 0.3 to 0.75 mA: more than four decades, which needs about 0.45 V of gate swing.
So the path from VDC to the gate needs a voltage gain near 2 at about 1 ns.

- Every node of the accurate path runs on about 10 nA. X and Y slew at under 50 mV/ns even 0.2 V above
  the onset. This is the review's "gain stage on 100 nA is too slow".
- CFF with the replica pull-down only adds N x CFF (0.75 pF) to the VDC node. Without the replica, CFF
  lifts G by at most the step times CFF/(CFF + C_gate), which is the review's "lifts the gate by too
  little".
- Any path that reacts to dV/dt also fires in the cold start. The -12 dBm start ramps at 16 to 40 mV/ns,
  against 48 mV/ns (0 dBm estimate) and 133 mV/ns (bench), so there is no usable margin between them.

Variants tried, each measured in build/hand/lim/x8 and final/:
1. A 25 to 100 fF CFF gave 3.1 to 2.6 V from 0.94 V, while t90 grew 35 to 170 %.
2. A lagging-gate PMOS rate path, mirrored from a diode-biased node, did not fire in time: it needs
   0.3 to 0.5 V of lag first.
3. Armed rate paths need an enable comparator, and both they and the handover to the slow loop need
   microseconds.
4. Letting Y lag (no CY) caught the step from 0 V at 1.09 V (tt), but stalled the -12 dBm start at 0.5 V.

The DC-accurate level detector available here (the stack ratio) changes its currents by only e-fold
per 0.2 to 0.7 V. A fast, accurate level detector at 100 nA of idle was not found. Meeting vdc_max needs
one of: more bias current near the onset (the ff 70 C budget at 0.95 V has 0.6 uA left, tt has 33 nA);
a rate path with a level or time-armed enable that tolerates some cold-start loading; or a limit on the
step at the rectifier. That is a decision for the macro's owner, not for this block.

## Not tested

Mismatch: the onset carries 6 x the threshold mismatch of the stacks, so some tens of mV sigma is
expected and no samples were run. Also untested: sf/fs, -40 and 125 C, the whole macro's clamp, idle and
start benches, and thin-oxide stress in the step runs (VDC goes far above 1.5 V there, a consequence of
the failed clamp).

## Second attempt: the block on the real macro, and a fast path tried

The schematic and `bench/lim.sp` (ideal-source I-V, steps and ringing) are unchanged. No fast-path
variant met the budgets together, so none replaced the first cut (a variant that breaks the idle budget
is not an improvement). Run folder: build/hand/lim2/ (decks written per case by build/hand/lim2/gen.py,
run by real.sh with tools/handsim; the same circuit as the real-macro deck build/hand/lim2/step.sp,
which loops the four cases in one run but was not itself run in this attempt).

Real-macro deck: build/netlist/crobis_core.spice (`xcore RFP RFN BAND VDC 0 crobis_core`), bench/link.spice
(`xlink SRCP RFN crobis_link vs=... f=...`, `Vip SRCP RFP 0`), the limiter on VDC, 20 kohm || 1 pF,
`.option method=gear reltol=1e-4`, `.tran 25p 3u 0 25p uic`. Cases: from0 (0.632 V peak from t = 0),
from12 (0.200 V, stepped to 0.632 V at 1.5 us), fromon (0.260 V, stepped at 1.5 us), cold (0.159 V).

### What the real source asks for (no limiter, tt 27 C, band 0, from0)

VDC 0.74 V at 20 ns, 1.01 V at 30 ns, 1.26 V at 44 ns, 1.49 V at 100 ns, 1.61 V at 190 ns, 1.78 V mean
over 2.5 to 3 us (1.81 V max). It rises at about 25 mV/ns near 1.0 V and 12 mV/ns near 1.25 V. Read as a
Thevenin source (about 200 uA at 1.0 V while charging 6 pF, 89 uA into 20 kohm at 1.78 V) it is roughly
2.5 V behind 7 kohm: at 1.1 V the shunt has to take only about 0.13 mA, not the 0.8 mA of the ideal
bench. The margin from the onset (1.06 V) to 1.25 V is crossed in about 8 ns.

### First cut on the real macro (band 0)

| case | tt 27 C | ss 0 C | ff 70 C |
|---|---|---|---|
| from0: VDC max / mean 2.5-3 us | **1.663** / **0.600** | **1.714** / **0.654** | not run |
| from12: VDC before step / max / mean 2.5-3 us / min after step | 0.935 / **1.694** / **0.612** / **0.589** | 0.843 / **1.734** / **0.656** / **0.643** | - / **1.480** / **0.734** / - |
| fromon (0.260 V): max / mean / min after step | 1.130 / 1.058 / **0.906** | not run | not run |
| cold (0.159 V): final (mean 2.5-3 us) | 0.739 | not run | not run |

Every 0 dBm case overshoots far above 1.25 V and then sags below 1.0 V for the rest of the 3 us run
(the sag is the slow loop's wind-up; it lasts longer than on the ideal bench). At 0.260 V the first cut
is already limiting before the step (VDC 1.06 to 1.13 V), so on this macro "just below the onset" is a
source a little under 0.26 V; no such level was searched. Band 1 was not run.

### Fast-path variants tried (netlists build/hand/lim2/*.spice)

1. **Capacitive dividers on the stacks** (a, tt, ideal 30 mV/ns ramp from 0 V). Without them A1 leads
   at 0.70 x VDC (the copies' gate capacitance to VDC) and B1 lags at 0.10 x VDC (gate capacitance to
   VSS), against 0.50 and 0.296 at DC. cap_cmim 4u x 4u from A1 to VSS and 6u x 6u from VDC to B1
   make A1 = 0.50 to 0.53 x VDC and B1 = 0.28 x VDC during the ramp, so the stack currents follow VDC
   with their DC law at once. This part works and is worth keeping in a next attempt.
2. **Fast comparator into a second NMOS shunt** (second A copy 0.3u/16u and B copy 0.4u/40u into node
   XF, XF on the gate of a 3u/0.13u NMOS from VDC). The shunt's gate-drain capacitance lifts XF with
   VDC: 1 mA drawn during the 30 mV/ns ramp at 0.6 V. Dropped.
3. **Fast comparator -> inverter -> PMOS into G** (XF on MZ, an NMOS with a PMOS load MZP, gate VSS;
   its output Z on a PMOS MPF from VDC into the shunt gate G; 2u x 2u cap_cmim XF to VSS). XF still
   rises with VDC (about 0.45 x VDC from 0 V, about 0.75 x the step from 0.93 V), so the path acts as a
   capacitive level detector rather than a current comparator. Real macro, tt, band 0:
   - d1 (copies 0.6u/16u and 0.9u/40u, MZ 0.3u/0.13u, MZP 0.15u/4u, MPF 2u/0.2u): from0 VDC max
     **1.183 V**, settled 1.015 V, lowest 0.955 V; from12 **1.434 V**, then a sag to **0.771 V**,
     settled 1.002 V; cold start to 0.739 V, t90 (90 % of its own final) 1.41 us.
   - e1 (MZ 1u, MZP 0.15u/10u, MPF 4u): from12 **1.360 V**, sag to **0.818 V**; cold start 0.739 V,
     t90 1.42 us. The path costs the cold start little: VDC at 1.45 us is 0.680 V (e1), 0.682 V (d1)
     and 0.684 V (first cut). But the idle is **119 nA at 1.0 V tt** (budget 100 nA: the 4 x stack-A
     copy), 685 nA at 0.95 V ff 70 C; the fast trip falls to about 1.05 V at ff 70 C.
   Neither variant holds the step from -12 dBm: XF reaches MZ's threshold only about 0.3 V above the
   settled point, and by then VDC is past 1.25 V.

### Why it is still open, and what a next attempt should try

The current that a comparator of the two stacks can give at a useful overdrive is set by the idle
budget: stack-A currents grow e-fold per about 70 mV, so from 1.0 V to 1.2 V they grow about 17 times,
and 30 nA of idle buys about 0.5 uA at 1.2 V. That charges a 2 to 5 fF node fast enough only if the
node couples to nothing else, and XF's coupling to VDC (the long copies' channel capacitance) is
several fF. A next attempt could try: the dividers of item 1 with the slow loop itself (then CX and CY,
which only protect the cold start, may go), MCAF's coupling cancelled by an equal cap from XF to VSS
sized on the ramp, the stack currents halved to fund a 2 x fast copy, and MZ's load current made a
copy of I_B so the trip does not need 0.4 V on XF.

### Not tested in this attempt

ss and ff for the fast-path variants, band 1 for everything, the fromon case below the real onset,
step.sp as a whole deck, the ideal-source lim.sp (unchanged, figures above), loop stability of the
variants, and the thin-oxide stress of any real-macro run (VDC reached 1.7 V with the first cut).

## Third attempt: a level-gated rate path (vdc_max still not met; schematic unchanged)

**Result: no variant met vdc_max without breaking the cold start, so `xschem/crobis_lim.sch` and
`bench/lim.sp` are still the first cut.** The first cut's figures above still hold. Run folder:
build/hand/lim3/ (mk.py writes the variant netlists, real.sh + gen.py run the real-macro cases,
dcab.py and lvl.py run the DC checks).

### Stack currents measured (.dc, first cut, unit copies of MA1 and MB1)

| VDC | I_A tt | I_B tt | I_A/I_B tt | I_A/I_B ss 0 C | I_A/I_B ff 70 C |
|---|---|---|---|---|---|
| 0.75 V | 2.0 nA | 5.2 nA | 0.40 | 0.23 | 0.64 |
| 1.00 V | 14.0 nA | 14.5 nA | 0.97 | 1.03 | 1.02 |
| 1.20 V | 34.6 nA | 26.6 nA | 1.30 | 1.56 | 1.24 |

I_A grows only 2.5 times from 1.0 to 1.2 V (tt). The second attempt's estimate of 17 times assumed e-fold per
70 mV, but the stacks run in moderate inversion. So no copy of the stacks gives a strong current above the
onset. The ratio I_A/I_B passes 1 near 0.99 V at all three corners.

### Variant f1 (build/hand/lim3/f1.spice)

This is the first cut plus the second attempt's stack caps (cap_cmim 4u x 4u from A1 to VSS, 6u x 6u from VDC to B1),
plus a rate path with its own shunt:
- MPH (PMOS diode 0.15u/0.5u, VDC to H) and CH (12u x 12u, about 0.22 pF, H to VSS): H follows VDC from below.
  On a fast rise it lags.
- MPF (6u/0.5u, gate H, about 40 x MPH) sources into GF. The MPF current is about 40 x CH x dH/dt, so the path only
  conducts while VDC rises faster than a set rate. At rest it draws nothing, so the idle current is unchanged.
- MLG (PMOS 1.3u/1u, gate A1, in series above MPF) was meant to be the level gate: a copy of the A current set
  against MPDF (NMOS 0.4u/1u, gate B1, the pull-down of GF). The path would then fire only above about
  0.9 V. MSF (2u/0.13u, gate GF) is the fast shunt.

Real macro, tt 27 C, band 0 (3 us runs, 25 ps step):

| case | first cut (second attempt) | f1 |
|---|---|---|
| from0: VDC max / mean 2.5-3 us / min 1.6-3 us | 1.663 / 0.600 / - | **1.779** / **0.589** / **0.575** |
| from12: VDC before step / max / mean / min after step | 0.935 / 1.694 / 0.612 / 0.589 | **0.630** / **1.057** / 0.995 / **0.844** |
| cold (0.159 V): final | 0.739 | **0.554** (stalled) |

On the step from a held level, the rate path clamps: from12 peaks at 1.057 V. The level gate does not work,
though. In a .dc with H tied to VSS (lvl.py), GF sits within 0.03 V of VDC from 0.55 V upwards at tt: the short
MLG outweighs the short MPDF at every VDC. With MPDF widened to 2u, GF/VDC stays at 0.16 or less and *falls*
above 0.95 V. At 8u, GF/VDC stays at 0.01 or less. Swapping the gates (MLG on B1, MPDF on A1) gave no crossing
either. The 1u and 0.5u copies do not follow the law of the 16u and 40u stack devices, so the path fires during the cold
start (GF 0.52 V, H lagging VDC by 0.35 V at 800 ns) and holds VDC near 0.55 V. From 0 V the path held VDC
near 0.88 V for about 300 ns and then let go. The slow loop answered only after about 1 us, so VDC reached
1.78 V and then sagged.

### First cut: runs added in this attempt (real macro)

| case | VDC max | mean 2.5-3 us | min 1.6-3 us |
|---|---|---|---|
| from0, ff 70 C, band 0 | **1.490** | **0.727** | **0.516** |
| from0, tt, band 1 | **1.604** | **0.595** | **0.576** |
| from12, tt, band 1 (0.913 V before the step) | **1.641** | **0.607** | **0.585** |

### Why it is still open

- The slow loop needs about 1 us to answer a step on the real macro. A fast path therefore has to hold VDC for
  about 1 us, not just for the 8 ns of the first rise. A path gated only by rate lets go sooner unless k x CH is
  several pF.
- Level gating for the cold start needs copies at the stacks' own lengths. At about 20 x, those are 3u/16u and
  3u/40u (about 0.4 and 1 pF of gate on A1 and B1, which the stack caps would have to balance), and they give only
  about 0.1 to 0.2 uA of net drive at 1.1 V. That is too little for GF.
- So the next step is a decision for the macro's owner, not a sizing change: either more bias budget for a
  faster slow loop, or a limit on the step at the rectifier.

### Design failures met in this attempt

- Short-L stack copies used as a level gate: their currents do not track the 16u and 40u stack law, so the gate
  is open at every VDC, or shut, or has the wrong slope. The fix is to copy at the stack length, which was not done
  (area and drive, above).
- A rate path whose tracking node H is pulled up only by a diode: H lags by 0.35 V at the slow end of the cold
  start, so the path loads the start. The fix needs a working level gate.

### Not tested in this attempt

f1 at ss and ff, and band 1 for f1. The idle bench (bench/lim.sp) was not run on f1, because f1 fails the cold
start. Also not run: step.sp as a whole deck, the "level just below the onset" case, and ss 0 C band 1.

## Second design, attempt 1: a fast current path beside the loop (not adopted)

The attempt keeps the first cut's loop for the DC onset and adds a fast path from the same stacks. Three
copies of each stack meet at node Z at 1.27 times the B ratio, so the fast balance sits just above the
slow onset. The surplus at Z goes through a rectifier into a mirror of gain 20 (node T, held at VDC by two
stack-A copies as a dead zone) and a second mirror into the shunt gate G. Capacitive dividers on A1 and B1
make the copies follow a fast edge with their DC law. The circuit is doc/attempts/lim_fast_path.spice.
It was not adopted: it misses the step at slow_cold and from a settled start, and row lim_response.

Runs: hand decks under build/ (not committed), at tt, ss 0 C with wcs passives (slow_cold) and ff 70 C with
bcs passives (fast_hot). The DC sweep is `.dc` from 0.8 to 1.4 V. The 7 kohm case is 2.5 V behind 7 kohm
into 6 pF, from 0 V and from the source held at 0.96 V for 4 us. The macro case is the schematic core in
band 1 with the link at a 0.200 V source, stepped to 0.632 V (0 dBm) and back to 0.200 V 0.6 us later, into
20 kohm || 1 pF.

| figure | first cut | attempt 1 |
|---|---|---|
| current at 1.0 V, tt | 62 nA | 101 nA |
| current at 0.94 V, fast_hot | 349 nA | 375 nA |
| 1 uA point, tt / slow_cold / fast_hot | 1.062 / 1.040 / 1.018 V | 1.062 / 1.040 / 1.004 V |
| 0.5 mA point, tt / slow_cold / fast_hot | 1.062 / 1.040 / 1.025 V | 1.062 / 1.040 / 1.022 V |
| 7 kohm from 0 V: current 10 ns after 1.062 V, VDC peak (tt) | 61 uA, 2.21 V | 205 uA, 1.12 V |
| 7 kohm from a settled 0.96 V: the same (tt) | 53 uA, 2.29 V | 8 uA, 1.51 V |
| macro, 1 us at -12 dBm then 0 dBm: VDC max, tt / slow_cold / fast_hot | 1.69 V / - / - | 1.135 / 1.394 / 1.064 V |
| macro, 4 us at -12 dBm then 0 dBm: VDC max, tt / slow_cold | - | 1.31 / 1.48 V |
| macro, tt: lowest VDC after the step back, against the -12 dBm level | 0.41 V against 0.667 V | 0.658 V against 0.647 V |

With only 1 us at -12 dBm the stack nodes have not settled (about 1 nA into 0.3 pF at 0.66 V), and the fast
path fires earlier than it does from a settled start. The settled figures are the design's own.

Variants on the way, each measured with the same decks:

- A single lv diode as the rectifier held Z near conduction and was the fastest (1.089 V on the macro at tt),
  but it leaks about 20 nA at Z = 84 mV at fast_hot, 30 times its tt value. Through the mirrors that became
  0.85 uA at 1.0 V tt and 80 to 160 uA at 0.94 V fast_hot.
- An hv NMOS rectifier removes the leak (100 nA at tt, 227 nA at fast_hot) but Z must rise about 0.45 V on
  nA first: 1.46 V on the macro.
- A class-AB rectifier (Z held between two followers) puts its quiescent current, times the mirror gain,
  against the dead zone. Its transition band is about 0.1 to 0.2 V of Z, so it is no faster, and after an
  uncaught 7 kohm step the first cut's loop wound up and held VDC at 0.57 V.
- Gating the first cut's output by a surplus/deficit comparator meets the DC rows (0.5 mA at 1.087 V, 132 nA at
  1.0 V) but the comparator node swings rail to rail on nA and stays shut for the first microsecond of the
  step (1.63 V), and it drew 37 uA at 0.94 V at fast_hot.
- A separate fast shunt (4 to 8 um) on its own gate node, charged by a mirror of T and discharged by a copy of
  B1, reached 0.30 mA 10 ns after the onset from the settled 0.96 V (VDC peak 1.22 V behind 7 kohm), but the
  gate node integrates, so the shunt stays on below the onset: on the macro at tt it held 0 dBm at 0.82 V
  after a 1.31 V peak, and at slow_cold it loaded the -12 dBm point to 0.57 V (0.83 V without it).
- Without the dividers the copies fire on any edge: VDC held at 0.84 V at 0 dBm and the -12 dBm point loaded
  to 0.58 V. Dividers not matched to the copies' gate capacitance (8 and 10 um squares) put A1 at 0.27 to
  0.40 and B1 at 0.41 to 0.51 of VDC on an edge, against 0.500 and 0.296 at DC. The matched sizes are 6 and 7 um.

### Why it is still open

The stack comparison changes by 0.15 % per mV between 1.0 and 1.2 V at tt. Three copies carry about 42 nA at
1.0 V, so the surplus grows by about 0.06 nA per mV, and it passes the dead zone 2 to 3 ns after the balance
on a 25 mV/ns edge. Every node after it then starts from a rail on tens of nA: T needs about 9 fF over
0.35 V, the shunt gate 80 fF over 0.45 V. From a settled start this gives 8 uA 10 ns after the onset,
against the 0.2 mA of row lim_response. Twenty-five times more current there needs either copies that
carry 25 times more (far past the 150 nA at 1.0 V) or nodes held in conduction, whose standing current must
then stay under the dead zone at every corner. The lv diode's leak, which grows 30 times from tt to
fast_hot, is the obstacle to the second. The next attempt should hold T and G in conduction on a current
copied from the stacks (so that it tracks the corners) and subtract it at G, with C_out raised as far as the
start row allows.
