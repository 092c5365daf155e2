Crobis idle bench: limiter + detector current, and the whole macro after RF off, at VDC = 1.0 V
* Definitions (architecture): VDC forced to 1.0 V; currents from a transient (20 us, mean of the last
* 5 us), never from .op. i_lim_por_na: the limiter and the detector through their own supply pins, no RF.
* i_macro_na: the whole macro through its VDC pin, after 2 us of -12 dBm available (then RF off), so
* any charge that the bootstrap caps still hold shows as crowbar current through the coil (review R3).
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/netlist/crobis_core.spice
.include build/netlist/crobis_lim.spice
.include build/netlist/crobis_por.spice
.include spice/crobis.spice
.include bench/link.spice
.param band=0
.param f='band ? 434e6 : 402e6'
* limiter and detector alone, each from its own 1.0 V supply
VLIM VL 0 1.0
xlim VL 0 crobis_lim
VPOR VP 0 1.0
xpor VP PGP 0 crobis_por
CPGP PGP 0 50f
* the whole macro: VDC forced, the link at -12 dBm available (vs = 0.159 V) for 2 us, then off
xlink SRCP RFN crobis_link vs=0.1589 f={f} toff=2u
VIP SRCP RFP 0
RB0 BAND 0 {band ? 1e12 : 1}
RB1 BAND VDC {band ? 1 : 1e12}
xdut RFP RFN BAND VDC PGOOD 0 crobis
VF VDC 0 1.0
CPG PGOOD 0 50f
* the time step follows the truncation error: 5 ns at most once RF is off (same figures as 0.1 ns, tt)
.tran 5n 20u
.meas tran i_lim_na avg par('-1e9*i(vlim)') from=15u to=20u
.meas tran i_por_na avg par('-1e9*i(vpor)') from=15u to=20u
.meas tran i_lim_por_na param='i_lim_na+i_por_na'
.meas tran i_macro_na avg par('-1e9*i(vf)') from=15u to=20u
.meas tran i_rest_na param='i_macro_na-i_lim_por_na'
.end
