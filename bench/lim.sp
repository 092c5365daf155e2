crobis_lim bench: I-V ramp, 1.2 V holds, response behind 7 kohm, stability at 1 uA and 1 mA
* Corners by hand: swap the three .lib lines and add a .temp (ss: mos_ss, res_wcs, cap_wcs, .temp 0;
* ff: mos_ff, res_bcs, cap_bcs, .temp 70); signoff sets the temperature itself. Figures print as
* 'name = number'.
*
* Two runs. The first ramps VDC for the I-V figures (X1: 0.95 and 1.0 V held 25 us, then 0.1 mV/us
* through the onset, which the Miller-compensated nA loop needs to be read within 5 mV of .dc) and
* forces the holds (XH). The second run takes its hold levels from the first run's v_at_1ua_v (the
* onset) and v_at_1ma_v at the same corner:
*   X3 source held at v_at_1ua_v - 0.1 V (the limiter takes under 1 uA there, under 7 mV across 7 kohm)
*   X4 source v_at_1ua_v / 20 kohm + 1 uA, X5 source v_at_1ma_v / 20 kohm + 1 mA: the 20 kohm current
*   at the ramp's point plus the shunt current, so the shunt sinks about 1 uA or 1 mA; each is ramped
*   from 0 in 10 us and held 50 us (the 1 uA loop settles in about 30 us); i_hold_1ua_ua and
*   i_hold_1ma_ma print the shunt current over the last 5 us of the hold.
* Ring: the dip below the final level (mean of the last 10 us) after the highest peak, as a percentage
* of that peak above the final level (0 = no overshoot or no dip).
* Holds: the current at 1.0 V is the mean over the last 5 us of the 20 us before the holds and over the
* last 50 us of the 400 us after them; each drift figure is the change of that mean against the window
* just before it, to show that the segment has settled.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vstep=0 vbelow=0 iu=0 im=0
.option method=gear reltol=1e-4

.include build/netlist/crobis_lim.spice

* i-v ramp
VF vf 0 PWL(0 0.5 5u 0.95 30u 0.95 31u 1.0 56u 1.0 1556u 1.15 1581u 1.4)
VM1 vf v1 0
X1 v1 0 crobis_lim

* three 2 us holds at 1.2 V, 1 us apart, between settled 1.0 V segments
VH vh 0 PWL(0 1.0 20u 1.0 20.01u 1.2 22u 1.2 22.01u 1.0 23u 1.0 23.01u 1.2 25u 1.2 25.01u 1.0
+ 26u 1.0 26.01u 1.2 28u 1.2 28.01u 1.0)
VMH vh vhold 0
XH vhold 0 crobis_lim

* 2.5 V behind 7 kohm into 6 pF, stepped at 2 us: from 0 V, and from 0.1 V below the onset
VS2 s2 0 PWL(0 0 2u 0 2.001u {vstep})
RS2 s2 v2 7k
C2 v2 0 6p
VM2 v2 a2 0
X2 a2 0 crobis_lim
VS3 s3 0 PWL(0 {vbelow} 2u {vbelow} 2.001u {vstep})
RS3 s3 v3 7k
C3 v3 0 6p
VM3 v3 a3 0
X3 a3 0 crobis_lim

* 6 pF || 20 kohm held at 1 uA and 1 mA of shunt current, +10 % at 60 us
I4 0 v4 PWL(0 0 10u {iu} 60u {iu} 60.001u {1.1 * iu})
C4 v4 0 6p
R4 v4 0 20k
VM4 v4 a4 0
X4 a4 0 crobis_lim
I5 0 v5 PWL(0 0 10u {im} 60u {im} 60.001u {1.1 * im})
C5 v5 0 6p
R5 v5 0 20k
VM5 v5 a5 0
X5 a5 0 crobis_lim

.control
set num_threads=1

* first run: ramp and holds, the other sources off
save v(v1) i(VM1) i(VMH)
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

let ihold = i(VMH)
meas tran i_before_a avg ihold from=15u to=20u
meas tran i_before0_a avg ihold from=10u to=15u
meas tran i_after_a avg ihold from=378.01u to=428.01u
meas tran i_after0_a avg ihold from=328.01u to=378.01u
let i_before_na = i_before_a * 1e9
let i_after_na = i_after_a * 1e9
let hold_change_pct = 100 * abs(i_after_a - i_before_a) / i_before_a
let hold_drift_before_pct = 100 * abs(i_before_a - i_before0_a) / i_before_a
let hold_drift_after_pct = 100 * abs(i_after_a - i_after0_a) / i_after_a
* last time the current is over 1.1 x its value before the holds, from the end of the last hold
let over = (ihold gt 1.1 * i_before_a) * (time gt 28.01u)
let hold_release_us = 1e6 * (vecmax(over * time) - 28.01u)
if hold_release_us < 0
  let hold_release_us = 0
end
print i_before_na i_after_na hold_change_pct hold_drift_before_pct hold_drift_after_pct hold_release_us

set onset = "$&v_at_1ua_v"
let vb = v_at_1ua_v - 0.1
let iuh = v_at_1ua_v / 20k + 1u
let imh = v_at_1ma_v / 20k + 1m
alterparam vstep = 2.5
alterparam vbelow = $&vb
alterparam iu = $&iuh
alterparam im = $&imh
reset

* second run: response and stability
save v(v2) v(v3) v(v4) v(v5) i(VM2) i(VM3) i(VM4) i(VM5)
tran 1n 160u 0 20n

meas tran v_below_v avg v(v3) from=1.5u to=2u
meas tran t_on_from0 when v(v2)=$onset cross=1 from=2u
meas tran t_on_below when v(v3)=$onset cross=1 from=2u
let t10_from0 = t_on_from0 + 10n
let t10_below = t_on_below + 10n
meas tran i10_from0 find i(VM2) at=$&t10_from0
meas tran i10_below find i(VM3) at=$&t10_below
let i_10ns_from0_ma = i10_from0 * 1e3
let i_10ns_below_ma = i10_below * 1e3
let i_10ns_ma = (i_10ns_from0_ma + i_10ns_below_ma - abs(i_10ns_from0_ma - i_10ns_below_ma)) / 2
meas tran vpeak_7k_from0_v max v(v2) from=2u to=160u
meas tran vpeak_7k_below_v max v(v3) from=2u to=160u
let vpeak_7k_v = (vpeak_7k_from0_v + vpeak_7k_below_v + abs(vpeak_7k_from0_v - vpeak_7k_below_v)) / 2
print v_below_v i_10ns_from0_ma i_10ns_below_ma i_10ns_ma vpeak_7k_v

meas tran i4h avg i(VM4) from=55u to=60u
meas tran i5h avg i(VM5) from=55u to=60u
let i_hold_1ua_ua = i4h * 1e6
let i_hold_1ma_ma = i5h * 1e3
print i_hold_1ua_ua i_hold_1ma_ma
meas tran pk4 max v(v4) from=60u to=160u
meas tran tpk4 max_at v(v4) from=60u to=160u
meas tran dip4 min v(v4) from=$&tpk4 to=160u
meas tran fin4 avg v(v4) from=150u to=160u
meas tran pp4 pp v(v4) from=150u to=160u
meas tran pk5 max v(v5) from=60u to=160u
meas tran tpk5 max_at v(v5) from=60u to=160u
meas tran dip5 min v(v5) from=$&tpk5 to=160u
meas tran fin5 avg v(v5) from=150u to=160u
meas tran pp5 pp v(v5) from=150u to=160u
let peak_1ua_mv = 1000 * (pk4 - fin4)
let peak_1ma_mv = 1000 * (pk5 - fin5)
let tail_1ua_mv = 1000 * pp4
let tail_1ma_mv = 1000 * pp5
let ring_1ua_pct = 0
let ring_1ma_pct = 0
if peak_1ua_mv > 0.1
  let ring_1ua_pct = 50 * (fin4 - dip4 + abs(fin4 - dip4)) / (pk4 - fin4)
end
if peak_1ma_mv > 0.1
  let ring_1ma_pct = 50 * (fin5 - dip5 + abs(fin5 - dip5)) / (pk5 - fin5)
end
let ring_pct = (ring_1ua_pct + ring_1ma_pct + abs(ring_1ua_pct - ring_1ma_pct)) / 2
print peak_1ua_mv tail_1ua_mv ring_1ua_pct peak_1ma_mv tail_1ma_mv ring_1ma_pct ring_pct
.endc
.end
