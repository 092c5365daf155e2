Crobis core_vcr bench: the core alone, VDC over the input peak at 1.00 V differential peak
* The core between a floating ideal sine of 1.00 V differential peak and 20 kohm || 1 pF, BAND tied as
* the band under test; the mean is taken over the last 40 whole RF cycles of a 4 us run.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/netlist/crobis_core.spice
.param band=0
.param f='band ? 434e6 : 402e6'
.param tmax='1/(f*100)'
Vp RFP CM sin(0 0.5 {f})
Vn CM RFN sin(0 0.5 {f})
RB0 BAND 0 {band ? 1e12 : 1}
RB1 BAND VDC {band ? 1 : 1e12}
xdut RFP RFN BAND VDC 0 crobis_core
RL VDC 0 20k
CL VDC 0 1p
.tran {tmax} 4u 0 {tmax}
.meas tran vdc_v avg v(vdc) from={4u-40/f} to=4u
.meas tran vpk_v max par('v(rfp)-v(rfn)') from={4u-40/f} to=4u
.meas tran vcr_pct param='100*vdc_v/vpk_v'
.end
