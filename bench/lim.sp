crobis_lim design bench: quasi-static I-V ramp, 0.8 mA steps into 6 pF || 20 kohm, small-step ringing
* Own design bench of the shunt limiter (architecture: "lim (I-V ramp and loop stability, R5, R6)").
* Corners by hand: swap the three .lib lines and .temp (ss: mos_ss, res_wcs, cap_wcs, .temp 0;
* ff: mos_ff, res_bcs, cap_bcs, .temp 70). Figures print as 'name = number'.
*
* X1 (I-V): VDC forced by VF. 0.5 V -> 0.95 V, held 25 us; -> 1.0 V, held 25 us (means over the
*   last 5 us of each hold); then 1.0 -> 1.15 V at 0.1 mV/us and 1.15 -> 1.4 V at 10 mV/us, for the
*   VDC at 1 uA, 0.5 mA and 1 mA. The block's DC loop is slow near its onset (Miller-compensated,
*   nA bias): at 10 mV/us the ramp read about 45 mV high and at 1 mV/us about 20 mV high (tt), so
*   the onset region is crossed at 0.1 mV/us.
* X2, X3, X4 (steps): each VDC node has 6 pF (5 pF C_out + 1 pF load) and 20 kohm to VSS, fed by an
*   ideal current source that steps to 0.8 mA in 1 ns at t = 10 us:
*   X2 from 0 V (source 0 before the step); X3 from 47 uA held 10 us (0.94 V without the limiter);
*   X4 from the VDC where the limiter draws 1 uA less 10 mV, found by the ramp of the first pass
*   (its source holds that VDC / 20 kohm, then steps). X3 then steps 0.8 -> 0.9 mA in 1 ns at
*   t = 20 us: the stability figures are the first peak above the final level (small_peak_mv) and
*   the ring that follows it, the dip below the final level as a percentage of that peak
*   (small_ring_pct; 0 = no ringing, near 100 = undamped).

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param band=0
.param ihold=50u
.option method=gear reltol=1e-4

.include build/netlist/crobis_lim.spice

* ---- I-V ramp ----
VF vf 0 PWL(0 0.5 5u 0.95 30u 0.95 31u 1.0 56u 1.0 1556u 1.15 1581u 1.4)
VM1 vf v1 0
X1 v1 0 crobis_lim

* ---- step from 0 V ----
I2 0 v2 PWL(0 0 10u 0 10.001u 0.8m)
C2 v2 0 6p
R2 v2 0 20k
X2 v2 0 crobis_lim

* ---- step from settled 0.94 V, then the small step for the ringing ----
I3 0 v3 PWL(0 47u 10u 47u 10.001u 0.8m 20u 0.8m 20.001u 0.9m)
C3 v3 0 6p
R3 v3 0 20k
X3 v3 0 crobis_lim

* ---- step from settled just below the onset ----
I4 0 v4 PWL(0 {ihold} 10u {ihold} 10.001u 0.8m)
C4 v4 0 6p
R4 v4 0 20k
X4 v4 0 crobis_lim

.control
set num_threads=1
save v(v1) v(v2) v(v3) v(v4) i(VM1)
* figures that a failed .meas would leave undefined read -1
foreach f v_at_1ua_v v_at_0p5ma_v v_at_1ma_v vmax_from0_v v_pre094_v vmax_from094_v v_settled_v vmax_small_v vmin_small_v v_small_final_v
  let $f = -1
end
tran 5n 1581u 0 50n
let ilim = i(VM1)
meas tran i095 avg ilim from=25u to=30u
meas tran i100 avg ilim from=51u to=56u
let i_lim_0p95_na = i095 * 1e9
let i_lim_1p0_na = i100 * 1e9
print i_lim_0p95_na i_lim_1p0_na
meas tran v_at_1ua_v find v(v1) when ilim=1u cross=last
meas tran v_at_0p5ma_v find v(v1) when ilim=0.5m cross=1
meas tran v_at_1ma_v find v(v1) when ilim=1m cross=1
meas tran vmax_from0_v max v(v2) from=9.9u to=20u
meas tran v_pre094_v avg v(v3) from=9u to=10u
meas tran vmax_from094_v max v(v3) from=9.9u to=20u
meas tran v_settled_v avg v(v3) from=18u to=20u
meas tran vmax_small_v max v(v3) from=20u to=30u
meas tran vmin_small_v min v(v3) from=20.1u to=30u
meas tran v_small_final_v avg v(v3) from=28u to=30u
let small_peak_mv = 1000 * (vmax_small_v - v_small_final_v)
let small_ring_pct = 100 * (v_small_final_v - vmin_small_v) / (vmax_small_v - v_small_final_v)
print small_peak_mv small_ring_pct
print v_at_1ua_v v_at_0p5ma_v v_at_1ma_v vmax_from0_v v_pre094_v vmax_from094_v v_settled_v
* second pass: hold X4 10 mV below the 1 uA point of this corner's ramp
* (no 1 uA point between 0.5 and 1.4 V: hold at 0.5 V / 20 kohm and say so)
let ih = (v_at_1ua_v - 0.01) / 20e3
if v_at_1ua_v < 0
  let ih = 0.5 / 20e3
  echo note: no 1 uA point on the ramp, the onset step starts from a 25 uA hold
end
alterparam ihold = $&ih
reset
save v(v4)
let v_pre_onset_v = -1
let vmax_fromonset_v = -1
tran 5n 20u 0 20n
meas tran v_pre_onset_v avg v(v4) from=9u to=10u
meas tran vmax_fromonset_v max v(v4) from=9.9u to=20u
print v_pre_onset_v vmax_fromonset_v
.endc
.end
