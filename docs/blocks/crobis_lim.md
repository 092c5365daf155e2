# crobis_lim: NMOS shunt limiter (first cut)

Ports `VDC VSS`. Schematic `xschem/crobis_lim.sch` (symbol `xschem/crobis_lim.sym`), design bench
`bench/lim.sp`. Status: the DC window, idle budgets, sink budget and small-signal stability are met at
tt 27 C, ss 0 C and ff 70 C; the fast-step requirement (VDC <= 1.25 V for 0.8 mA steps) is **not met**,
by a wide margin, at any corner; after a cold start at ff 70 C VDC sags for about 2 us. Details below.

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

Deck `bench/lim.sp` with the netlist from the conventions' xschem command (build/netlist/crobis_lim.spice).
Corner copies were made in build/hand/lim/final/{tt,ss,ff}/ (mos_ss + res/cap_wcs + .temp 0; mos_ff +
res/cap_bcs + .temp 70) and run with tools/handsim, at most two at a time.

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
