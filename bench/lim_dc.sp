crobis_lim dc onset: VDC swept 0.5 to 1.4 V, shunt current against VDC
* onset_v is VDC where the limiter draws 1 uA, i_0p5ma_v where it sinks 0.5 mA. The loop settles at
* each point of a .dc sweep, which the transient ramp of bench/lim.sp can only approach at 0.1 mV/us.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.include build/netlist/crobis_lim.spice

VF vf 0 1.0
VM vf v1 0
X1 v1 0 crobis_lim

.control
set num_threads=1
let onset_v = -1
let v_0p5ma_v = -1
dc VF 0.5 1.4 0.5m
let ilim = i(VM)
meas dc onset_v find v(v1) when ilim=1u cross=last
meas dc v_0p5ma_v find v(v1) when ilim=0.5m cross=1
meas dc i100 find ilim at=1.0
let i_1p0_na = i100 * 1e9
print onset_v v_0p5ma_v i_1p0_na
.endc
.end
