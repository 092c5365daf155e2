Crobis design review
====================

One table holds every finding of the plan's reviews (R1 to R26), the four cases of the second review
and one found later (C1 to C5) and each planted fault (F1 to F4). Severity is high where a row of the specification fails or the
macro does not start, medium where a budget or the judgement of a row is at stake, and low otherwise.
Status names the run behind it: "CI" is the whole ``signoff run`` of the README's results table, and
``signoff sim`` runs are named with their bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
     - status
   * - R1
     - clamps tied to bare rails give no boost in a floating bridge, or overstress the PMOS
     - high
     - each clamp referenced to a threshold-tracking level (VBN, VBP) fed from the RF nodes
     - bench/rect.sp against a plain cross-coupled copy (``make design``)
     - fixed: 74.9 % against 48.9 % at 1.23 V peak, tt (rect bench, hand run of an earlier session)
   * - R2
     - boosted gates above the thin-oxide limit at 0 dBm
     - high
     - boost falls with swing (narrow long clamps); gate peak <= 1.5 V design
     - clamp bench oxide_v, rows oxide and vds
     - open: 3.3 V on the bank pump at 0 dBm; its diodes KC1 and KC2 exceed the limits at the -12 dBm
       point as well, so holding VDC (R12) alone does not close it
   * - R3
     - the bridge crowbars through the coil with no RF and VDC held
     - high
     - rest path on every boosted gate (RN, RP); bank rail bleed
     - idle bench i_rest_na, row rect_idle
     - met (CI)
   * - R4
     - steady state watched VDC only
     - medium
     - bootstrap nodes in the steady-state test; each search step a fresh run
     - bench/pce.tcl (windows 3 us apart)
     - met: ``make pce-long`` (100 us at slow_cold, results/pce_long.csv) gave 74.48 and 78.07 % against
       74.476 and 78.074 % from the 6 us run in CI's run of commit 72db5c1
   * - R5
     - a passive stack cannot make the limiter window
     - high
     - two stacks compared by their currents, gain stage
     - bench/lim.sp, bench/lim_dc.sp, rows lim_onset and lim_0p5ma (30 samples, three corners)
     - onset 1.02 to 1.06 V nominal; with mismatch lim_onset misses at fast_hot; at the sf crossing the
       onset falls to 0.64 V and at ff 0 C to 0.91 V (doc/corners.md; pending)
   * - R6
     - the limiter cannot follow the 0 dBm step
     - high
     - feed-forward cap from VDC to the shunt gate
     - clamp bench, row vdc_max
     - open: 1.42 to 1.71 V (limiter's second design, pending)
   * - R7
     - band switch driven from VDC only: band 0 stalls on the 434 MHz tuning
     - high
     - switch gate from an RF-pumped rail VSW that leads VDC
     - bank bench, rows bank_q and bank_on at slow_cold; start bench
     - open after three attempts: the product's first design gives q_min 1.02, on_min 41.4 % at
       slow_cold (CI); the second design reached 110.2 and 99.93 % but its rail runs a relaxation cycle,
       the third reached 98.6 and 99.94 % but stalls in the slow_cold band-0 start (signoff sim; neither
       adopted, doc/attempts/)
   * - R8
     - switch off-state bias between junction forward bias and oxide stress
     - medium
     - off: switch terminals at the RF common mode through RA/RBB (>= 1 Mohm); on: pulled to VSS
     - clamp bench sw_min_v, row bank_junction
     - open at 0 dBm (RF pins swing below VSS while the limiter does not hold VDC); RA is 1.00 Mohm at
       slow_cold, just at its floor
   * - R9
     - a threshold-built PGOOD trip spreads beyond the row
     - high
     - trip from cancelling Vthn and Vthp terms
     - pgood bench, rows pgood_rise and pgood_hyst, 30 samples at three corners
     - met at CI's corners; ``make pgood-300`` (300 samples a corner, results/pgood_300.csv and
       results/por_static_300.csv): ramp rise 0.587 to 0.692 V, static hysteresis at least 54 mV, but one
       fast_hot sample rises statically at 0.732 V (pending); at the sf crossing the rise falls to 0.438 V
       (doc/corners.md, third cut; pending)
   * - R10
     - PGOOD stays asserted as VDC collapses
     - high
     - release from a held copy of VDC with no bias current; 10 ns ramp and 100 ns decay in the bench
     - pgood bench, rows pgood_early and release_lag
     - pgood_early met; release_lag see R18
   * - R11
     - a stalled start passes t90; window edges bias PCE
     - medium
     - t90 against a warm run; whole-cycle windows with interpolated edges
     - start bench final_match_pct, row final_match; tcltest case of a sine into an RC
     - built; final_match missed at slow_cold band 0, 18.3 % (CI), the band-0 stall of R7
   * - R12
     - a limiter loop biased at nA cannot follow the 0 dBm step
     - high
     - boost the loop's bias from the onset comparison itself (limiter's second design)
     - clamp bench, lim bench on 2.5 V behind 7 kohm
     - open; the lim bench's row lim_response (0.2 mA 10 ns after the onset behind 7 kohm) is built and
       missed by the first cut; the second design's attempt 1 (a fast current path beside the loop) reached
       1.31 V at tt and 1.48 V at slow_cold on the macro from a settled -12 dBm point and was not adopted
       (doc/blocks/crobis_lim.md); the pce and vcr runs start warm, so the windup no longer sets their length
   * - R13
     - the limiter winds up and lets go at idle bias
     - high
     - pull-down strength follows the falling error; release and hold rows
     - clamp bench release run, lim bench holds
     - open; rows release_dip, release_pgood, release_settle (clamp bench) and lim_hold (lim bench) built;
       the first cut misses the three release rows and meets lim_hold, whose segments are settled, while
       the pending find lim_stays_on keeps its 30 to 110 us of wind-up after the holds
   * - R14
     - the start row passes a macro that never powers up
     - high
     - the warm run's final VDC must lie in the operating range
     - start bench vdc_final_v, row vdc_final
     - built; missed at slow_cold band 0, 0.436 V (CI, schematic) and 0.412 V on the extracted core
       (start bench, signoff sim), the band-0 stall of R7
   * - R15
     - a VSW rail clamped to VSS burns PCE
     - medium
     - the pump stops at a target that tracks VDC, with no path to VSS (bank's second design)
     - pce bench vsw_v; the rail's own current is not printed yet
     - open: the product keeps the first design's diode clamp ZS to VSS; the second design was not adopted
   * - R16
     - band 1 starts on the band-0 tuning
     - high
     - selector latch on BAND against VDC, starting with the switch off
     - start bench vswg_v, vswg_max_v in band 1
     - at the PCE point the first design's selector holds the gate at 1e-5 to 5e-5 V in band 1 and passes
       the whole rail in band 0 (select bench, rows select_on and select_off, signoff sim at three
       corners); the start with BAND tied to VDC is open in the product (first design); the second
       design kept the gate below 0.2 V there (start bench, tt and slow_cold) and was not adopted
   * - R17
     - CI cannot fit 30 minutes once the core is extracted and the model exists
     - medium
     - short search runs and one long run at the landed level; idle bench's step follows the error; the
       pgood deck's 200 ns max step
     - CI's measured time and core-minutes (README)
     - open: 2239 s and 231.0 core-minutes in CI's run of commit 72db5c1, against 1783 s and 182.8
       core-minutes for the same benches in CI's run of commit 1db7f44 (README, CI time; pending ci_time)
   * - R18
     - PGOOD's release depends on the level VDC decays from
     - high
     - decays from settled 1.2, 0.9 and 0.7 V in the bench; the detector's release is not mended (a
       level-true release needs a biased comparator that the idle budget does not leave room for)
     - pgood bench lag12_v, lag09_v, lag07_v, row release_lag
     - open: up to +0.31 V at slow_cold (CI); an attempt with the release device's gate on the tap
       reached +0.187 V (pgood bench, three corners, signoff sim) and was not adopted
       (doc/attempts/por_release.patch); ``make pgood-300`` gave 0.138 to 0.316 V over 900 samples,
       and in two slow_cold samples PGOOD was still asserted at 0.2 V in the decay from 0.7 V
   * - R19
     - a switch-gate rail fed from or stacked on VDC holds band 0 in a stable low state
     - high
     - VSW from low-drop cross-coupled stages referenced to VSS; not built yet
     - start bench (rows start, final_match, vdc_final), ``make sweep-power``
     - open: the band-0 cold start stalls at 0.429 V at tt (CI)
   * - R20
     - a limiter loop on the idle budget cannot answer the 0 dBm step
     - high
     - comparison and gain stages biased from an RF charge pump; not built yet
     - lim bench (row lim_response), clamp bench (row vdc_max)
     - open: 0.0154 mA 10 ns after the onset, VDC up to 1.77 V (CI); the second design's attempt 1 was
       not adopted (doc/blocks/crobis_lim.md)
   * - R21
     - trips from a PMOS term against an NMOS term break at sf and fs
     - high
     - each trip from terms that move together at sf and fs; not built yet
     - ``make crossings`` at sf and fs
     - open: at sf the limiter's onset is 0.64 V and the detector rises at 0.438 V (doc/corners.md, third
       cut; pending crossings)
   * - R22
     - a diode ladder sized for the start overshoots at the PCE point, one sized for the budget is slow
     - high
     - stages sized from the switch-off swings, excess returned to VDC, VSS clamp only above the PCE point;
       not built yet
     - bank bench (rows bank_q, bank_on; row rail_stress not built), pce bench's rail cost
     - open: bank_q 2.46 and bank_on 23.9 % at slow_cold (CI); rail_stress pending
   * - R23
     - at t = 0 both bands look alike to the selector
     - medium
     - the selector runs from VSW and resolves BAND against VDC below either band's detuned level; not
       built yet
     - start bench in both bands, switch gate printed (vswg_v)
     - open, with R19
   * - R24
     - a comparison of two NMOS stacks drifts with temperature
     - high
     - the onset's temperature slope cancelled by a threshold difference or a V_BE term; not built yet
     - lim_dc bench (rows lim_onset, lim_0p5ma), ``make crossings``
     - open: lim_onset 0.929 V at fast_hot (CI, first cut's onset)
   * - R25
     - no static bias inside the idle row buys a 50 mV release
     - high
     - a release boost driven by falls of VDC only; not built yet
     - pgood bench (rows release_lag, pgood_early), ``make pgood-300``
     - open: release_lag 0.313 V at slow_cold (CI)
   * - R26
     - the band-0 stall comes from a switch resting half on
     - high
     - the switch gate snaps: held at VSS until VSW can close the switch fully; not built yet
     - start and bank benches
     - open, with R19
   * - C1
     - limiter overshoot only tested from 0 V
     - high
     - the clamp bench steps 0 dBm on from 0 V, from settled -12 dBm and from just below the onset
     - clamp bench, row vdc_max
     - open (R12)
   * - C2
     - PGOOD never checked at the slope of a real cold start
     - medium
     - rising ramps of 100 ns to 10 us in the pgood bench; time PGOOD is asserted below 0.52 V in the cold
       start
     - pgood_early, row pgood_start
     - met (CI)
   * - C3
     - PGOOD reasserts early after a short dropout
     - medium
     - dropouts to 0.3 and 0.1 V with 10 ns and 100 ns rises; the detector's reset devices
     - pgood bench early_v
     - met (CI)
   * - C4
     - the steady-state test accepts a run that is still settling
     - medium
     - two windows 3 us apart; a run not steady is run again twice as long, up to 24 us
     - bench/pce.tcl
     - fixed; every corner's steady run is 6 us in CI's run of commit 1db7f44
   * - C5
     - static hysteresis 30 to 54 mV; the ramp-only rows hid it
     - high
     - MN9 with MN8 under MSW; C2 on the tap
     - rows pgood_static_rise, pgood_static_hyst
     - met: at least 56 mV (CI)
   * - F1
     - planted: the selector's latch half MLP2 fed from VDC instead of VSW
     - high
     - a patch to the bank's second design, with its [[fault]] entry
     - row bank_q (bank bench at slow_cold)
     - not in the product: it went with the bank's second design; on that design a patched copy gave q_min
       1.38, on_min 67.8 % (bank bench, signoff sim)
   * - F2
     - planted: a gate cap's bottom plate landed on the wrong channel track
     - high
     - tests/faults/cap_wrong_track.patch, a [[fault]] of signoff/core.toml
     - LVS of signoff/core.toml
     - caught: faults passed in CI's runs of signoff/core.toml (commits b69ea6a and 212c3eb)
   * - F3
     - planted: the selector's pull-down MSN takes its gate from VDC instead of BAND (schematic and layout)
     - high
     - tests/faults/selector_gate_on_vdc.patch, a [[fault]] of signoff/crobis.toml aimed at row select_on
     - select bench (bench/select.sp), row select_on
     - a patched copy gave pass_pct 0.61 to 1.22 % at the three corners against 99.999 to 100.01 % on the
       product, LVS matching on the copy (signoff sim and signoff run --only lvs,drc of signoff/core.toml)
   * - F4
     - planted: the detector's hysteresis device MN8 drawn 1.5 um wide instead of 0.15 um, so the static
       fall threshold moves up towards the rise, and the model's fitted vfall with it
     - high
     - tests/faults/hysteresis_device_wide.patch, a [[fault]] of signoff/crobis.toml aimed at row
       pgood_static_hyst (the por_static bench takes about 2 s a run)
     - por_static bench (bench/por_static.sp, the detector alone in DC sweeps), row pgood_static_hyst
     - caught on a patched copy: static hysteresis 30.0 to 63.0 mV, 71 of 90 samples under 50 mV,
       against 56.0 to 110.0 mV on the product (``signoff sim`` of por_static, 30 samples at three
       corners); caught in CI's run of commit 47475cc (faults passed)
