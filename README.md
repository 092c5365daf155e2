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
20 kohm || 1 pF; PGOOD swings VSS to VDC; VSS ground and substrate.

![crobis_core layout](doc/crobis_core.png)

crobis_core (the bridge and the band bank) is drawn in Magic by `layout/crobis_core.tcl` (`make layout`;
doc/blocks/crobis_core_layout.md). It measures 131.1 x 94.0 um (12,324 um²) and passes
`signoff run signoff/core.toml` (DRC in the kit's KLayout deck, LVS, capacitance-only extraction, and
VCR of the extracted core alone, 75.97 % at tt, in CI's runs on commits b69ea6a and 212c3eb). The bank's
CF and CS are sized for the drawn core's wiring, and signoff/crobis.toml simulates the extracted core in
every bench. The Results table below is still CI's run of commit b69ea6a, on the schematic with estimated
wire loads. The extracted core's whole-macro figures run so far are in doc/blocks/crobis_core_layout.md.

## Results

The table was written by `tools/results_table` from the folder of CI's run (`.ci/run` on a clean clone of
commit b69ea6a, empty HOME, 2026-12-23): `signoff run signoff/crobis.toml` at tt, slow_cold and fast_hot
in both bands, with 30 mismatch samples on the PGOOD and limiter-onset rows. Every whole-macro figure
is from the schematic leaves with estimated wire loads. "tt band 0/1" gives the typical corner's value
(the range over the samples where the row takes them), and "worst" is the value that signoff judged, and
where. Rows marked missed are in signoff/pending with their reasons, so the verdict is SIGNOFF OPEN at
best until every row is met and every part is built.

| row | bench figure: what | limit | tt band 0 | tt band 1 | worst (where) | status |
|---|---|---|---|---|---|---|
| pce_typ | pce.pce_pct | at least 60 % | 70.71 | 72.19 | 70.713 % (tt band=0) | met on the schematic |
| pce | pce.pce_pct | at least 45 % | 70.71 | 72.19 | 62.916 % (fast_hot band=0) | met on the schematic |
| pce_stretch | pce.pce_pct | at least 60 % | 70.71 | 72.19 | 62.916 % (fast_hot band=0) | met on the schematic (stretch) |
| vcr_typ | vcr.vcr_pct | at least 75 % | 77.15 | 77.12 | 77.121 % (tt band=1) | met on the schematic |
| vcr | vcr.vcr_pct | at least 65 % | 77.15 | 77.12 | 74.097 % (slow_cold band=0) | met on the schematic |
| loss | pce.loss_db | at most 3 dB | 2.23 | 2.494 | 2.4936 dB (tt band=1) | met on the schematic |
| start | start.t90_ns | at most 1000 ns | 603.4 | 227.2 | 603.39 ns (tt band=0) | met on the schematic |
| pgood_rise | pgood.rise_v | at least 0.52, at most 0.72 V | 0.612 .. 0.6345 | 0.612 .. 0.6345 | 0.67656 V (fast_hot band=0 sample 26) | met on the schematic |
| pgood_hyst | pgood.hyst_v | at least 0.05 V | 0.08975 .. 0.09879 | 0.0892 .. 0.09879 | 0.081557 V (fast_hot band=1 sample 1) | met on the schematic |
| vdc_max | clamp.vdc_max_v | at most 1.25 V | 1.65 | 1.621 | 1.7074 V (slow_cold band=0) | missed on the schematic |
| pgood_early | pgood.early_v | at least 0.52 V | 0.6121 .. 0.6345 | 0.6121 .. 0.6347 | 0.59974 V (fast_hot band=1 sample 22) | met on the schematic |
| idle | idle.i_lim_por_na | at most 400 nA | 281.8 | 281.8 | 281.83 nA (tt band=0) | met on the schematic |
| model_pce | model.pce_err_pp | at most 5 pp | - | - |  | not measured |
| range | model.range_db | at least 12 dB | - | - |  | not measured (stretch) |
| oxide | clamp.oxide_v: largest \|Vgs\|, \|Vgd\|, \|Vgb\| of every sg13_lv device at 0 dBm, the process VGS rating (R2) | at most 1.65 V | 3.311 | 3.214 | 3.3382 V (slow_cold band=0) | missed on the schematic |
| vds | clamp.vds_max_v: largest \|Vds\| of every sg13_lv device at 0 dBm (budget: thin-oxide stress) | at most 1.5 V | 3.311 | 3.214 | 3.3382 V (slow_cold band=0) | missed on the schematic |
| bank_junction | clamp.sw_min_v: lowest band-switch terminal at 0 dBm: its junctions to the substrate never forward-biased (R8) | at least 0 V | -0.3681 | -0.3677 | -0.40161 V (slow_cold band=0) | missed on the schematic |
| pgood_rf | clamp.pgood_vdc_v: VDC at PGOOD's first assertion with real RF at 0 dBm | at least 0.52 V | 1.522 | 1.476 | 1.2757 V (fast_hot band=1) | met on the schematic |
| pgood_start | start.pgood_early_ns: time PGOOD is asserted below VDC = 0.52 V in the -12 dBm cold start, 0 where it never asserts (second review, case 2) | at most 0 ns | 0 | 0 | 0 ns (tt band=0) | met on the schematic |
| final_match | start.final_match_pct: the cold start's final VDC against the warm run's (R11) | at most 2 % | 0.1425 | 0.1399 | 18.308 % (slow_cold band=0) | missed on the schematic |
| vdc_final | start.vdc_final_v: the warm run's final VDC at -12 dBm available, inside the operating range, so that the start row cannot pass a macro that never powers up (R14) | at least 0.5 V | 0.7334 | 0.7333 | 0.43623 V (slow_cold band=0) | missed on the schematic |
| release_lag | pgood.release_lag_v: PGOOD's release below the slow ramp's fall threshold, the worst of 100 ns decays from settled 1.2, 0.9 and 0.7 V (R10, R18) | at most 0.05 V | 0.2336 .. 0.2596 | 0.2333 .. 0.2598 | 0.29915 V (slow_cold band=0 sample 2) | missed on the schematic |
| rect_idle | idle.i_rest_na: the whole macro less limiter and detector at VDC = 1.0 V, after 2 us of -12 dBm then RF off (R3) | at most 50 nA | 26.15 | 26.02 | 26.151 nA (tt band=0) | met on the schematic |
| bank_q | bank.q_min: Q of the switched bank branch (band 0, switch on) from VDC = 0.5 V up (R7) | at least 100 | - | - | 1.0214 (slow_cold) | missed on the schematic |
| bank_on | bank.on_min: branch current against a closed switch's from VDC = 0.5 V up, so that bank_q is judged with the switch in (R7) | at least 95 % | - | - | 41.43 % (slow_cold) | missed on the schematic |
| lim_onset | lim_dc.onset_v: VDC at which the limiter draws 1 uA (DC), over corners and mismatch: the onset stays above the operating range's PCE point | at least 0.95 V | 0.986 .. 1.161 | - | 0.92857 V (fast_hot sample 12) | missed on the schematic |
| lim_0p5ma | lim_dc.v_0p5ma_v: VDC at which the limiter sinks 0.5 mA (DC), over corners and mismatch (R5) | at most 1.2 V | 0.9861 .. 1.161 | - | 1.1607 V (tt sample 25) | met on the schematic |

The drawn core's own configuration, `signoff run signoff/core.toml` in the same CI run, passed: zero
DRC errors, an LVS match, and core_vcr 75.97 % (band 0) and 75.99 % (band 1) at tt on the extracted core.

## Set-up

    make          # netlist the leaves (xschem) and run the typical-corner demo: PCE and VCR in both bands
    make test     # what CI runs: netlists, decks, layout, tcltest cases, the model's Icarus test, `signoff run` on each configuration, signoff/pending

`make sim BENCH=pce CORNER=tt` runs one bench at one corner; `make design` runs the design benches;
`make layout` draws the core into build/layout/ and `make layout-png` redraws doc/crobis_core.png.
Outside CI, `make crossings` runs each block's shortest bench at the corner crossings (results/crossings.txt,
doc/corners.md) and `make mismatch-vcr` the vcr bench with 10 samples at tt (results/mismatch_vcr.txt);
`SIMFLAGS="-j 4"` limits their cores.

The project needs the machine's tools: ngspice 45 with the IHP SG13G2 kit in $PDK_ROOT, xschem, Magic, Icarus Verilog 13,
tclsh, and **signoff**, the sign-off command that judges every row of the specification (`signoff help`).
Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which CI prints.

## CI time

CI (`.ci/run`) installs what it uses, checks the EDA tools, and runs `make test`. On a clean clone of
commit b69ea6a with an empty HOME it took about 32.5 min on this machine's 8 cores (a 2-core layout job
ran beside it for its first 10 minutes): 2 min for netlists, layout and signoff/core.toml, and 30.2 min
for `signoff run signoff/crobis.toml`. Its runs added up to 230 core-minutes (`tools/bench_minutes` on
the run's folder):

| bench | runs | core-minutes | longest run, min |
|---|---|---|---|
| pce | 6 | 90.8 | 24.1 |
| clamp | 6 | 43.2 | 7.5 |
| start | 6 | 36.7 | 6.5 |
| vcr | 6 | 25.8 | 5.5 |
| pgood | 180 | 22.4 | 0.2 |
| bank | 1 | 5.6 | 5.6 |
| idle | 2 | 4.7 | 2.4 |
| lim_dc | 90 | 0.6 | 0.0 |
| all | 297 | 229.8 | |

Both figures are over CI's aims of 30 min and 200 core-minutes (pending row ci_time). The pce bench
lands its source level with 1.5 us search runs and makes one long run at that level. At fast_hot the
limiter winds up in the start (R12), so the long run is not steady after 6 us and runs again for 12 us
(24 min, the longest single run). A second CI run, on a clean clone of commit 212c3eb with `make
crossings` running beside it on 4 cores, took 2191 s and ended SIGNOFF PASS on signoff/core.toml and
SIGNOFF OPEN on signoff/crobis.toml, every failure listed in signoff/pending.

## Repository

| folder | what |
|---|---|
| xschem/ | leaf schematics and symbols: crobis_rect, crobis_bank, crobis_core, crobis_lim, crobis_por |
| spice/ | top level crobis.spice, estimated wire load of VDC to the limiter and detector |
| layout/ | crobis_core.tcl (Magic) and crobis_rail.tcl (the bank's rail and selector) |
| bench/ | ngspice decks (vcr, idle, lim, lim_dc, rect, bank, select, core_vcr), the pgood deck generator pgood.tcl, Tcl command benches (pce, start, clamp, porstress, model), the link, the crossings and mismatch configurations |
| model/ | the real-number model crobis_rnm, its Icarus testbench (`make model-test`), the model bench's Icarus driver and the fit's Tcl (doc/model.md) |
| meas/ | the Tcl that measures power, PCE and VCR from raw files (doc/meas.md) |
| tests/ | tcltest cases of meas/ and model/fit.tcl, the decks in tests/cases/ that write their raw files, the model's test parameter files, planted faults in tests/faults/ |
| signoff/ | crobis.toml, core.toml, the locked limits crobis.limits.toml, and pending |
| doc/ | block notes (doc/blocks/), failures.md, design_review.rst, corners.md, conventions.md, meas.md, model.md, the layout picture |
| results/ | recorded runs outside CI (crossings) |
| tools/ | handsim (one deck by hand), results_table (the table above), bench_minutes (core-minutes of a run), layout_png |
