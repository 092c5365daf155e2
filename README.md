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
  BAND --[selector, rail pumped from RF]-- SW   (crobis_core = bank + rect: the block to be drawn)
  VSS  ------------------------------------------------------------------- substrate, ground
```

Ports (`spice/crobis.spice`, `.subckt crobis RFP RFN BAND VDC PGOOD VSS`): RFP/RFN floating RF input;
BAND static, tied to VSS (402 MHz) or VDC (434 MHz); VDC the rectified rail, 0.5 to 1.2 V, for a load of
20 kohm || 1 pF; PGOOD swings VSS to VDC; VSS ground and substrate.

## Results

The table below was written by `tools/results_table` from the folder of one whole run,
`signoff run signoff/crobis.toml` (all three corners, both bands, 30 mismatch samples on the PGOOD rows),
of 2026-12-23, and CI's run on a clean clone of commit 62cf68a gave the same table: schematic leaves with estimated wire loads, no extracted layout yet. "tt band 0/1" give the
typical corner's value (the range over the 30 samples where the row takes them); "worst" is the value that
signoff judged, and where. Rows marked missed are in signoff/pending with their reasons; so the verdict is
SIGNOFF OPEN at best, never PASS, until every row is met and every part is built.

| row | bench figure: what | limit | tt band 0 | tt band 1 | worst (where) | status |
|---|---|---|---|---|---|---|
| pce_typ | pce.pce_pct | at least 60 % | 70.72 | 72.26 | 70.717 % (tt band=0) | met on the schematic |
| pce | pce.pce_pct | at least 45 % | 70.72 | 72.26 | 62.897 % (fast_hot band=0) | met on the schematic |
| pce_stretch | pce.pce_pct | at least 60 % | 70.72 | 72.26 | 62.897 % (fast_hot band=0) | met on the schematic (stretch) |
| vcr_typ | vcr.vcr_pct | at least 75 % | 77.15 | 77.12 | 77.121 % (tt band=1) | met on the schematic |
| vcr | vcr.vcr_pct | at least 65 % | 77.15 | 77.12 | 74.097 % (slow_cold band=0) | met on the schematic |
| loss | pce.loss_db | at most 3 dB | 2.229 | 2.492 | 2.4915 dB (tt band=1) | met on the schematic |
| start | start.t90_ns | at most 1000 ns | 603.4 | 227.2 | 603.39 ns (tt band=0) | met on the schematic |
| pgood_rise | pgood.rise_v | at least 0.52, at most 0.72 V | 0.6127 .. 0.6349 | 0.6127 .. 0.6349 | 0.67673 V (fast_hot band=0 sample 26) | met on the schematic |
| pgood_hyst | pgood.hyst_v | at least 0.05 V | 0.09009 .. 0.09897 | 0.09009 .. 0.09897 | 0.081947 V (fast_hot band=0 sample 1) | met on the schematic |
| vdc_max | clamp.vdc_max_v | at most 1.25 V | 1.65 | 1.621 | 1.7074 V (slow_cold band=0) | missed on the schematic |
| pgood_early | pgood.early_v | at least 0.52 V | 0.6129 .. 0.635 | 0.6129 .. 0.635 | 0.60026 V (fast_hot band=1 sample 22) | met on the schematic |
| idle | idle.i_lim_por_na | at most 400 nA | 281.8 | 281.8 | 281.83 nA (tt band=0) | met on the schematic |
| model_pce | model.pce_err_pp | at most 5 pp | - | - |  | not measured |
| range | model.range_db | at least 12 dB | - | - |  | not measured (stretch) |
| oxide | clamp.oxide_v: largest \|Vgs\|, \|Vgd\|, \|Vgb\| of every sg13_lv device at 0 dBm, the process VGS rating (R2) | at most 1.65 V | 3.311 | 3.214 | 3.3382 V (slow_cold band=0) | missed on the schematic |
| vds | clamp.vds_max_v: largest \|Vds\| of every sg13_lv device at 0 dBm (budget: thin-oxide stress) | at most 1.5 V | 3.311 | 3.214 | 3.3382 V (slow_cold band=0) | missed on the schematic |
| bank_junction | clamp.sw_min_v: lowest band-switch terminal at 0 dBm: its junctions to the substrate never forward-biased (R8) | at least 0 V | -0.3681 | -0.3677 | -0.40161 V (slow_cold band=0) | missed on the schematic |
| pgood_rf | clamp.pgood_vdc_v: VDC at PGOOD's first assertion with real RF at 0 dBm | at least 0.52 V | 1.522 | 1.476 | 1.2757 V (fast_hot band=1) | met on the schematic |
| pgood_start | start.pgood_early_ns: time PGOOD is asserted below VDC = 0.52 V in the -12 dBm cold start, 0 where it never asserts (second review, case 2) | at most 0 ns | 0 | 0 | 0 ns (tt band=0) | met on the schematic |
| final_match | start.final_match_pct: the cold start's final VDC against the warm run's (R11) | at most 2 % | 0.1425 | 0.1399 | 18.308 % (slow_cold band=0) | missed on the schematic |
| release_lag | pgood.release_lag_v: PGOOD's release in a 100 ns decay, below the slow ramp's fall threshold (R10) | at most 0.05 V | -0.1681 .. -0.1362 | -0.1681 .. -0.1362 | -0.053701 V (fast_hot band=0 sample 26) | met on the schematic |
| rect_idle | idle.i_rest_na: the whole macro less limiter and detector at VDC = 1.0 V, after 2 us of -12 dBm then RF off (R3) | at most 50 nA | 26.15 | 26.02 | 26.151 nA (tt band=0) | met on the schematic |
| bank_q | bank.q_min: Q of the switched bank branch (band 0, switch on) from VDC = 0.5 V up (R7) | at least 100 | - | - | 1.0214 (slow_cold) | missed on the schematic |
| bank_on | bank.on_min: branch current against a closed switch's from VDC = 0.5 V up, so that bank_q is judged with the switch in (R7) | at least 95 % | - | - | 41.43 % (slow_cold) | missed on the schematic |

## Set-up

    make          # netlist the leaves (xschem) and run the typical-corner demo: PCE and VCR in both bands
    make test     # what CI runs: netlists, tcltest cases, `signoff run` on each configuration, signoff/pending

`make sim BENCH=pce CORNER=tt` runs one bench at one corner; `make design` runs the design benches.

The project needs the machine's tools: ngspice 45 with the IHP SG13G2 kit in $PDK_ROOT, xschem, tclsh, and
**signoff**, the sign-off command that judges every row of the specification (`signoff help`). Its last line
is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | leaf schematics and symbols: crobis_rect, crobis_bank, crobis_core, crobis_lim, crobis_por |
| spice/ | top level crobis.spice, estimated wire loads |
| bench/ | ngspice decks (vcr, idle, lim, rect, bank), the pgood deck generator pgood.tcl, Tcl command benches (pce, start, clamp, porstress), the link |
| meas/ | the Tcl that measures power, PCE and VCR from raw files (docs/meas.md) |
| tests/ | tcltest cases of meas/, and the decks in tests/cases/ that write their raw files |
| signoff/ | crobis.toml, the locked limits crobis.limits.toml, and pending |
| docs/ | block notes (docs/blocks/), failures.md, review.md, conventions.md, meas.md |
| doc/ | design_review.rst (second review of the plan) |
| tools/ | handsim (one deck by hand with the kit's models), results_table (the table above, from a run's folder) |

CI (`.ci/run`) installs what it uses, checks the EDA tools, and runs `make test`. On a clean clone of commit 62cf68a with an empty HOME,
`.ci/run` took 1960 s (32.7 min) on this machine's 8 cores and ended SIGNOFF OPEN, with 14 of 22 rows met
and every failure on the pending list. Nearly all of it is the signoff run (1957 s): the pce search
(fast_hot needs a doubled run for steadiness: about 20 min a band), the 180 pgood runs (30 samples x 3
corners x 2 bands, about 20 s each at that commit), then clamp, start, idle and the bank bench;
netlisting and the tcltest cases take seconds. That is over CI's aim of 30 min (pending row ci_time).
The pgood deck is now written by bench/pgood.tcl (`make decks`) and takes about 6 s a run (a corner of
60 runs in 177 to 192 s on two cores); CI has not been rerun since.
