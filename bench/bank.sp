Crobis bank design bench: the switched branch's Q against VDC in band 0 (review R7)
* The core (bank + rectifier, no limiter) is driven at 402 MHz by a floating ideal sine at five peaks, so
* that VDC (20 kohm || 1 pF) settles from about 0.4 V to 1.2 V. The switch gate comes from the bank's own
* RF-pumped rail. Over the last 40 cycles of each run:
*   i_b1, i_b2 = the currents of CS1 and CS2 into the switch nodes SWA, SWB: C_S d/dt of each cap's voltage;
*   P = mean(v(swa) i_b1 + v(swb) i_b2): the real power lost behind the caps (switch, pull-downs, bias);
*   S = Vrms(RFP,RFN) Irms(i_b1): the branch's apparent power; Q = sqrt(S^2 - P^2) / P.
* C_S only scales both powers, so Q does not depend on it (146.8 fF, cap_cmim 9.84 x 9.84 um at cap_typ).
* Printed for each peak (suffix _a .. _e): vdc_v_X, vsw_v_X (the switch-gate rail), q_X; and q_min, the
* lowest Q among the peaks whose VDC is at least 0.5 V (0 if none is: an empty set never passes).
* An open switch also shows a high Q (C_S in series with the switch's junctions is nearly lossless), so
* the branch must also be in: on_X = Irms(i_b1) / (Vrms(RFP,RFN) w C_S/2), in %, is 100 for a switch that
* shorts SWA to SWB at VSS; on_min is its lowest over the same peaks (row bank_on).
* Budget (architecture, crobis_bank): Q >= 100 from VDC = 0.5 V at slow_cold; row bank_q.
* Each run lasts until its figures are within 1 % of a 3 us run at slow_cold: 3, 2.5, 2, 1.5 and 1.5 us.
* At 0.55 V the rail still creeps up at 3 us (VSW +10 % over the last 0.5 us), and at 0.80 V VDC still
* sinks by about 0.6 mV a half microsecond, so those two keep the longest runs.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/netlist/crobis_core.spice
.param band=0 vp=1.05 cs=146.8f
.param f='band ? 434e6 : 402e6'
VP SP CM sin(0 {vp/2} {f})
VN CM RFN sin(0 {vp/2} {f})
VIP SP RFP 0
RB0 BAND 0 {band ? 1e12 : 1}
RB1 BAND VDC {band ? 1 : 1e12}
xcore RFP RFN BAND VDC 0 crobis_core
RL VDC 0 20k
CL VDC 0 1p
.control
let cs_f = 146.8e-15
* q_min and whether any peak counted: shell variables, since each run makes a new plot
set qmin = 0
set onmin = 0
set nq = 0
* peak 0.55 V
alterparam vp = 0.55
reset
tran 24p 3u 0 24p
let t1 = 3u
let t0 = 3u - 40/402e6
let ib1 = 146.8e-15*deriv(v(rfp) - v(xcore.xbank.swa))
let ib2 = 146.8e-15*deriv(v(rfn) - v(xcore.xbank.swb))
let pw = v(xcore.xbank.swa)*ib1 + v(xcore.xbank.swb)*ib2
let vb2 = (v(rfp) - v(rfn))^2
let ib2s = ib1^2
meas tran vdc_v_a avg v(vdc) from=$&t0 to=$&t1
meas tran vsw_v_a avg v(xcore.xbank.vsw) from=$&t0 to=$&t1
meas tran ploss avg pw from=$&t0 to=$&t1
meas tran vms avg vb2 from=$&t0 to=$&t1
meas tran ims avg ib2s from=$&t0 to=$&t1
let sapp = sqrt(vms*ims)
let q_a = sqrt(sapp^2 - ploss^2)/ploss
let on_a = 100*sqrt(ims)/(sqrt(vms)*2*pi*402e6*cs_f/2)
print q_a on_a
if vdc_v_a >= 0.5
  if ($nq = 0) | (q_a < $qmin)
    set qmin = "$&q_a"
  end
  if ($nq = 0) | (on_a < $onmin)
    set onmin = "$&on_a"
  end
  set nq = 1
end
* peak 0.80 V
alterparam vp = 0.80
reset
tran 24p 2.5u 0 24p
let t1 = 2.5u
let t0 = 2.5u - 40/402e6
let ib1 = 146.8e-15*deriv(v(rfp) - v(xcore.xbank.swa))
let ib2 = 146.8e-15*deriv(v(rfn) - v(xcore.xbank.swb))
let pw = v(xcore.xbank.swa)*ib1 + v(xcore.xbank.swb)*ib2
let vb2 = (v(rfp) - v(rfn))^2
let ib2s = ib1^2
meas tran vdc_v_b avg v(vdc) from=$&t0 to=$&t1
meas tran vsw_v_b avg v(xcore.xbank.vsw) from=$&t0 to=$&t1
meas tran ploss avg pw from=$&t0 to=$&t1
meas tran vms avg vb2 from=$&t0 to=$&t1
meas tran ims avg ib2s from=$&t0 to=$&t1
let sapp = sqrt(vms*ims)
let q_b = sqrt(sapp^2 - ploss^2)/ploss
let on_b = 100*sqrt(ims)/(sqrt(vms)*2*pi*402e6*cs_f/2)
print q_b on_b
if vdc_v_b >= 0.5
  if ($nq = 0) | (q_b < $qmin)
    set qmin = "$&q_b"
  end
  if ($nq = 0) | (on_b < $onmin)
    set onmin = "$&on_b"
  end
  set nq = 1
end
* peak 1.05 V
alterparam vp = 1.05
reset
tran 24p 2u 0 24p
let t1 = 2u
let t0 = 2u - 40/402e6
let ib1 = 146.8e-15*deriv(v(rfp) - v(xcore.xbank.swa))
let ib2 = 146.8e-15*deriv(v(rfn) - v(xcore.xbank.swb))
let pw = v(xcore.xbank.swa)*ib1 + v(xcore.xbank.swb)*ib2
let vb2 = (v(rfp) - v(rfn))^2
let ib2s = ib1^2
meas tran vdc_v_c avg v(vdc) from=$&t0 to=$&t1
meas tran vsw_v_c avg v(xcore.xbank.vsw) from=$&t0 to=$&t1
meas tran ploss avg pw from=$&t0 to=$&t1
meas tran vms avg vb2 from=$&t0 to=$&t1
meas tran ims avg ib2s from=$&t0 to=$&t1
let sapp = sqrt(vms*ims)
let q_c = sqrt(sapp^2 - ploss^2)/ploss
let on_c = 100*sqrt(ims)/(sqrt(vms)*2*pi*402e6*cs_f/2)
print q_c on_c
if vdc_v_c >= 0.5
  if ($nq = 0) | (q_c < $qmin)
    set qmin = "$&q_c"
  end
  if ($nq = 0) | (on_c < $onmin)
    set onmin = "$&on_c"
  end
  set nq = 1
end
* peak 1.30 V
alterparam vp = 1.30
reset
tran 24p 1.5u 0 24p
let t1 = 1.5u
let t0 = 1.5u - 40/402e6
let ib1 = 146.8e-15*deriv(v(rfp) - v(xcore.xbank.swa))
let ib2 = 146.8e-15*deriv(v(rfn) - v(xcore.xbank.swb))
let pw = v(xcore.xbank.swa)*ib1 + v(xcore.xbank.swb)*ib2
let vb2 = (v(rfp) - v(rfn))^2
let ib2s = ib1^2
meas tran vdc_v_d avg v(vdc) from=$&t0 to=$&t1
meas tran vsw_v_d avg v(xcore.xbank.vsw) from=$&t0 to=$&t1
meas tran ploss avg pw from=$&t0 to=$&t1
meas tran vms avg vb2 from=$&t0 to=$&t1
meas tran ims avg ib2s from=$&t0 to=$&t1
let sapp = sqrt(vms*ims)
let q_d = sqrt(sapp^2 - ploss^2)/ploss
let on_d = 100*sqrt(ims)/(sqrt(vms)*2*pi*402e6*cs_f/2)
print q_d on_d
if vdc_v_d >= 0.5
  if ($nq = 0) | (q_d < $qmin)
    set qmin = "$&q_d"
  end
  if ($nq = 0) | (on_d < $onmin)
    set onmin = "$&on_d"
  end
  set nq = 1
end
* peak 1.60 V
alterparam vp = 1.60
reset
tran 24p 1.5u 0 24p
let t1 = 1.5u
let t0 = 1.5u - 40/402e6
let ib1 = 146.8e-15*deriv(v(rfp) - v(xcore.xbank.swa))
let ib2 = 146.8e-15*deriv(v(rfn) - v(xcore.xbank.swb))
let pw = v(xcore.xbank.swa)*ib1 + v(xcore.xbank.swb)*ib2
let vb2 = (v(rfp) - v(rfn))^2
let ib2s = ib1^2
meas tran vdc_v_e avg v(vdc) from=$&t0 to=$&t1
meas tran vsw_v_e avg v(xcore.xbank.vsw) from=$&t0 to=$&t1
meas tran ploss avg pw from=$&t0 to=$&t1
meas tran vms avg vb2 from=$&t0 to=$&t1
meas tran ims avg ib2s from=$&t0 to=$&t1
let sapp = sqrt(vms*ims)
let q_e = sqrt(sapp^2 - ploss^2)/ploss
let on_e = 100*sqrt(ims)/(sqrt(vms)*2*pi*402e6*cs_f/2)
print q_e on_e
if vdc_v_e >= 0.5
  if ($nq = 0) | (q_e < $qmin)
    set qmin = "$&q_e"
  end
  if ($nq = 0) | (on_e < $onmin)
    set onmin = "$&on_e"
  end
  set nq = 1
end
let q_min = $qmin
let on_min = $onmin
print q_min on_min
.endc
.end
