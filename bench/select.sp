Crobis select bench: the band selector passes the rail to the switch gate in band 0 and grounds it in band 1
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/netlist/crobis_core.spice
.param band=0
.param f='band ? 434e6 : 402e6'
.param tmax='1/(f*100)'
* core alone, VDC held at the PCE point, ideal floating drive of 1.1 V peak across the pins
VP RFP CM sin(0 0.55 {f})
VN CM RFN sin(0 0.55 {f})
VD VDC 0 0.9
RB0 BAND 0 {band ? 1e12 : 1}
RB1 BAND VDC {band ? 1 : 1e12}
xcore RFP RFN BAND VDC 0 crobis_core
.tran {tmax} 0.5u 0 {tmax}
.meas tran vsw_v avg v(xcore.xbank.vsw) from={0.5u-40/f} to=0.5u
.meas tran swg_v avg v(xcore.xbank.swg) from={0.5u-40/f} to=0.5u
* switch gate over the rail, in %: 100 where the selector passes the whole rail
.meas tran pass_pct param='100*swg_v/vsw_v'
.end
