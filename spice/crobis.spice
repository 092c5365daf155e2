* Crobis top level: dual-band RF-to-DC rectifier macro on IHP SG13G2.
* Ports: RFP RFN (RF in, floating, self-biased), BAND (static: VSS = 402 MHz, VDC = 434 MHz),
* VDC (rectified rail, 0.5 to 1.2 V), PGOOD (VSS / VDC), VSS (ground and substrate).
* The leaves come from xschem (build/netlist/): crobis_core (bank + bridge, the drawn block),
* crobis_lim (shunt limiter) and crobis_por (power-on detector). signoff/crobis.toml simulates the core
* from its extracted layout, so its RF wiring is in the core; VDC's run to the limiter and detector is
* an estimate until they are drawn (spice/wireload.spice).
.include spice/wireload.spice
.subckt crobis RFP RFN BAND VDC PGOOD VSS
xwire VDC VDC_C VSS crobis_wireload
xcore RFP RFN BAND VDC_C VSS crobis_core
xlim VDC VSS crobis_lim
xpor VDC PGOOD VSS crobis_por
.ends crobis
