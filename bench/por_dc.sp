Crobis por_dc bench: the detector alone on the model's slow ramp, PGOOD's thresholds and hysteresis
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/netlist/crobis_por.spice
* VDC 0 -> 1.2 V -> 0 at 12 mV/us, as the model bench fits vrise and vfall
VF VDC 0 pwl(0 0 100u 1.2 200u 0)
xpor VDC PGOOD 0 crobis_por
CPG PGOOD 0 50f
.control
save v(vdc) v(pgood)
tran 10n 200u 0 50n

* asserted while V(PGOOD) > 0.5 V(VDC), judged from VDC = 0.2 V, as the model bench reads it
let vd = v(vdc)
let judged = vd ge 0.2
let margin = judged*(v(pgood) - 0.5*vd) - (1 - judged)

* a failed measure keeps its old value, so each starts from an impossible one
let t_rise = -1
let t_fall = -1
meas tran t_rise when margin=0 rise=1
meas tran t_fall when margin=0 fall=1 from=100u
if t_rise > 0
  meas tran rise_v find v(vdc) at=$&t_rise
  print rise_v
else
  echo "por_dc: no assertion on the ramp"
end
if t_fall > 0
  meas tran fall_v find v(vdc) at=$&t_fall
  print fall_v
else
  echo "por_dc: no release on the ramp"
end
if t_rise > 0
  if t_fall > 0
    let hyst_v = rise_v - fall_v
    print hyst_v
  end
end
.endc
.end
