Crobis vcr bench: VDC over the input peak, at 1.00 V differential peak
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/netlist/crobis_core.spice
.include build/netlist/crobis_lim.spice
.include build/netlist/crobis_por.spice
.include spice/crobis.spice
.param band=0
.param f='band ? 434e6 : 402e6'
.param tmax='1/(f*100)'
* floating ideal source: two halves around a node that only the source touches
Vp RFP CM sin(0 0.5 {f})
Vn CM RFN sin(0 0.5 {f})
* BAND tied to VSS (band 0) or to VDC (band 1)
RB0 BAND 0 {band ? 1e12 : 1}
RB1 BAND VDC {band ? 1 : 1e12}
xdut RFP RFN BAND VDC PGOOD 0 crobis
RL VDC 0 20k
CL VDC 0 1p
CPG PGOOD 0 50f
* warm start near the settled VDC, so the limiter does not wind up as in a cold start (R12); the last 40
* cycles of 3 us read within 0.02 pp of a 4 us cold run (fast_hot and slow_cold, band 0)
.ic v(vdc)=0.75
.tran {tmax} 3u 0 {tmax}
.meas tran vdc_v avg v(vdc) from={3u-40/f} to=3u
.meas tran vpk_v max par('v(rfp)-v(rfn)') from={3u-40/f} to=3u
.meas tran vcr_pct param='100*vdc_v/vpk_v'
.end
