# Crobis review table

Each design-review finding (shared design review, R1 to R11) and the later review cases, with the bench or
figure that shows it and its status now. Figures name their run; "tt" runs are `signoff sim` at tt.

| ID | what it asks | shown by | status |
|---|---|---|---|
| R1 | clamps referenced to threshold-tracking levels, not bare rails; the bootstrapped bridge beats the plain one | xschem/crobis_rect.sch (VBN, VBP fed from RF through RB/RBP into diode loads LB/LBP); bench/rect.sp (`make design`) | built. rect bench, tt, hand run: PCE 74.9 % against 48.9 % for the plain copy at 1.23 V peak, 77.2 % against 64.6 % at 1.00 V, 55.1 % against 53.2 % at 0.60 V (about -20 dBm). Finding differs from the plan: at -12 dBm the best gate offset is negative (NMOS gate trough -0.26 V): the gain is less reverse conduction, not more drive. Corners of the rect bench not run yet. |
| R2 | gate peak <= 1.5 V design, <= 1.65 V hard; boost falls as the swing grows | clamp bench figure oxide_v, own row `oxide` (max 1.65 V), row `vds` | built; open (rows oxide, vds pending). The narrow long clamps (0.15/3u) make the offset fall with swing. The detector's stack nodes were driven to 4 to 7 V on fast VDC edges (clamp bench tt: xpor.xmn6 4.33 V); its third cut holds every detector device to 1.50 V on 10 and 30 ns edges (the porstress bench, three corners). What remains comes from the 0 dBm swing that the limiter does not hold (bank pump diodes KC1/KC2 about 3.3 V, VDC itself 1.65 to 1.71 V). |
| R3 | rest path on every boosted gate; rectifier after RF off <= 50 nA | RN1/RN2/RP1/RP2 (tau about 0.3 us); idle bench figure i_rest_na, own row `rect_idle` | built, met: band 0 was 69 nA before the bleed MBL on the bank rail (docs/failures.md); row rect_idle in the README's run. |
| R4 | steady state includes the bootstrap nodes; each search step a fresh run | bench/pce.tcl: drift of VDC < 0.1 % and of each bootstrap node < 1 mV between windows 3 us apart; each step from 0 V | built. The 100 us slow_cold make target is not built yet (pending). |
| R5 | limiter onset from a level with a computed corner shift; gain >= 20 | docs/blocks/crobis_lim.md (onset equation, computed and measured shifts); bench/lim.sp I-V ramp | built (onset 1.04 to 1.07 V over corners, gain >= 57) |
| R6 | limiter follows the 0 dBm step; feed-forward cap | clamp bench vdc_max_v (steps from 0 V, from -12 dBm, from below the onset) | open: vdc_max is missed (pending, with its figure) |
| R7 | band switch gate from an RF-derived rail present before VDC | crobis_bank VSW pump; start bench t90 in band 0; docs/failures.md (stall fixed) | built; open. Bank bench (bench/bank.sp, rows bank_q, bank_on at slow_cold): q_min 15 at tt (VDC 0.55 V, rail 0.61 V), 1.02 at slow_cold; Q >= 100 only from VDC 1.06 V at tt. The rail is only 1.1 to 1.3 x VDC. Attempt 1 (a regulated doubler) reached 109.5 at tt and 113.8 at fast_hot but did not start at slow_cold and slowed the band-0 start; not adopted (docs/failures.md). At slow_cold band 0 the -12 dBm start stalls near 0.44 V (row final_match pending). |
| R8 | switch off-state at the RF common mode through >= 1 Mohm; pulled to VSS when on | RA/RBB (about 2 Mohm), MPA/MPB; clamp bench sw_min_v, own row `bank_junction` | built; see README |
| R9 | PGOOD trip spread computed <= +-60 mV before mismatch | docs/blocks/crobis_por.md; pgood bench with 30 samples at three corners | built: static trips 0.605/0.607/0.609 V (tt/ss/ff) |
| R10 | release with no bias current; fast ramp and decay in the bench; release lag <= 50 mV | crobis_por H/MR path; pgood bench; own row `release_lag` | built |
| R18 | release lag <= 50 mV from every settled level (1.2, 0.9 and 0.7 V) | pgood bench figures lag12_v, lag09_v, lag07_v; own row `release_lag` (the worst) | bench built; open: lag +0.18 to +0.30 V from 0.7 V and +0.04 to +0.14 V from 0.9 V at tt, slow_cold and fast_hot (docs/blocks/crobis_por.md) |
| R11 | t90 against a warm run; whole-cycle windows with interpolated edges | bench/start.tcl (final_match_pct, own row `final_match`); meas/meas.tcl and tests/meas.test (sine into RC) | built |

The second review's cases (issue 4) are in doc/design_review.rst.
