Crobis por_static bench: the detector alone, PGOOD's static thresholds from DC sweeps of VDC
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/netlist/crobis_por.spice
VF VDC 0 0
xpor VDC PGOOD 0 crobis_por
CPG PGOOD 0 50f
.control
save v(vdc) v(pgood)

* up from 0.15 V, then down from 1.2 V to 0.15 V, 0.5 mV a point, each point solved from the one before;
* asserted while V(PGOOD) > 0.5 V(VDC), judged from VDC = 0.2 V
dc VF 0.15 1.2 0.5m
let vd = v(vdc)
let judged = vd ge 0.2
let margin = judged*(v(pgood) - 0.5*vd) - (1 - judged)
* a failed measure keeps its old value, so each starts from an impossible one
let rise_v = -1
meas dc rise_v find v(vdc) when margin=0 rise=1
set rise = "$&rise_v"

dc VF 1.2 0.15 -0.5m
let vd = v(vdc)
let judged = vd ge 0.2
let margin = judged*(v(pgood) - 0.5*vd) - (1 - judged)
let fall_v = -1
meas dc fall_v find v(vdc) when margin=0 fall=1
set fall = "$&fall_v"

* meas prints each figure; each sweep's plot holds its own, so they meet through variables
let rise_v = $rise
let fall_v = $fall
if rise_v < 0
  echo "por_static: PGOOD never asserts on the sweep up"
end
if fall_v < 0
  echo "por_static: PGOOD never releases on the sweep down"
end
if rise_v > 0
  if fall_v > 0
    let hyst_v = rise_v - fall_v
    print hyst_v
  end
end
.endc
.end
