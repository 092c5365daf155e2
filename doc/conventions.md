# How Crobis is written

## Schematics (xschem/)
- One block a file: `xschem/crobis_NAME.sch`, with a symbol `xschem/crobis_NAME.sym` where a parent uses it.
- Kit devices only, from `sg13g2_pr/` (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rhigh, rppd, rsil, npn13G2):
  no ideal switch, source or controlled source inside the macro.
- Connectivity is by net labels: every device pin has a `lab_pin.sym` placed exactly on the pin, and the
  ports are `iopin.sym` (or `ipin.sym`/`opin.sym`) labels. Pin offsets from the symbol origin, unrotated:
  MOS D (20,-30), G (-20,0), S (20,30), B (20,0); cap_cmim and resistors: top/PLUS (0,-30), bottom (0,30).
- Each device has a short text (`T {...}`) beside it giving the reason for its size.
- Netlist (what `make netlist` runs), with PDK=ihp-sg13g2 and a HOME that has a .xschem folder:
  `xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N crobis_NAME.spice xschem/crobis_NAME.sch`
  The symbol's pin order (or the order of the iopins in the schematic) is the port order.

## Benches (bench/)
- Plain ngspice decks with a title line. They load the kit's models with lines such as
  `.lib cornerMOSlv.lib mos_tt`, `.lib cornerCAP.lib cap_typ`, `.lib cornerRES.lib res_typ`, which signoff
  drops and replaces with each corner's own; they `.include` the netlists they need by path from the
  project's root, and take BAND and the frequency from the parameter `band` (0: 402.0 MHz, 1: 434.0 MHz).
- Figures are printed as `name = number`.
- By hand, while designing: `tools/handsim bench/DECK.sp [RUNDIR]` (one thread; raw files stay in build/).
  For sign-off, one bench at one corner: `signoff sim signoff/crobis.toml BENCH --corner tt`.
- Options: `.option method=gear reltol=1e-4` where a run stops with 'timestep too small'.
- Mismatch: `.lib cornerMOSlv.lib mos_tt_mismatch` with `.option seed=N` by hand; signoff draws its samples itself.
