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

Schematic (leaves from xschem, estimated wire loads), judged by `signoff`. Each figure names its run:
configuration signoff/crobis.toml, the corner and the bench. The whole-configuration run and its verdict
are at the end of this section; every figure not met is in signoff/pending with its reason.

RESULTS_TABLE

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
| bench/ | ngspice decks (vcr, idle, pgood, lim, rect) and Tcl command benches (pce, start, clamp), the link |
| meas/ | the Tcl that measures power, PCE and VCR from raw files (docs/meas.md) |
| tests/ | tcltest cases of meas/, and the decks in tests/cases/ that write their raw files |
| signoff/ | crobis.toml, the locked limits crobis.limits.toml, and pending |
| docs/ | block notes (docs/blocks/), failures.md, review.md, conventions.md, meas.md |
| doc/ | design_review.rst (second review of the plan) |

CI (`.ci/run`) installs what it uses, checks the EDA tools, and runs `make test`. CI_TIME
