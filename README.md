# Crobis

Crobis is a dual-band (402/434 MHz) RF-to-DC rectifier macro on IHP SG13G2 for a battery-less medical
implant. It turns a weak differential antenna signal at 402.0 or 434.0 MHz (BAND low / high) into the
implant's rail VDC, and raises PGOOD for the digital core once VDC has passed its threshold. It has no
supply pin: the RF drive is its supply.

```
        coil (outside): 50 ohm floating source, L/2 + R/2 in each leg, Q = 30, L = 0.39 uH
  RFP ----+----------------+--------------------------+
          | crobis_bank    | crobis_rect              |           crobis_lim     crobis_por
          | C_fix + C_sw   | bootstrapped bridge      +--- VDC ---+--- shunt ---+--- detector --- PGOOD
          | NMOS switch    | 4 x (cap_cmim + clamp)   |   C_out    | two stacks  | held-copy release
  RFN ----+--------+-------+--------------------------+            |             |
  BAND --[selector, rail pumped from RF]-- SW   (crobis_core = bank + rect: drawn, 131.1 x 94.0 um)
  VSS  ------------------------------------------------------------------- substrate, ground
```

Ports (`spice/crobis.spice`, `.subckt crobis RFP RFN BAND VDC PGOOD VSS`): RFP/RFN floating RF input;
BAND static, tied to VSS (402 MHz) or VDC (434 MHz); VDC the rectified rail, 0.5 to 1.2 V, for a load of
20 kohm || 1 pF; PGOOD swings VSS to VDC; VSS ground and substrate. The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives the characteristics over corners, the main curves and the
application notes.

![crobis_core layout](doc/crobis_core.png)

crobis_core (the bridge and the band bank) is drawn in Magic by `layout/crobis_core.tcl` (`make layout`;
doc/blocks/crobis_core_layout.md). It measures 131.1 x 94.0 um (12,324 um²) and passes
`signoff run signoff/core.toml` (DRC in the kit's KLayout deck, LVS, capacitance-only extraction, and
VCR of the extracted core alone, 75.97 % at tt, in CI's run on commit 47475cc). The bank's
CF and CS are sized for the drawn core's wiring, and signoff/crobis.toml simulates the extracted core in
every bench (the tank retune is in doc/blocks/crobis_core_layout.md).

## Results

The table was written by `tools/results_table` from the folder of CI's run (`.ci/run` on a clean clone of
commit 47475cc, empty HOME, 2026-12-25): `signoff run signoff/crobis.toml` at tt, slow_cold and fast_hot
in both bands, with 30 mismatch samples on the PGOOD, static-threshold and limiter-onset rows. The PGOOD
rows read the pgood bench's 12 mV/us ramp; pgood_static_rise and pgood_static_hyst the detector's
static thresholds. crobis_core is simulated
from its extracted layout in every bench, the limiter and the detector from their schematics, so signoff
marks a row "on the schematic" wherever its bench holds those two. "tt band 0/1" gives the typical
corner's value (the range over the samples where the row takes them), and "worst" is the value that
signoff judged, and where. Rows marked missed or not measured are in signoff/pending with their reasons,
so the verdict is SIGNOFF OPEN until every row is met and every part is built.

| row | bench figure: what | limit | tt band 0 | tt band 1 | worst (where) | status |
|---|---|---|---|---|---|---|
| pce_typ | pce.pce_pct | at least 60 % | 72.17 | 74.61 | 72.172 % (tt band=0) | met on the schematic |
| pce | pce.pce_pct | at least 45 % | 72.17 | 74.61 | 64.769 % (fast_hot band=0) | met on the schematic |
| pce_stretch | pce.pce_pct | at least 60 % | 72.17 | 74.61 | 64.769 % (fast_hot band=0) | met on the schematic (stretch) |
| vcr_typ | vcr.vcr_pct | at least 75 % | 75.93 | 75.95 | 75.928 % (tt band=0) | met on the schematic |
| vcr | vcr.vcr_pct | at least 65 % | 75.93 | 75.95 | 72.3 % (slow_cold band=0) | met on the schematic |
| loss | pce.loss_db | at most 3 dB | 2.201 | 2.402 | 2.4018 dB (tt band=1) | met on the schematic |
| start | start.t90_ns | at most 1000 ns | - | - |  | not measured |
| pgood_rise | pgood.rise_v | at least 0.52, at most 0.72 V | 0.6102 .. 0.635 | 0.6102 .. 0.635 | 0.6757 V (fast_hot band=0 sample 21) | met on the schematic |
| pgood_hyst | pgood.hyst_v | at least 0.05 V | 0.1154 .. 0.1321 | 0.1154 .. 0.1321 | 0.11542 V (tt band=0 sample 30) | met on the schematic |
| vdc_max | clamp.vdc_max_v | at most 1.25 V | 1.689 | 1.661 | 1.767 V (slow_cold band=0) | missed on the schematic |
| pgood_early | pgood.early_v | at least 0.52 V | 0.6102 .. 0.6351 | 0.6102 .. 0.6351 | 0.59558 V (fast_hot band=1 sample 9) | met on the schematic |
| idle | idle.i_lim_por_na | at most 400 nA | 263.8 | 263.8 | 263.76 nA (tt band=0) | met on the schematic |
| model_pce | model.pce_err_pp | at most 5 pp | - | - |  | not measured |
| range | model.range_db | at least 12 dB | - | - |  | not measured (stretch) |
| bank_q | bank.q_min: Q of the switched bank branch (band 0, switch on) from VDC = 0.5 V up (R7) | at least 100 | - | - | 2.4565 (slow_cold) | missed |
| bank_on | bank.on_min: branch current against a closed switch's from VDC = 0.5 V up, so that bank_q is judged with the switch in (R7) | at least 95 % | - | - | 23.928 % (slow_cold) | missed |
| oxide | clamp.oxide_v: largest \|Vgs\|, \|Vgd\|, \|Vgb\| of every sg13_lv device at 0 dBm, the process VGS rating (R2) | at most 1.65 V | 3.26 | 3.181 | 3.3397 V (slow_cold band=0) | missed on the schematic |
| vds | clamp.vds_max_v: largest \|Vds\| of every sg13_lv device at 0 dBm (budget: thin-oxide stress) | at most 1.5 V | 3.26 | 3.181 | 3.3397 V (slow_cold band=0) | missed on the schematic |
| bank_junction | clamp.sw_min_v: lowest band-switch terminal at 0 dBm: its junctions to the substrate never forward-biased (R8) | at least 0 V | -0.3472 | -0.3469 | -0.37781 V (slow_cold band=0) | missed on the schematic |
| pgood_rf | clamp.pgood_vdc_v: VDC at PGOOD's first assertion with real RF at 0 dBm | at least 0.52 V | 1.558 | 1.506 | 1.3132 V (fast_hot band=1) | met on the schematic |
| release_dip | clamp.release_dip_pct: VDC's lowest point below its settled -12 dBm value after the source steps back from 0 dBm, 0 where it never dips below (R13) | at most 5 % | 51.73 | 51.78 | 52.097 % (fast_hot band=0) | missed on the schematic |
| release_pgood | clamp.release_pgood_ns: time PGOOD is deasserted from the step back from 0 dBm to -12 dBm to the run's end 2 us later, 0 where it stays asserted (R13) | at most 0 ns | 1960 | 1859 | 2001 ns (slow_cold band=0) | missed on the schematic |
| release_settle | clamp.release_err_pct: VDC 2 us after the step back from 0 dBm against its settled -12 dBm value (R13) | at most 2 % | 12.45 | 9.706 | 36.583 % (slow_cold band=0) | missed on the schematic |
| pgood_start | start.pgood_early_ns: time PGOOD is asserted below VDC = 0.52 V in the -12 dBm cold start, 0 where it never asserts (second review, case 2) | at most 0 ns | 0 | 0 | 0 ns (tt band=0) | met on the schematic |
| final_match | start.final_match_pct: the cold start's final VDC against the warm run's (R11) | at most 2 % | 41.2 | 0.1118 | 41.2 % (tt band=0) | missed on the schematic |
| vdc_final | start.vdc_final_v: the warm run's final VDC at -12 dBm available, inside the operating range, so that the start row cannot pass a macro that never powers up (R14) | at least 0.5 V | 0.7302 | 0.7446 | 0.41195 V (slow_cold band=0) | missed on the schematic |
| release_lag | pgood.release_lag_v: PGOOD's release below the slow ramp's fall threshold, the worst of 100 ns decays from settled 1.2, 0.9 and 0.7 V (R10, R18) | at most 0.05 V | 0.2047 .. 0.2352 | 0.2047 .. 0.2347 | 0.31265 V (slow_cold band=1 sample 25) | missed on the schematic |
| rect_idle | idle.i_rest_na: the whole macro less limiter and detector at VDC = 1.0 V, after 2 us of -12 dBm then RF off (R3) | at most 50 nA | 26.29 | 26.02 | 26.295 nA (tt band=0) | met on the schematic |
| select_on | select.pass_pct: band 0 at the PCE point (VDC 0.9 V, 1.1 V peak): the switch gate against the rail, so the selector passes the rail (R16) | at least 90 % | 100 | - | 99.999 % (fast_hot band=0) | met |
| select_off | select.swg_v: band 1 at the PCE point: the switch gate stays low, so the branch is out (R16) | at most 0.2 V | - | 2.22e-05 | 5.4422e-05 V (slow_cold band=1) | met |
| lim_onset | lim_dc.onset_v: VDC at which the limiter draws 1 uA (DC), over corners and mismatch: the onset stays above the operating range's PCE point | at least 0.95 V | 0.986 .. 1.161 | - | 0.92857 V (fast_hot sample 12) | missed on the schematic |
| lim_0p5ma | lim_dc.v_0p5ma_v: VDC at which the limiter sinks 0.5 mA (DC), over corners and mismatch (R5) | at most 1.2 V | 0.9861 .. 1.161 | - | 1.1607 V (tt sample 25) | met on the schematic |
| lim_response | lim.i_10ns_ma: limiter current 10 ns after VDC crosses its onset, fed 2.5 V behind 7 kohm into 6 pF from 0 V and from 0.1 V below the onset, the lower (R12) | at least 0.2 mA | 0.02661 | - | 0.015354 mA (slow_cold) | missed on the schematic |
| lim_ring | lim.ring_pct: dip below the final VDC after the peak, against the peak, on a +10 % step at 1 uA and at 1 mA of shunt current into 6 pF \|\| 20 kohm, the larger (a damping ratio of about 0.4) | at most 25 % | 154.4 | - | 154.37 % (tt) | missed on the schematic |
| lim_hold | lim.hold_change_pct: limiter current at 1.0 V, settled after three 2 us holds at 1.2 V, against its settled value before them (R13) | at most 10 % | 0.0006583 | - | 2.0516 % (slow_cold) | met on the schematic |
| por_hyst | por_dc.hyst_v: the detector's hysteresis on its first 12 mV/us ramp from discharged nodes | at least 0.05 V | 0.1226 | - | 0.12261 V (tt) | met on the schematic |
| pgood_static_rise | por_static.rise_v: the detector's static rising threshold, VDC swept up at DC, over corners and mismatch | at least 0.52, at most 0.72 V | 0.5887 .. 0.6232 | - | 0.58875 V (tt sample 23) | met on the schematic |
| pgood_static_hyst | por_static.hyst_v: the detector's static hysteresis, VDC swept up and then down at DC, over corners and mismatch: what holds PGOOD while VDC drifts slowly near the trip | at least 0.05 V | 0.0705 .. 0.0875 | - | 0.056 V (slow_cold sample 23) | met on the schematic |

Rows not measured in one place: start has no t90 at tt band 0, where the band-0 cold start stalls at
0.429 V (row bank_q's rail), and reads 95.7 to 471.4 ns at the other five corners and bands; model_pce
reads 3.29 and 0.013 pp at tt, 1.02 pp at slow_cold band 1 and 0.66 and 1.55 pp at fast_hot, and the
model bench stops at slow_cold band 0 on the same stall; range reads 10.9 dB at tt band 0 and 13.6 to
18.5 dB at the other four (each from the run's start and model folders). The bridge halves' mismatch at
tt, 10 samples a band on the schematic core before the layout key (`make mismatch-vcr`,
results/mismatch_vcr.txt): VCR 76.87 to 77.39 %, sigma 0.15 pp; on the extracted core the nominal VCR is
about 1.2 pp lower.

The datasheet's sweeps, the 300-sample PGOOD run and the 100 us slow_cold PCE run are recorded under
results/ and summed up in doc/datasheet.md. In the 300-sample PGOOD run the static hysteresis held at
least 54 mV, the ramp's rise and early_v held in all 900 samples, one fast_hot sample rose statically at
0.732 V (pending pgood_300), release_lag missed in every sample, and the 100 us run gave the 6 us run's
PCE within 0.001 pp (R4).

The drawn core's own configuration, `signoff run signoff/core.toml` in the same CI run, ended SIGNOFF PASS: zero
DRC errors, an LVS match, and core_vcr 75.97 % (band 0) and 75.99 % (band 1) at tt on the extracted core,
and LVS caught its planted layout fault. In signoff/crobis.toml row select_on caught the planted selector
fault and row pgood_static_hyst the planted hysteresis fault (faults passed in both configurations).

## Set-up

    make          # netlist the leaves (xschem) and run the typical-corner demo: PCE and VCR in both bands
    make test     # what CI runs: netlists, decks, layout, tcltest cases, the model's Icarus test, `signoff run` on each configuration, signoff/pending

`make sim BENCH=pce CORNER=tt` runs one bench at one corner; `make design` runs the design benches;
`make layout` draws the core into build/layout/ and `make layout-png` redraws doc/crobis_core.png.
Outside CI, `make crossings` runs each block's shortest bench at the corner crossings (results/crossings.txt,
doc/corners.md) and `make mismatch-vcr` the vcr bench with 10 samples at tt (results/mismatch_vcr.txt).
The datasheet's runs are make targets too, each writing its log and a CSV under results/ with the date,
commit and command it came from, failed points included:

| target | what | CSV |
|---|---|---|
| `make sweep-power` | start bench, -20 to 0 dBm available in 2 dB steps, both bands, tt, slow_cold, fast_hot | sweep_power.csv, cold_start.csv |
| `make sweep-load` | pce bench, 4 to 40 kohm at -12 dBm into the pins, both bands, tt | sweep_load.csv |
| `make pgood-300` | pgood and por_static benches, 300 mismatch samples at tt, slow_cold, fast_hot | pgood_300.csv, por_static_300.csv |
| `make pce-long` | pce bench with a 100 us final run at slow_cold, both bands (R4) | pce_long.csv |
| `make plots` | the datasheet's curves from those CSVs (gnuplot, tools/plots.gp) | doc/*.png |

`SIMFLAGS="-j 4"` limits their cores.

The project needs the machine's tools: ngspice 45 with the IHP SG13G2 kit in $PDK_ROOT, xschem, Magic, Icarus Verilog 13,
tclsh, and **signoff**, the sign-off command that judges every row of the specification (`signoff help`).
Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which CI prints.

## CI time

CI (`.ci/run`) installs what it uses, checks the EDA tools, and runs `make test`. On a clean clone of
commit 48135d0 with an empty HOME it took 2331 s (38.9 min) on this machine's 8 cores, the greater part
for `signoff run signoff/crobis.toml`. Its runs added up to 259.7 core-minutes (`tools/bench_minutes` on
the run's folder), over CI's aims of 30 min and 200 core-minutes, so ci_time stays in signoff/pending.
It gave the results table above figure for figure. CI's run of commit 47475cc took 2143 s and 241.0
core-minutes, and that of commit 2e499f2 1802 s and 200.8: the por_static bench added about 3
core-minutes and row pgood_static_hyst's fault its 90 reruns (both faults took 52 s), while the
unchanged benches ran slower on this machine from run to run (pce 46.4, 60.0 and 63.5 core-minutes,
clamp 50.0, 57.2 and 62.3).

| bench | runs | core-minutes | longest run, min |
|---|---|---|---|
| pce | 6 | 63.5 | 11.1 |
| clamp | 6 | 62.3 | 10.8 |
| start | 6 | 40.6 | 7.1 |
| pgood | 180 | 30.3 | 0.3 |
| model | 6 | 23.7 | 4.6 |
| vcr | 6 | 21.5 | 4.2 |
| bank | 1 | 5.5 | 5.5 |
| idle | 2 | 5.0 | 2.5 |
| por_static | 90 | 2.8 | 0.1 |
| lim | 3 | 1.9 | 0.7 |
| select | 6 | 1.8 | 0.3 |
| lim_dc | 90 | 0.8 | 0.0 |
| por_dc | 3 | 0.1 | 0.0 |
| all | 405 | 259.7 | |

The pce bench starts its first search run cold and every later run warm at the run before's VDC, so
the limiter's windup at fast_hot (R12) no longer sets the run's length: two 1.5 us search runs and one
6 us steady run a corner and band. The vcr runs start at VDC = 0.75 V and last 3 us. The bank rows come
first among the project's own rows, so the bank bench's single run starts as the clamp runs end (23.1
min in, in CI's run of commit 2e499f2) and no longer sets the end.

## Repository

| folder | what |
|---|---|
| xschem/ | leaf schematics and symbols: crobis_rect, crobis_bank, crobis_core, crobis_lim, crobis_por |
| spice/ | top level crobis.spice, estimated wire load of VDC to the limiter and detector |
| layout/ | crobis_core.tcl (Magic) and crobis_rail.tcl (the bank's rail and selector) |
| bench/ | ngspice decks (vcr, idle, lim, lim_dc, rect, bank, select, por_dc, core_vcr), the pgood deck generator pgood.tcl, Tcl command benches (pce, start, clamp, porstress, model), the link, the crossings, mismatch, pgood300 and pcelong configurations |
| model/ | the real-number model crobis_rnm, its Icarus testbench (`make model-test`), the model bench's Icarus driver and the fit's Tcl (doc/model.md) |
| meas/ | the Tcl that measures power, PCE and VCR from raw files (doc/meas.md) |
| tests/ | tcltest cases of meas/ and model/fit.tcl, the decks in tests/cases/ that write their raw files, the model's test parameter files, planted faults in tests/faults/ |
| signoff/ | crobis.toml, core.toml, the locked limits crobis.limits.toml, and pending |
| doc/ | block notes (doc/blocks/), failures.md, design_review.rst, corners.md, conventions.md, meas.md, model.md, the layout picture |
| results/ | recorded runs outside CI: crossings, mismatch-vcr, the sweeps, pgood-300 and pce-long with their CSVs |
| tools/ | handsim (one deck by hand), results_table (the table above), datasheet_table (the datasheet's characteristics), bench_minutes (core-minutes of a run), layout_png, sweep_csv, samples_csv and start_csv (the runs' CSVs), csv_stats (their statistics), plots.gp |
