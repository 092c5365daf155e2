# Design failures

Each entry: what failed, its cause, the fix (or "open"). Runs named are hand runs with tools/handsim at tt
unless a corner is given, or signoff's benches (`signoff sim signoff/crobis.toml BENCH --corner C`).

## crobis_rect
- **Plain cross-coupled bridge far below the PCE budget.** Ideal 1.25 V differential source, 2u/4u devices,
  tt: 57 % (20u/40u: 22 %). Cause: reverse conduction while |V(RFP,RFN)| < VDC, growing with width. Fix: the
  bootstrapped gates sit below the plain drive in the off phase (NMOS gate trough about -0.26 V); 77 % on
  the same source (bench/rect.sp, peak a: 74.9 % against 48.9 % for the plain copy).
- **Clamp reference fed from RF peaks rose with the drive.** VBN reached 0.40 V at -12 dBm with a weak
  diode load, and PCE fell to 68.9 %. Cause: feed current grows with the swing against a load set for low
  currents. Fix: weaker feed (RB 0.15/12u), stronger load (LB 0.5/1u): VBN 0.26 V, 74.7 %.
- **Clamp reference fed from VDC by a diode stack drew 217 nA at idle.** Cause: a VDC-fed bias does not
  vanish with no RF when VDC is held. Fix: dropped; VBN and VBP are fed from the RF nodes only.
- **A 5.2 us PCE run was not steady.** A bootstrap node (GP1) still moved 1.44 mV between windows 3 us
  apart (limit 1 mV), time constant about 0.35 us. Fix: 6 us runs (windows end at 3 and 6 us).

- **VCR 55.5 % at the sf crossing (open).** make crossings, vcr bench, sf at 27 C, both bands: VDC 0.555 V
  at 1.00 V peak, against 76.9 % at fs and 73.5 % at ss with bcs passives (the row asks 65 % at every
  corner). Cause: not the bridge but the limiter, whose onset falls to 0.64 V at sf (lim_dc in the same
  run), so it shunts the rail (doc/corners.md). Listed in signoff/pending (crossings).

## crobis_bank
- **Cold start stalled near 0.45 V for about 1 us in band 0 (review R7).** Core alone, -12 dBm available:
  VDC 0.49 V at 200 ns, 0.45 V until 800 ns, 90 % only after 1.2 us. Cause: the switch-gate rail VSW
  followed VDC (31 fF pump caps, 0.3u diodes, 55 fF hold cap), so the switch sat near threshold and band 0
  started on the 434 MHz tuning. Fix: 123 fF pump caps, 1u diodes, 25 fF hold cap: 90 % at about 560 ns.
- **The rectifier drew 69 nA after RF off in band 0 (review R3 budget 50 nA).** Cause: VSW stayed up after
  RF stopped (only a three-diode clamp to VSS), so the switch and its pull-downs stayed on and RA conducted
  RFP's leakage to VSS. Fix: MBL, a long NMOS that bleeds VSW in about 2 us.
- **Switch-gate rail only 1.1 to 1.3 x VDC: branch Q far below the budget (row bank_q, open).** Bank bench
  (signoff sim, band 0): q_min 15 at tt (VDC 0.55 V, VSW 0.61 V), 1.02 at slow_cold (VDC 0.52 V, VSW
  0.49 V); Q reaches 100 only from VDC 1.06 V at tt. Cause: the pump CC1/KC1/DV1 loses two NMOS diode
  drops with body effect, and the ZS clamp draws 0.3 uA at 1 V tt. At the top drive (1.60 V peak) the rail
  goes to 1.70 V, and the pump's X nodes see the RF swing (clamp bench: KC1/KC2 3.3 V).
- **Bank rail, attempt 1 for bank_q (not adopted; work kept out of the product).** A cross-coupled doubler
  (CP1/CP2 4u x 4u, 0.3u N/P pairs) pumping from a node IN that VDC feeds through a PMOS MU, regulated by a
  ratio comparator on VSW (four PMOS 0.15/1u diodes against six NMOS 0.15/3u; trip 1.41/1.42/1.39 V at
  ss 0 C/tt/ff 70 C by .dc), switch 12u/6 fingers (R_on 55.5 ohm tt at 1.2 V gate), RA/RBB gated by BAND.
  Figures (signoff sim): bank q_min 109.5 tt, 113.8 fast_hot, but 1.3 slow_cold; idle i_rest_na 21.3/21.5
  nA tt; start tt band 0 t90 1116 ns (row 1000 ns; 605 ns with the adopted bank), band 1 219 ns; start
  slow_cold band 1: the warm run collapsed to 0.008 V. Causes: below about 0.6 V on VSW the comparator
  carries pA, its output floats up, MU stays off and the pump pulls IN below VSS (no start at slow_cold,
  slow band-0 start at tt); in band 1 the rail sits above BAND = VDC, so the selector's PMOS MSP turns on
  and closes the switch (read from the circuit, not shown by a run). A diode-stack onset for the
  regulation spread about 0.45 V over corners and was dropped. A next attempt needs the comparator's
  output held (or MU on) while the comparator is starved, and a selector powered from VSW (a cross-coupled
  level shifter fed by BAND and its inverse) that holds the switch gate at VSS in band 1.
- **The bank bench's Q passed with the switch open.** In attempt 1 at slow_cold the rail did not start at
  0.8 V peak (VSW 0.28 V), yet Q was 113: an open switch leaves a nearly lossless capacitive branch. Fix:
  the bench also prints on_X, the branch current against that of a closed switch (C_S/2 across the pins),
  and its lowest value on_min over the counted peaks; own row bank_on.
- **Second design: a detector with a plain long inverter stopped the pump at 0.7 to 0.8 V.** Core with an
  ideal 1.3 V peak source, tt, 2 us (hand run): VSW 0.70 V (band 0), 0.82 V (band 1), EN at 0.04 V. Cause:
  with both inverter devices 0.15/30 the NMOS is far stronger, so the inverter tripped at X = 0.2 V, and X
  sat at 0.23 to 0.29 V while the stack nodes were still settling. Fix: EN is pulled up by MIP, a copy of
  stack A (gate on A1), and pulled down by MIN (0.15/8) from X. The detector then trips at 1.40, 1.46 and
  1.23 V (tt, ss 0 C, ff 70 C, .dc) and draws 80, 32 and 138 nA there.
- **Detector stacks that did not trip where needed.** Two PMOS against three NMOS diodes (the limiter's
  ratio) leaves weak inversion near 1.45 V and never trips below 2 V; three PMOS against four NMOS with
  16/40 um lengths never tripped below 1.8 V; stacks with both device types in each tripped at pA at ss
  0 C. A 0.15/4 output inverter drew 0.25 to 0.45 uA at the trip (about 1 pp of PCE). Kept: three PMOS
  0.15/11 against four NMOS 0.15/40, MCB 0.15/40.
- **Rail overshoot in a fast start, and a slow release (open).** Ideal 1.3 V peak source stepped on from
  0 V, tt: VSW reached 1.91 V at 280 ns, and the pump then stayed off for more than 2 us, VSW falling to
  1.0 V. Cause: the detector runs on tens of nA, and CA, which keeps MCA off while VSW rises, also carries
  A1 down with VSW afterwards. The two diodes MK1/MK2 to VDC do not bound this case (VDC is already near
  1 V). In the -12 dBm cold starts of the start bench the rail peaks at 1.44 V (tt) and 1.33 V (slow_cold),
  and in the bank bench at slow_cold it sits at 1.18 to 1.24 V for VDC above 0.8 V, below the 1.46 V trip.
- **The rail cycles between 0.9 and 1.6 V at the PCE point (open).** pce bench, tt, band 0, at the
  target level (step 2, 6 us): VSW 1.62 V at 0.5 us, 0.91 V at 4 us, 1.59 V at 5 us, while VDC moves
  0.3 to 0.4 % between the windows, so the search called the run not steady and ran it again for 12 us
  (band 1 the same, 0.42 %). Cause: the detector's memory (CA carries A1 down with VSW, so X stays high
  far below the trip) and its slowness against the pump make a relaxation cycle of about 4.5 us instead
  of a regulated rail. A next cut needs a detector without that memory (no bootstrap of A1, or one that
  is reset when EN is low) and a pump slowed to the detector's speed.
- **Tuning moved with the new rail.** With the switch at 20 um and CS 9.44 um (small-signal delta C
  unchanged) the band-1 tank C rose by 18 fF (ideal 1.1 V peak drive, VDC held at 0.9 V, tt: 340.7 against
  322.7 fF), because the old pump caps and the new switch load the pins differently at large signal. Fix:
  CS 10.78 um and CF 9.67 um: 373.5 and 322.3 fF in bands 0 and 1 (old bank 374.5 and 322.7 fF).
- **The bank bench's loop lost its values.** signoff sim, bank, slow_cold: "vector vdc_v_{a} is not
  available". Cause: ngspice substitutes {$x} in let and meas names but not inside an if expression.
  Fix: each pass copies its values to fixed names (q, on, vdc_now) before the comparison.
- **Bank rail, attempt 3 as first cut: no start at slow_cold.** The second design without CA, CX, CEN, MIP
  and MIN: MU a 20:1 PMOS mirror of MDX, the diode load of the comparison node X, and a start feed MUB
  (0.15/2) gated by X2, where a doubled copy of stack A meets a copy of MB1. bank bench at slow_cold
  (`signoff sim signoff/crobis.toml bank --corner slow_cold -j 2 --out build/signoff/bank_sc`): q_min
  1.20, on_min 6.6 % (VSW 0.24 V at VDC 0.517 V). Hand run of the whole macro at the PCE point (tt, band
  0, link source 0.2 V peak, 6 us): VSW 0.28 V, IN -0.27 V, VDC 0.52 V. Cause: below about 0.7 V on VSW
  both stacks carry pA, so MDX gives MU nothing to mirror, and X2 floats up with VSW and leaves MUB off
  (source-gate 0.27 V). The pump then pulls IN below VSS.
- **Attempt 3 with a start cap on X2: the rail winds up and creeps.** CX2 (2 x 2 um) holds X2 low and MUB
  is 1/0.13 um. Hand runs (tools/handsim) use the bank bench's core and ideal source at one peak, or the
  pce bench's macro and link at a fixed source. Core with a 0.8 V peak ideal source at slow_cold (3 us):
  VSW 1.14 V at VDC 0.514 V. Whole macro at the PCE point as above: VSW overshoots to 1.57 V at 0.4 us, X
  winds up to 1.39 V, VSW sags to 1.09 V at 2.3 us and creeps to 1.30 V by 6 us, and VDC is 0.9359 V over
  2.9 to 3 us against 0.9373 V over 5.9 to 6 us (0.15 %, over the pce bench's 0.1 %). A PMOS diode from X
  to VDC and a 9 um HS left the overshoot at 1.57 V (ideal 1.05 V peak, tt). Cause: X and X2 integrate
  differences of nA on several fF, and the stack nodes, each loaded by 0.15/40 um gates, settle in
  microseconds at those currents, so the proportional loop is slow. VDC follows VSW through the switch's
  on-resistance.
- **Attempt 3 bounded by one diode into VDC: steady, but the rail misses both ends (not adopted).**
  MK (PMOS diode from VSW to VDC) replaces MK1/MK2, MU (1/0.13 um) is gated by X alone, X is held low by
  CX (2 x 2 um), MCA is 0.15/16 um so the stop lies above the diode's level, and MSW is 30 um. Hand runs
  as above (VSW less VDC at slow_cold, 0.8 V peak ideal source; PCE point at tt, whole macro):

  | MK | slow_cold VSW - VDC | PCE point VSW, 3 / 6 us | PCE point VDC, 3 / 6 us |
  |---|---|---|---|
  | MK1/MK2 as before (X2 start, MSW 20 um, MCA 0.15/11 um) | 0.63 V | 1.23 / 1.30 V | 0.9359 / 0.9373 V |
  | NMOS 1/0.5 um (MSW 20 um, MCA 0.15/11 um) | 0.32 V | not run | not run |
  | PMOS 0.15/0.5 um | 0.50 V | 1.609 / 1.623 V | 0.9308 / 0.9304 V |
  | PMOS 1/0.5 um (doc/attempts/bank_third_design.patch) | 0.40 V | 1.466 / 1.467 V | 0.9223 / 0.9229 V |

  The diode has no memory, so the rail is steady, and it returns the pump's excess to VDC. With the 1/0.5
  um diode the pce bench at tt in band 0 landed without repeating its long run (VDC drift 0.065 %,
  bootstrap nodes 0.61 mV) at 70.61 % against the first design's 70.71 % (CI's run in README), with VSW at
  1.49 V (`signoff sim signoff/crobis.toml pce --corner tt --at band=0 -j 2 --out
  build/signoff/pce3_tt_b0`). At a fixed source level VDC is lower than with MK1/MK2, but the pins also
  take less power, so PCE hardly moves. The bank bench at slow_cold gave q_min 98.6 at VDC 0.514 V (VSW
  0.919 V) with on_min 99.94 %, and VSW 1.57 and 1.63 V at VDC 1.06 and 1.33 V (`signoff sim
  signoff/crobis.toml bank --corner slow_cold -j 2 --out build/signoff/bank3_sc`). The start bench
  (`signoff sim signoff/crobis.toml start --corner C -j 2 --out build/signoff/start3_C`) gave, in band 0
  and band 1: t90 1012.5 and 224.9 ns, final_match 0.13 and 0.09 %, vdc_final 0.738 and 0.712 V at tt; at
  slow_cold band 0 the cold run stalled at 0.395 V against the warm run's 0.621 V (no t90), with VSW at
  0.47 to 0.53 V, and band 1 gave t90 117.6 ns, final_match 0.96 % and vdc_final 0.578 V. In band 1 the
  switch gate stayed below 0.18 V at both corners. The idle bench at tt (`signoff sim signoff/crobis.toml
  idle --corner tt -j 2 --out build/signoff/idle3_tt`) gave i_rest_na 21.3 and 21.9 nA. The slow_cold
  stall, rerun by hand with more nodes saved: X stays at 0.03 V, so MU is fully on, yet IN stays at -0.04
  to -0.09 V, because MU's source-gate voltage is only VDC (0.35 to 0.50 V), under the PMOS threshold at
  slow_cold. The pump then works from VSS and gives 0.47 to 0.53 V, so the switch stays near its threshold
  and band 0 detunes. The bank bench hides this, since its ideal source lifts VDC to 0.514 V whatever the
  switch does. Cause of the rail's levels: at tt the feed is limited only by the pump, so a diode that
  holds VSW under 1.5 V there also conducts at VDC + 0.4 V at slow_cold, and above VDC = 1.0 V the diode's
  level is over the switch's 1.5 V while the raised stop has not yet acted. A copy of MK (0.15/0.5 um,
  drain on X) that throttles the feed by the diode's own current left VSW only 0.28 V above VDC at
  slow_cold, because nothing but MCB pulls X down there and X floated to 0.28 V. A next cut needs that
  copy with a pull-down on X that is defined at VDC = 0.5 V at slow_cold, a feed whose gate drive comes
  from VSW rather than from VDC (the second design's NMOS follower), and a stop for VDC above 1.0 V whose
  nodes settle within the pump's time. Tank of this design (hand runs: ideal 1.1 V peak across the pins,
  VDC held at 0.9 V, tt, quadrature part of the pin current's fundamental over 3.1 to 3.2 us): CF 9.67 um
  and CS 10.78 um give 396.0 and 351.5 fF in bands 0 and 1 against 396.6 and 344.8 fF for the first design
  in the same runs, and CF 9.56 um with CS 11.22 um give 396.9 and 345.7 fF. Against the first design's CF
  10 um and CS 9.3 um that trim is -13.0 fF on each CF and +59.4 fF on each CS. The same method reads the
  first design 22 fF above the figures in doc/blocks/crobis_bank.md, so only differences are quoted.
- **The band-0 cold start stalls at tt on the extracted core (open).** CI's run of commit 0a2409f, start
  bench, tt band 0: the cold run ends at 0.429 V against the warm run's 0.730 V, with the switch-gate rail
  at 0.426 V, below VDC, for the whole 3 us (on the schematic with estimated wire loads CI gave t90 603 ns
  there). Cause: the first design's rail is about VDC at low drive (row bank_q), so the start sat near the
  stall already (t90 603 ns against the row's 1000 ns). The extracted core differs from the schematic by
  its wiring capacitance and by the retuned CF and CS; which of them tips the start over was not
  separated by a run. The rail needs the design that three attempts have not given (rows bank_q, start,
  final_match). A start run on the schematic core with today's CF and CS and no core wiring
  (`signoff sim signoff/crobis.toml start --corner tt --at band=0 --schematic -j 1`, commit 33d8cb2)
  collapsed in both runs: the warm run from 1.0 V fell to 5.2 mV and the cold run ended near 0.1 V, so
  the start row read a false 4.6 ns that row vdc_final rejects (R14). CF and CS are sized for the drawn
  core's wiring, so that schematic is tuned above 402 MHz, and with a rail near VDC the band-0 start
  holds only where the tank is close to its centre. That run cannot separate wiring from retuning either,
  since the schematic no longer has the capacitance that the retune assumes.

## crobis_lim (detail: doc/blocks/crobis_lim.md)
- **Plain diode-stack onset spread 0.3 to 0.6 V over corners.** Cause: a sum of thresholds. Fix: the onset
  compares the currents of two stacks (about 40 mV spread).
- **Divider-tap comparator tripped at 0.67 / 0.54 / 1.06 V (tt/ss/ff).** Cause: N/P slope differences
  multiplied by the divider ratio. Abandoned.
- **Shunt on at 0.57 V at ff 70 C.** Cause: stage-2 load too weak against a leaky NMOS. Fix: load from
  stack B, long MN2.
- **Limit cycle 0.89 to 1.13 V.** Cause: three slow nA nodes in the loop. Fix: Miller cap CC.
- **0.86 uA at 0.95 V, ff 70 C.** Cause: MP3 leakage times the replica ratio. Fix: MP3 length 0.2 um.
- **VDC 1.66 to 1.73 V at 0 dBm on the real macro, then a sag to about 0.6 V (open).** Cause: every node of
  the loop runs on nA, so the shunt acts about 300 ns late while VDC rises at 12 to 25 mV/ns; after acting
  the loop holds the shunt on until VDC has fallen far below the onset. Attempts 1 and 2 recorded in
  doc/blocks/crobis_lim.md (best: 1.18 V from 0 V but 1.43 V from the -12 dBm point, variant d1, not adopted).
- **Fast paths triggered by the comparator node.** Its coupling to VDC makes it a capacitive level detector;
  a second shunt on it drew 1 mA at 0.6 V during ramps. Dropped.
- **Second design, attempt 1: a fast current path beside the loop (open).** Rectified surplus of three stack
  copies through two mirrors into the shunt gate: the 0 dBm step on the macro fell from 1.69 to 1.135 V at tt
  after 1 us at -12 dBm, but from a settled start it reached 1.31 V at tt and 1.48 V at slow_cold, and the
  7 kohm case gave 8 uA 10 ns after the onset. Cause: the stack comparison's surplus grows by about 0.06 nA
  per mV, and every node after the rectifier starts from a rail on tens of nA; a rectifier held in conduction
  (one lv diode) was fast but its leak at fast_hot put 80 to 160 uA on VDC at 0.94 V. Not adopted
  (doc/blocks/crobis_lim.md, doc/attempts/lim_fast_path.spice).

## crobis_por (detail: doc/blocks/crobis_por.md)
- **Release far too late on the 100 ns decay.** Cause: a DC-ratio sense on nA. Fix: release from a held copy
  of VDC (H) through MR, with no bias current (R10).
- **PGOOD never released after decays.** Cause: a cap from VDC onto the inverter node pushed it below 0.
  Fix: cap removed, stronger inverter pull-up.
- **PGOOD left floating at 0.1 to 0.35 V after a decay, counted as asserted.** Fix: MRP pull-down, lockout MI1L.
- **Stack nodes held 0.26 V after a collapse and asserted PGOOD at 0.29 V.** Fix: reset devices MRS.
- **Stack nodes driven to 4 to 7 V on fast VDC edges; the macro's oxide figure came from them.** Detector
  alone, VDC 0 -> 1.5 V in 10 ns from discharged nodes (tools/porstress, since replaced by bench/porstress.tcl; tt): MN6 |Vgs| 6.14 V, MN7 |Vds|
  6.78 V, n6 6.8 V at 5 ns (30 ns: 4.95 V and 5.51 V); clamp bench tt band 0: xpor.xmn6 oxide 4.33 V, xmn7
  Vds 4.88 V. Cause: each inner node of MN1..MN8 (0.15/10) had only its junction (about 0.05 fF); on a fast
  tap edge it sits between two saturated 10 um channels, whose quasi-static charge model feeds the node
  from the gate with almost no capacitance of its own, and it runs away until the channels conduct.
  Fix: a 4 fF cap_cmim (1.6 x 1.6 um) from each of n1..n6 and nh to VSS (CN1..CN6, CNH): no node above
  VDC at tt, slow_cold and fast_hot, 10 and 30 ns edges; every device within 1.5 V but MRP, 1.5002 V on the
  10 ns fall (tools/porstress, since replaced by bench/porstress.tcl).
- **gr pulled to -0.21 V on a 10 ns VDC fall: MR |Vds| 1.70 V, MRS1 |Vgd| 1.57 V.** Cause: MGR (0.15/10,
  gate on VDC) couples its channel charge into gr faster than its own on-resistance can return it
  (the dip scales with L^2). Tried and dropped: MGR's gate on H (no release in the 100 ns decay, early_v
  0.30 V, tt); MGR 0.15/0.5..0.15/5 on VDC with MR up to 8/0.5 (release lag +0.06..+0.23 V at tt, no release
  at fast_hot); a 14 to
  100 fF cap on gr (the dip barely moves, since it is the coupled current times MGR's resistance, and the
  release is lost: lag +0.26..+0.28 V); a cascode on MR with its gate on VSS (its middle node drifts to 0 V and is
  pulled below it: MR |Vds| 1.53..1.55 V). Fix: MGR 0.15/1 with its gate on d4 (3/7 VDC), subthreshold-weak at
  the release point and short, so gr dips only 13 mV; MRC (4/0.13, gate on d6) between MR and gr keeps
  MR's drain above VSS; MR 4/0.5 so the release comes earlier at every corner.
- **Rise at 0.48 V at ss 0 C on every ramp (first cut).** Cause: the tap reset MRT held the divider tap at
  VSS while VDC recovered, and the divider's 46 pA lost against 1.4 nA of gate leakage. Fix: MRT removed,
  divider diodes ten times wider: rise 0.624 V at ss 0 C.
- **Static hysteresis 30 to 54 mV, under the specification's 50 mV; the bench's ramp hid it.** Whole
  macro, VDC forced through 100 ohm, 30 samples a corner: 61 of 93 cases under 50 mV, the worst 30.3 mV
  at slow_cold; the detector alone gave 34.5 to 68.0 mV (por_static bench). Cause: MSW shorted one of
  the eight stack devices, so the pull-down changed by only 8/7, and rows pgood_hyst and por_hyst read
  the 12 mV/us ramp, whose sense-node lag adds 40 to 80 mV. Fix: MN9 (0.15/8) in series with MN8, both
  shorted by MSW (88/70), and C2 (45 fF) from the tap to VSS; rows pgood_static_rise and
  pgood_static_hyst judge the static thresholds. Tried (`signoff sim` of por_static and pgood, 30
  samples, three corners): MN9 0.15/10 alone, static 60 to 113 mV but 207 mV on the first slow ramp at
  ss; with C2 static 60 to 118 mV and up to 154 mV on the pgood bench's ramp, over the 150 mV budget;
  CS 14 to 10 fF on top, still 152 mV. C2 at 30, 60 and 100 fF (ss, nominal): 45 fF brings the first
  slow rise at ss from 0.683 to 0.638 V without lowering the trip on 10 ns to 10 us edges.
- **Static rise at 0.732 V in one of 300 fast_hot samples (open, noted).** `make pgood-300`: sample 67,
  about 6 sigma from the corner's mean of 0.614 V, the same on a 50 ms ramp. Cause as far as traced: at
  ff 70 C the sense node has little gain (`s` 0.11 to 0.41 V over VDC 0.5 to 0.72 V), so INV1's
  threshold and its mismatch set the trip. Not mended (signoff/pending, pgood_300).
- **PGOOD's release depends on the level VDC decays from (R18); not mended.** Pgood bench with decays
  (tau 100 ns) from settled 1.2, 0.9 and 0.7 V, 30 samples x 2 bands: release lag -0.17..-0.05 V from
  1.2 V, but +0.04..+0.14 V from 0.9 V and +0.18..+0.30 V from 0.7 V at tt, slow_cold and fast_hot.
  Cause: MR fires only once VDC has fallen about |Vtp| plus some overdrive (0.3 to 0.45 V) below the held
  copy H, since it must swing `gr` (about 10 fF) in a few ns; from 0.7 V the fall threshold is only
  0.18 V below. Tried on the detector alone (tt unless named; release VDC from 1.2 / 0.9 / 0.7 V against
  a slow-ramp fall of 0.531 V, third cut 0.678 / 0.436 / 0.279 V):
  - MR 16/0.5, MGR's gate on d4 or d5: 0.671 / 0.418 / 0.261 V and 0.686 / 0.420 / 0.260 V.
  - MR 40/0.5, MGR on d5: 0.236 / 0.069 / 0.001 V. MR's gate capacitance to VDC pulls H and `x` down
    with VDC, so the held copy is lost.
  - CH 0.73 pF (22 x 22 um), MR 8/0.5: 0.779 / 0.496 / 0.299 V (slow_cold 0.719 / 0.428 / 0.219 V
    against a fall of 0.505 V). CH 1.35 pF with MR 16/0.5: 0.804 / 0.455 / 0.264 V.
  - MPH's gate on tap (2/1) or d2 (1/1) with MR 24/1, so that H follows VDC through a device whose
    strength falls with VDC: no release in any decay; `x` is pulled to -0.2 V by MR's gate-drain
    capacitance while H - VDC is only 0.28 V.
  Not fixed. Any comparison of VDC with a level that does not scale with it needs a biased comparator,
  and every zero-current rest point leaves the release device a threshold short of conducting, while
  the idle budget (220 nA at 1.0 V, 219.6 nA used) leaves no room for a standing bias.
- **Release attempt (doc/attempts/por_release.patch, not adopted): release_lag still +0.187 V.** MR's gate
  moved from VDC to the tap, so it rests at |Vgs| = VDC/7 (about 1 nA at 1.0 V) and fires after a drop of
  about 0.3 V instead of 0.42 V; MRC removed; CH 0.18 -> 0.49 pF; divider 200 -> 185 um (62.6 nA at 1.0 V,
  tt) to pay for MR's rest current. `signoff sim signoff/crobis.toml pgood --corner C -j 2 --out
  build/signoff/pgood_C`, 30 samples x 2 bands: lag07_v +0.119..+0.142 V (tt), +0.160..+0.187 V
  (slow_cold), +0.077..+0.135 V (fast_hot); the decays from 1.2 and 0.9 V release early at every corner,
  and rise, hysteresis and early_v stay as in the third cut. One tt run (band 0, sample 14) stopped with
  "timestep too small" in the limiter (xlim.d1, 49.6 us). Idle (`signoff sim signoff/crobis.toml idle
  --corner tt`): i_por_na 215.95 nA. Porstress (`signoff sim signoff/crobis.toml porstress --corner C`):
  MRP's |Vgd| 1.5005 V (tt) and 1.5007 V (slow_cold) on the 10 ns fall, every |Vds| 1.5000 V.
  The search before it ran on the detector alone (a copy of the pgood deck with crobis_por in place of
  the macro, `tools/handsim`, nominal tt, lag from 1.2 / 0.9 / 0.7 V, idle current at 1.0 V):
  - third cut: -0.148 / +0.095 / +0.251 V, 219.6 nA; the attempt: -0.358 / -0.064 / +0.135 V, 215.9 nA.
  - the attempt with MR 4/0.13, 8/0.5 or 2/0.13: lag07 +0.123 V (219.6 nA), +0.132 V, +0.137 V; with
    MRP 2/0.13: +0.132 V; with a second PMOS from H onto `sb` (gate on the tap, 2/0.13 or 1/0.5),
    so that INV1 is flipped directly: +0.139 and +0.136 V, since MI1N holds `sb` harder than MR's
    subthreshold current at the release.
  - MR's gate on d2 (5/7 VDC), MRP 2/0.13: +0.075 V at 250.4 nA (slow_cold +0.124 V); on d2 with 0.3/0.5, 1/0.13
    or 0.15/1: +0.153 V (221.4 nA), +0.100 V (244.8 nA), +0.215 V; on d3: +0.038 V at 352.7 nA. A
    standing pre-bias of about 135 nA is what meets the row at tt, and slow_cold needs more.
  - the fall's own current, without H: a cap from VDC (0.2 to 0.49 pF) onto a node `q` held at VSS by
    an NMOS gated from the tap, d2 or d3, and a common-gate NMOS from `q` pulling `s`, or a node that
    turns on a PMOS from VDC onto `gr`: lag07 +0.25 to +0.33 V, or no release at all where the NMOS on
    `q` was strong (1/0.5). While that NMOS carries less than the cap's current, `q` follows VDC down, so
    its swing is never more than VDC's own drop, and it must swing about a threshold before the common-gate
    device carries the microamps that flip a node in a few ns. With MRP 2/0.13 these variants also
    asserted PGOOD at 0.20 to 0.26 V on a rising ramp (early_v, cause not traced).
  - MR biased from H through a small diode PMOS and a leakage sink, its gate coupled to VDC by a cap:
    every rising ramp lifts the gate above the bias and only the pA sink brings it back, so early_v fell
    to 0.21 V and the decays from 0.9 and 0.7 V did not release.
  Cause, the same for every variant: a device with no standing bias needs about a threshold more |Vgs|
  to carry the hundreds of nA that move `gr` in a few ns, and the only level it can take that from is the
  drop below the held level (or VDC's own drop); from 0.7 V the fall threshold is only 0.17 to 0.26 V
  below. A detector that releases within 50 mV from every level needs either a standing bias of the
  order of 100 nA at 1.0 V in the release path, or the sense stack's 141 nA at 1.0 V (of the detector's
  220 nA) given back to it.
- **The pgood deck took about 20 s a run and came with a PWL of 2,000 lines from no committed
  source.** 21.1 s at tt with a 20 ns max step (25,229 points); 10.5 s with 1 us, since every PWL point
  is a breakpoint and the decays were sampled every 5 ns. Fix: `bench/pgood.tcl` writes the deck, each
  decay an analytic term beside the ramp PWL, max step 200 ns: 5.8 s (3,772 points). Against 20 ns
  steps, rise_v moves 0.6 mV and fall_v 0.02 mV.
- **Two of 120 runs stopped with "timestep too small" at a 1 us max step** (tt band 1 sample 2, bank
  node x1 at 258 us; slow_cold band 0 sample 26, rfp at 139 us, both on the slow ramp). Fix: 200 ns;
  both then ran clean, as they did at 500 ns.

## crobis_core layout
- **Layout of the bank's second design (doc/attempts/bank_second_design_layout.patch, not adopted).**
  LVS missed the band's DA2 and DB2 tracks, first named A2 and B2, because `land` reads a name ending in
  2 after a half-cell net as the mirrored half's net (fix: DA1, DA2, DB1 to DB3). LU.a in the MA1/MCA
  well, 27 um from its one tap (fix: a second tap). TM1.a slivers beside the 2 um caps' top-plate tabs
  (fix: tabs centred on the plate).
- **The extracted core detunes the tank.** signoff sim of the pce bench at tt with crobis_core's layout key
  and the bank at CF 10 um, CS 9.3 um: the search needed 0.252 V (band 0) and 0.301 V (band 1) of source
  for -12 dBm into the pins, a loss of 4.04 and 5.72 dB against 2.23 and 2.49 dB on the schematic (row
  loss, 3 dB), while PCE rose to 72.5 and 73.4 %. Cause: the layout adds capacitance on the RF pins
  (wiring, about 25 fF a pin to VSS and 6 fF between them, and the bridge's drain junctions) on top of
  the bank's caps. A first retune (CF 9.03 um, CS 10.14 um) centred the tank on the 0.39 uH coil instead
  of on the schematic's tuning and left the band step 4.5 fF too large (tools/tankcap: 401.3 and 344.9 fF
  against 397.0 and 345.2 fF). Fix: CF 9.03 um and CS 9.84 um in the schematic and the layout, so the
  extracted core gives 396.7 and 344.5 fF (doc/blocks/crobis_core_layout.md, Tank). With the layout key,
  `signoff sim signoff/crobis.toml pce --corner tt -j 2 --out build/signoff/pce_tt` gives PCE 72.15 and
  74.59 % and a loss of 2.20 and 2.40 dB. The vcr bench at tt and the pce bench at slow_cold and fast_hot
  also meet their rows (figures and commands in the same section).
Runs named are `signoff run signoff/core.toml --only drc` (the kit's KLayout deck), `--only lvs` and
`--only spec` on the GDS from `make layout`.
- **84 via enclosure errors (V1.c1, M2.c1, V2.c1, M3.c1).** Cause: Magic's smallest via area (0.26 um)
  leaves 0.035 um of metal round the 0.19 um cut, and the deck wants 0.05 um on two opposite sides. Fix:
  every via1 and via2 is drawn with both metals 0.6 um long in y (proc `cut`).
- **Metal2 below its minimum area (M2.d) at the long devices' gate vias.** Same fix (0.26 x 0.6 um pads).
- **Latch-up spacing (LU.b) at nine NMOS in the device row,** more than 20 um from the substrate ring.
  Fix: a 0.8 um ptap strip across the core between the device row and the gate caps.
- **TopMetal1 notches (TM1.b).** The VDC edge tab sat 1.5 um from the output cap's plate, and the pump
  cap's top-plate landing 1.35 um from the fixed cap's tab. Fix: the edge tab moved out by 0.3 um, and the
  pump cap's tab lands on its own part of the RF track.
- **Metal1 and Metal2 spacing at narrow devices (M1.b, M2.b).** A via on the end of a 0.15 um device's
  contact came within 0.18 um of its gate contact, and a gate via next to its bar left a 0.04 um notch.
  Fix: such a contact is extended 0.5 um away from the gate before its via, and the gate bar is as tall
  as the via pads.
- **VCR of the extracted core 75.03 % at tt band 1 (row core_vcr, at least 75), against 77.17 % on the
  schematic.** Hand runs of the extracted netlist: without its junction areas 75.84 %, without its
  wiring capacitors 77.33 %, without only those on GN1/GN2/GP1/GP2 77.43 %, so the loss is the gate
  nodes' wiring (17 to 18 fF a node, a quarter of it to SW or to the opposite RF pin, which swing against
  the gate). Cause: every channel track ran the half's full width, and GP lay beside SW. Fix: each track
  runs only between its outermost landings, the gate tracks lie beside B, the gate caps sit over their
  own devices with the clamp-reference loads below, and the fixed cap (bottom plate B, which drives the
  NMOS gate) sits beside the NMOS gate cap: 75.97 % (band 0) and 75.99 % (band 1), 12 fF a gate node.
  The margin stays small; the remaining gate-node load is mostly to VSS (4.2 to 4.5 fF) and VDC.

## crobis_rnm (model, doc/model.md)
- **The limiter's exponential law had no second point.** The first cut modelled the limiter as 1 uA at
  its onset rising to 0.5 mA, fitted from a DC sweep of crobis_lim alone. At tt the limiter snaps from
  0.2 uA to 1 mA within 0.5 mV at 1.0635 V, so both points fell on the same voltage. Fix: the limiter is
  a clip at its 1 uA point.
- **R_out as a line in the source peak extrapolated to the clip.** tt band 1, fit at -14.5 to -8.5 dBm
  available: R_out went from 53 to 22 kohm, and the line gave 10.6 kohm at the -12 dBm point, so the
  model held VDC at the clip and its PCE was 89.6 % against 56.2 % (pce_err_pp 33.4). R_out times the
  squared source peak stays within 5 % over the levels, because the rectifier's available DC power
  follows the available RF power. Fix: V_oc and R_out are powers of the source peak, fitted as lines
  through their logarithms (tt band 1: 0.72 pp).
- **The check run started at the clip and the limiter wound up.** The same run began at the model's VDC,
  1.0635 V, which snaps the limiter on: VDC fell to 0.836 V by 1.2 us and was still falling (15.6 % between
  windows). Fix: the check run starts at most 50 mV below the clip.
- **The fit levels left the range where the macro is a Thevenin source.** Warm from 0.5 V at -14.5 dBm
  available, band 0 collapsed to 38 mV at tt, because the band rail starts at 0 V and the switch stays
  open. At -8.5 dBm VDC reached the clip (1.065 V). A load step to 13.3 kohm pulled band 0 at -12.5 dBm
  from 0.685 to 0.513 V, which detunes it further, so R_out read 41 kohm. Fix: the run steps down from
  -10.5 through -11.5 to -12.5 dBm, the load steps to 20 kohm || 100 kohm, and a level outside 0.3 V to
  the clip less 20 mV stops the bench.
- **slow_cold band 0 is not a Thevenin source at any fit level.** With the load step at 20 kohm || 100 kohm
  the bench stops at slow_cold band 0 (VDC 0.648 V into 20 kohm, 0.461 V into 16.7 kohm at -11.5 dBm
  available), so row model_pce was never measured there. An attempt stepped the load lighter instead, to
  25 kohm (`signoff sim signoff/crobis.toml model --corner slow_cold --at band=0 -j 1` on a branch of
  commit 33d8cb2). VDC rose by 0.1 V at both upper levels (0.781 to 0.881 V and 0.650 to 0.749 V), more
  than the output resistance allows, because a higher VDC lifts the bank's switch-gate rail and tunes
  the tank closer to 402 MHz. The lowest level collapsed to 0.346 V. The fit gave V_oc0 = 3.0e5 V and
  R_out0 = 1.1e17 ohm, the model put the -12 dBm point at a 4 V source, and the check run there read
  0.91 % against the model's 0, so the row read met on a point that was never fitted. The attempt was not
  adopted. Fix to the bench: a model point outside half to twice the fit levels' source peak stops it.
  The corner needs the bank rail of rows bank_q and final_match, not a different fit.
- **A lighter step with higher fit levels traded slow_cold band 1 for band 0.** The second attempt
  (doc/attempts/model_light_step.patch) kept the 25 kohm step, moved the levels up to -10, -11 and
  -12 dBm available so that band 0 stays above 0.5 V at slow_cold, and stopped the bench on any level
  below 0.5 V. `signoff sim signoff/crobis.toml model` at each corner and band on a branch of commit
  f2b57e5 gave 0.16 and 0.39 pp at tt, 1.03 and 0.70 pp at fast_hot, and 5.52 and 5.58 pp at slow_cold
  (band 0 and 1), with range 12.9 dB at tt band 0. At slow_cold the -12 dBm point lies at a 0.227 V
  source (-8.9 dBm available), 1.1 dB above the top level, and the fitted V_oc falls with the source
  (1.65 to 1.84 V from the top level down in band 1), so the power laws overshoot there (band 0: model VDC
  1.005 V against 0.975 V). The attempt was not adopted, because the product's heavier step gives
  1.01 pp at slow_cold band 1. A fit that holds at slow_cold needs levels within about 0.5 dB of the
  point, which the tt clip (1.018 V on the top level's light segment) does not leave room for.
- **A smaller heavier step still left slow_cold band 0 without a fit.** The third attempt
  (doc/attempts/model_small_step.patch) fitted at -10, -11 and -12 dBm with the load stepping 5 %
  heavier (20 kohm || 400 kohm), which keeps the top level clear of the tt clip. `signoff sim
  signoff/crobis.toml model --corner slow_cold,tt,fast_hot --at band=0,1 -j 3` on a branch of commit
  487d110 gave 0.22 and 0.57 pp at tt, 1.80 and 1.33 pp at fast_hot and 2.81 pp at slow_cold band 1,
  but slow_cold band 0 fell to 0.355 V on the -12 dBm level's step and the bench stopped. Its range
  read 36.1 dB at slow_cold band 1, where V_oc fitted from 1.19 to 1.55 V over 2 dB and the power law
  ran on far past the levels. Not adopted: the worst met error falls from 3.30 to 2.81 pp, but the
  row stays unmeasured at slow_cold band 0 and the range figure is no longer credible. Three attempts
  are recorded, so model_pce at slow_cold band 0 waits for the bank rail.

## Benches and tools
- **The search runs cost as much as the final run.** Each search step was a 6 us run at T/100 (about 45 s
  of ngspice a microsecond on the whole macro), three to four a corner and band. P_in settles within
  0.01 dB by 1.5 us, so the search now runs 1.5 us steps and only the last run is long (tt: 9 us in all
  against 18 to 24 us). At fast_hot the limiter winds up in the start and lets go over about 3 us, so the
  short runs read P_in 0.07 to 0.19 dB off the long run's, and the 6 us run is not steady; there the
  bench moved the level and doubled the run in one step, to 24 us (CI: 91 core-minutes for the pce runs).
- **The pce runs took 91 of CI's 230 core-minutes.** Cause: every search run and the long run started
  cold, so at fast_hot each one waited out the limiter's windup (R12). Fix: only the first search run is
  cold; every later run starts with VDC at the run before's mean (.ic), and the secant of the two short
  runs sets the long run's level. fast_hot band 0 with warm long runs: 62.9158 % against the 24 us cold
  run's 62.916 %, VDC flat at 0.8965 V from 1.5 to 6 us. The long run stays 6 us, because the bootstrap
  nodes ring up again with the tank in a warm run too (slow_cold band 0: gp1 3.8 mV off its final mean
  at 1.5 us; a 4.5 us long run was not steady and doubled, and an .ic on every bootstrap node gave the
  same trajectory). `signoff sim signoff/crobis.toml pce --corner tt -j 2`: 3 runs a band (1.5, 1.5 and
  6 us), 70.76 and 72.25 % against CI's 70.71 and 72.19 %.
- **The vcr runs waited out the same windup,** 4 us from 0 V. Fix: VDC starts at 0.75 V (.ic) and the
  run is 3 us: 74.0887 % at slow_cold band 0 and 78.6091 % at fast_hot band 0 (`signoff sim ... vcr
  --corner C --at band=0`) against 74.097 % (CI) and 78.6008 % from 4 us cold runs. A 2.5 us run read
  0.04 pp low at slow_cold, where VDC still rose 0.8 mV between 2.0 and 2.5 us.
- **The idle bench forced a 0.1 ns step for 20 us.** Cause: a tstep of 0.1 ns sets ngspice's largest step.
  Fix: tstep 5 ns, so the step follows the truncation error once RF is off: the same figures to four
  digits at tt (155 s against about 300 s a run).
- **Symbol pins off by half a grid.** The hand-written symbols put pin boxes at y + 0.5, so xschem left the
  instances on nets net1..net9. Fix: boxes centred on the pin lines.
- **xschem exited 10** where a schematic's port label (ipin) differed from the symbol's direction (inout).
  Fix: iopin labels.
- **The pgood bench took 4 minutes a run with the coil across the pins.** Cause: the undriven LC tank rang
  at 400 MHz for the whole 322 us. Fix: the link's DC path (83 ohm) without its inductance: 21 s a run.
- **The pce search failed at fast_hot: not steady.** signoff run of signoff/crobis.toml, fast_hot, both bands:
  at the target level VDC moved 0.37 % and 0.43 %, a bootstrap node (GP1) 5.6 mV and 6.2 mV between the
  windows ending at 3 and 6 us. Cause: at fast_hot GP1 and the bank rail VSW still settle after 3 us (GP1
  0.648, 0.653, 0.654 V at 3, 4, 6 us). Fix: a run not steady at the target level is run again from 0 V
  for twice as long, at most twice (to 24 us); the same limits then apply between windows 3 us apart.
- **The bank bench's q_min was not measured.** signoff sim, bank, slow_cold: "vector vdc_v_a is not
  available". Cause: each tran run makes a new plot, and the measures of earlier runs stay in theirs.
  Fix: the running minimum is kept in shell variables (set qmin = "$&q_a") after each run.
- **The start bench gave no PGOOD figure where PGOOD rightly never asserted.** signoff run, slow_cold: the
  cold start ended below the detector's threshold, so "VDC at the first assertion" did not exist and the
  row could not be judged. Fix: the row pgood_start takes pgood_early_ns, the time PGOOD is asserted while
  VDC is below 0.52 V, which is defined in every run.
- **One pgood sample stopped with "timestep too small" on the extracted core.** CI's run of commit
  0a2409f, slow_cold band 1 sample 1: node rfp at 51.4 us, on the 10 us ramp after a dropout, at the
  200 ns max step. The same deck ran clean at 100 and 50 ns (rise 0.6242 and 0.6244 V). Fix: 100 ns.
- **A start that stalled left every start row without a value.** The start bench stopped with an error
  where VDC never reached 90 % of the warm run's, so final_match, vdc_final and pgood_early_ns went
  unmeasured with t90. Fix: it prints the stall and every figure but t90, so row start fails there alone
  for want of a value and the other rows are judged.
- **make pce-long timed out.** Its first run (commit 6cfda6f) used signoff/crobis.toml, whose pce bench
  has 50 minutes, and both slow_cold runs were stopped inside the 100 us run with no figure, so
  tools/sweep_csv wrote nothing. Fix: bench/pcelong.toml includes signoff/crobis.toml with patience 4.
- **make pgood-300 stopped at the static sweep's CSV.** tools/samples_csv looked only for sample folders
  named corner_band_0_sample_N, and the por_static bench takes no band (corner_sample_N). Fix: it reads
  either, by what the bench folder holds.
- **The por_static sweeps took 12 core-minutes for 90 runs.** From 0 V the mismatch models need about
  400 Newton iterations a point below 0.15 V. Fix: the sweeps start and end at 0.15 V, 2.9 core-minutes,
  every figure unchanged.
