# crobis_core layout

The core (crobis_rect and crobis_bank, 49 devices) is drawn by `layout/crobis_core.tcl`, a Magic 8.3
script that `make layout` runs in batch into `build/layout/crobis_core.gds`. Every device comes from the
kit's Magic generators (`magic::gencell sg13g2::...`), and the wiring is painted by hand through a few
procs. The bank's rail pump and band selector are drawn by one proc, `rail_and_selector` in
`layout/crobis_rail.tcl`, so that they can be redrawn from a new device list without touching the rest.
`make layout-png` draws `doc/crobis_core.png` from the GDS with KLayout (`tools/layout_png`).

The core measures 131.1 x 94.0 um (12,324 um²). This is 3 % over the plan's 120 x 100 um estimate. The
extra width holds the two TopMetal1 tabs that bring VDC down the outer edges from the output cap to
its track.

## Floorplan

From the bottom edge up:

| rows (um) | contents |
|---|---|
| 0 to 1 | substrate ring (ptap, Metal1) |
| 1.5 to 15 | reserved band: rail pump CC1/KC1/DV1 and CC2/KC2/DV2, hold cap HS, clamp ZS1 to ZS3, selector MSN/MSP, bleed MBL (80 um long) |
| 16.9, 19.4 | long devices: RA and the axis PMOS RBP, LBP; RP, RN and the axis RB |
| 22 to 33 | channel: Metal4 tracks VDC, VSS, A, SW, B, GP, GN, SWG, VBN, VBP, PK, VL (from the top) |
| 34 to 38 | device row: MP, KP, DP, MN, KN, DN, MPA each side; LB and the band switch MSW on the axis |
| 40 to 41 | ptap strip across the core |
| 41.5 to 55 | caps: CP, CN, CF, CS each side (outer to inner); HN and HP on the axis |
| 58.6 to 88.6 | output cap: four 28.8 um units, two each side of the axis |
| 90.6 to 94 | substrate ring; VDC and VSS ports |

Each device terminal rises or falls on its own Metal3 column to its track, with a via3 only on that
track. Cap bottom plates (Metal5) and top plates (TopMetal1) come down to the channel on their own tabs.
The gate caps sit over their own devices, so the GN and GP tracks are about 11 um long each. The GN and GP tracks lie beside B,
which drives both gates through their caps, and away from SW. The fixed cap's bottom plate (B) is the
plate beside the NMOS gate cap. The build records every Metal3 column and every Metal5 and TopMetal1 tab
with its net, and it stops if two nets come within spacing on one layer.

## Symmetry

The RFP half is one cell (`crobis_half`), drawn left of the axis and placed twice, the second time
mirrored, so the two halves are exact mirrors. A in the cell is the own pin and B the opposite one. On
the RFN side, the A track therefore carries RFN. The A and B tracks change sides at the axis, RFP on
Metal3 and RFN on Metal5. The output cap is split two units a side. The bias replicas and the switch
are placed on or near the axis (MSW and RB centred, RBP at -2.5 um, LBP at +4.5 um, LB at +9 um, HN and
HP at -4.6 and +4.6 um). The reserved band is not mirrored: HS and the BAND port are on the left.

Substrate taps: a ring round the whole core, a strip across it between the device row and the caps,
and a strip down the axis under the output cap. The device and long-device rows have no tap down the
axis, where the replicas and the switch are placed. Each PMOS group has its own tapped well. MP/KP/DP
each side, RP each side, and RBP with LBP are tied to VDC. MSP's well is tied to VSW.

## Ports

All ports are labelled on TopMetal1 in the top cell.

| port | place |
|---|---|
| RFP | top plate of the fixed cap CF1, x -28.6 to -24.2 um, y 46.0 to 50.2 um |
| RFN | top plate of CF2, the mirror of RFP |
| BAND | pad over the reserved band, x -21.5 to -18.5 um, y 8.0 to 11.2 um |
| VDC | tab above the output cap's top plate, x -19 to -12 um, top edge |
| VSS | pad above the output cap, joined to its bottom plate, x 12 to 19 um, top edge |

## Checks

`signoff run signoff/core.toml -j 2` (kind analog, crobis_core alone) gives SIGNOFF PASS:

| check | result |
|---|---|
| drc | no errors in the kit's KLayout deck (density and antenna rules are not run) |
| lvs | 49 devices and 5 ports match (Magic and netgen) |
| pex | capacitance only, 376 fF of wiring capacitance |
| spec, core_vcr | VCR 75.97 % (band 0) and 75.99 % (band 1) at tt, at least 75 % |
| faults | `tests/faults/cap_wrong_track.patch` (CP's bottom plate on the GN track) is caught by lvs |

The schematic gives 77.22 % and 77.17 % on the same bench
(`signoff sim signoff/core.toml core_vcr --corner tt --schematic`). Almost all of the 1.2 pp lost is the
wiring capacitance on the four gate nodes (about 12 fF each, mostly to VSS and VDC). The margin over
75 % is small.

## Tank

The drawn core adds capacitance on the RF pins that the schematic does not carry: wiring of about 25 fF
a pin to VSS, 10 fF to VDC and 6 fF between the pins, and the bridge devices' drain junctions. The bank's
fixed cap CF and switched cap CS are therefore sized so that the extracted core presents the same tank
capacitance between its pins as the schematic core of the bank's first design (CF 10 um, CS 9.3 um), in
both bands. The schematic and the layout carry the same sizes, so LVS matches, and the schematic core
alone is now tuned high by the wiring that it does not contain.

`tools/tankcap REFERENCE EXTRACTED` drives the core between its pins with an ideal 1.1 V peak sine at
tt (VDC held at 0.9 V, BAND tied) and takes C and G from the fundamental of the pin current
(`-corner slow_cold` or `fast_hot` for the other corners). The extracted netlist is the one that
`signoff run signoff/core.toml` leaves in its `netlists` folder.

| netlist | CF, CS (um) | band 0 C (fF) | band 1 C (fF) | band step (fF) | R_in band 0 / 1 (kohm) |
|---|---|---|---|---|---|
| schematic, first design (reference) | 10, 9.3 | 397.0 | 345.2 | 51.9 | 14.51 / 15.09 |
| extracted | 9.03, 10.14 | 401.3 | 344.9 | 56.4 | 15.70 / 16.72 |
| extracted, adopted | 9.03, 9.84 | 396.7 | 344.5 | 52.2 | 15.79 / 16.72 |

With the 0.39 uH coil the adopted core resonates at 404.6 and 434.2 MHz, against 404.5 and 433.8 MHz
for the reference. The input resistance of the extracted core is 9 to 11 % higher than the schematic's.

The whole macro with the extracted core (signoff/crobis.toml, limiter and detector from their
schematics), each figure from the command beside it:

| figure | band 0 | band 1 | command |
|---|---|---|---|
| PCE at tt (rows pce_typ, pce) | 72.15 % | 74.59 % | `signoff sim signoff/crobis.toml pce --corner tt -j 2 --out build/signoff/pce_tt` |
| loss at tt (row loss, at most 3 dB) | 2.20 dB | 2.40 dB | same run |
| VCR at tt (rows vcr_typ, vcr) | 75.92 % | 75.94 % | `signoff sim signoff/crobis.toml vcr --corner tt -j 2 --out build/signoff/vcr_tt` |
| VCR at slow_cold (row vcr, at least 65 %) | 72.30 % | 72.36 % | `signoff sim signoff/crobis.toml vcr --corner slow_cold -j 2 --out build/signoff/vcr_slow_cold` |
| VCR at fast_hot (row vcr) | 77.97 % | 78.00 % | `signoff sim signoff/crobis.toml vcr --corner fast_hot -j 2 --out build/signoff/vcr_fast_hot` |
| PCE at slow_cold (rows pce, pce_stretch) | 74.48 % | 78.07 % | `signoff sim signoff/crobis.toml pce --corner slow_cold -j 2 --out build/signoff/pce_slow_cold` |
| loss at slow_cold (not a row) | 3.04 dB | 3.25 dB | same run |
| PCE at fast_hot (rows pce, pce_stretch) | 64.63 % | 66.21 % | `signoff sim signoff/crobis.toml pce --corner fast_hot -j 2 --out build/signoff/pce_fast_hot` |
| loss at fast_hot (not a row) | 2.77 dB | 2.62 dB | same run |
| start t90 at slow_cold (row start) | 95.6 ns | 192.6 ns | `signoff sim signoff/crobis.toml start --corner slow_cold -j 2 --out build/signoff/start_slow_cold` |
| final_match at slow_cold (row final_match, at most 2 %) | 28.3 % | 0.09 % | same run |
| vdc_final at slow_cold (row vdc_final, at least 0.5 V) | 0.412 V | 0.669 V | same run |

The pce and vcr runs at tt, repeated with the pce and vcr benches of commit 8cce41d (`--out
build/signoff/pce_tt_m`, `vcr_tt_m`), gave the same figures to 0.01 pp. On the schematic with
estimated wire loads (CI's run of commit b69ea6a) the tt figures were 70.71 and 72.19 %, 2.23 and
2.49 dB, and 77.15 and 77.12 %. VCR loses about 1.2 pp, as on the core alone
(core_vcr), so its margin over 75 % is small. The loss row is judged at tt only. At slow_cold the MIM
caps are 10 % larger (cap_wcs), so the tank sits 3.0 % below the band centres
(`tools/tankcap -corner slow_cold`), against 3.5 % for the schematic core, and the input conductance
falls to 50.8 and 45.4 uS (schematic 56.0 and 52.2 uS), so the loss there is above 3 dB.
The band-0 start at slow_cold stalls as on the schematic (rows bank_q, final_match, vdc_final), a little
lower (0.412 against 0.436 V), so its t90 of 95.6 ns is that of the stall.

## Redrawing the rail and selector

`rail_and_selector` owns the band from 1.5 to 15 um between the rings and its local Metal4 tracks (X1,
X2, VSW, Z1, Z2, BAND). It uses the main channel only for RFP and RFN (the pump diodes and the coupling
caps), SWG, VDC (MBL's gate), and VSS through the bottom ring. Its Metal3 columns cross the long-device rows at x = ±33.8,
-36, 9.7 and 13.5 um. The build's spacing record lists every column that a new column must avoid.
