# Crobis datasheet

Crobis is an RF-to-DC rectifier macro for a battery-less implant on IHP SG13G2. It takes a differential
402 MHz or 434 MHz signal from an external coil, rectifies it into the rail VDC, and raises PGOOD once
VDC has passed its threshold. The macro has no supply pin: every block in it runs from VDC, and with no
RF it draws only the detector's and limiter's current and leakage.

```
        coil (outside): 50 ohm source, L/2 + R/2 in each leg, Q = 30, L = 0.39 uH
  RFP ----+----------------+--------------------------+
          | crobis_bank    | crobis_rect              |           crobis_lim     crobis_por
          | C_fix + C_sw   | bootstrapped bridge      +--- VDC ---+--- shunt ---+--- detector --- PGOOD
          | NMOS switch    | 4 x (cap_cmim + clamp)   |   C_out    | two stacks  | held-copy release
  RFN ----+--------+-------+--------------------------+            |             |
  BAND --[selector, rail pumped from RF]-- SW   (crobis_core = bank + rect, drawn)
  VSS  ------------------------------------------------------------------- substrate, ground
```

The rectifier is a cross-coupled bridge of sg13_lv devices whose four gates are each driven through a
cap_cmim from the opposite RF node and held by a diode-connected clamp. The clamps are referenced to
levels that track the thresholds, so the bridge conducts from a small swing. A cap_cmim bank across the
input tunes the coil to the band that BAND selects, with an NMOS switch whose gate rail is pumped from
the RF pins. A shunt limiter is meant to hold VDC below the thin-oxide limit at high drive, which its
first cut does not yet do (Limits not met), and a current-starved detector with an inverter hysteresis
drives PGOOD.

## Pins

| pin | type | level | function |
|---|---|---|---|
| RFP, RFN | RF input | floating, self-biased near VDC/2 | differential input from the external coil |
| BAND | static input | VSS or VDC | VSS selects 402 MHz (bank switch on), VDC selects 434 MHz (switch off) |
| VDC | output | 0.5 to 1.2 V | rectified rail |
| PGOOD | output | VSS or VDC | high once VDC has passed the rising threshold |
| VSS | ground | 0 V | ground and substrate |

BAND must be tied, not driven from logic: the selector compares it with VDC, so BAND on VDC reads as
434 MHz from the first nanosecond of a cold start.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| available RF power from the 50 ohm source | -20 | -12 | 0 | dBm |
| band centre | | 402.0 or 434.0 | | MHz |
| junction temperature | 0 | 27 | 70 | C |
| VDC | 0.5 | | 1.2 | V |
| load on VDC | | 20 kohm \|\| 1 pF | | |
| load on PGOOD | | 50 fF | | |

The figures below are taken with the source and coil of the test bench: a floating 50 ohm sine source,
the coil split L/2 + R/2 into each leg, L = 0.39 uH and Q = 30 at the band under test (bench/link.spice).
Available power is P_av = V_pk^2 / 400 ohm. PCE is DC output power over the mean of V(RFP,RFN) I(RFP)
over whole RF cycles, and VCR is VDC over the differential input peak. The operating conditions are the
specification's; the macro does not yet serve the bottom 6 to 10 dB of the input range (Limits not met).

## Electrical characteristics

The table was printed by `tools/datasheet_table` from the folder of CI's run (`.ci/run` on a clean clone
of commit 47475cc, empty HOME, 2026-12-25): `signoff run signoff/crobis.toml` at tt, slow_cold and
fast_hot in both bands, with 30 mismatch samples on the PGOOD and limiter rows. min and max are over
the three corners and the samples, and typ is the tt value (the mean of its samples). crobis_core is its
extracted layout in every bench, while the limiter and the detector are simulated from their schematics.
The limit column is the specification's or the project's own row. The loss row is run at tt only, and
the bank rows in band 0 only.

| parameter | condition | band | min | typ | max | unit | limit | from |
|---|---|---|---|---|---|---|---|---|
| power conversion efficiency | -12.00 dBm into the pins, 20 kohm | 0 | 64.77 | 72.17 | 74.49 | % | >= 45 | extracted core, limiter and detector schematic |
| power conversion efficiency | -12.00 dBm into the pins, 20 kohm | 1 | 66.36 | 74.61 | 78.09 | % | >= 45 | extracted core, limiter and detector schematic |
| loss, available to input power | at the PCE point | 0 | 2.201 | 2.201 | 2.201 | dB | <= 3 | extracted core, limiter and detector schematic |
| loss, available to input power | at the PCE point | 1 | 2.402 | 2.402 | 2.402 | dB | <= 3 | extracted core, limiter and detector schematic |
| voltage conversion ratio | 1.00 V differential peak, ideal source | 0 | 72.3 | 75.93 | 77.99 | % | >= 65 | extracted core, limiter and detector schematic |
| voltage conversion ratio | 1.00 V differential peak, ideal source | 1 | 72.36 | 75.95 | 78.02 | % | >= 65 | extracted core, limiter and detector schematic |
| VDC, warm start settled | -12 dBm available, 20 kohm | 0 | 0.4119 | 0.7302 | 0.7302 | V | >= 0.5 | extracted core, limiter and detector schematic |
| VDC, warm start settled | -12 dBm available, 20 kohm | 1 | 0.6691 | 0.7446 | 0.7446 | V | >= 0.5 | extracted core, limiter and detector schematic |
| cold start final VDC against warm | -12 dBm available | 0 | 0.3225 | 41.2 | 41.2 | % | <= 2 | extracted core, limiter and detector schematic |
| cold start final VDC against warm | -12 dBm available | 1 | 0.1118 | 0.1118 | 0.3037 | % | <= 2 | extracted core, limiter and detector schematic |
| PGOOD rising threshold | VDC ramp 12 mV/us, 30 samples | 0 | 0.5955 | 0.6219 | 0.6757 | V | >= 0.52, <= 0.72 | extracted core, limiter and detector schematic |
| PGOOD rising threshold | VDC ramp 12 mV/us, 30 samples | 1 | 0.5955 | 0.6218 | 0.6757 | V | >= 0.52, <= 0.72 | extracted core, limiter and detector schematic |
| PGOOD hysteresis | VDC ramp 12 mV/us, 30 samples | 0 | 0.1154 | 0.122 | 0.147 | V | >= 0.05 | extracted core, limiter and detector schematic |
| PGOOD hysteresis | VDC ramp 12 mV/us, 30 samples | 1 | 0.1154 | 0.122 | 0.147 | V | >= 0.05 | extracted core, limiter and detector schematic |
| PGOOD rising threshold, static | VDC swept up at DC, 30 samples | - | 0.5887 | 0.6062 | 0.6487 | V | >= 0.52, <= 0.72 | detector schematic alone |
| PGOOD hysteresis, static | VDC swept up and down at DC, 30 samples | - | 0.056 | 0.07915 | 0.11 | V | >= 0.05 | detector schematic alone |
| lowest VDC with PGOOD asserted | 10 ns and 100 us ramps, 30 samples | 0 | 0.5956 | 0.6219 | 0.6759 | V | >= 0.52 | extracted core, limiter and detector schematic |
| lowest VDC with PGOOD asserted | 10 ns and 100 us ramps, 30 samples | 1 | 0.5956 | 0.6219 | 0.6759 | V | >= 0.52 | extracted core, limiter and detector schematic |
| PGOOD release lag | 100 ns decay from 1.2, 0.9, 0.7 V, 30 samples | 0 | 0.1428 | 0.2194 | 0.3124 | V | <= 0.05 | extracted core, limiter and detector schematic |
| PGOOD release lag | 100 ns decay from 1.2, 0.9, 0.7 V, 30 samples | 1 | 0.1431 | 0.2194 | 0.3127 | V | <= 0.05 | extracted core, limiter and detector schematic |
| VDC at first PGOOD assertion | 0 dBm step, real RF | 0 | 1.337 | 1.558 | 1.558 | V | >= 0.52 | extracted core, limiter and detector schematic |
| VDC at first PGOOD assertion | 0 dBm step, real RF | 1 | 1.313 | 1.506 | 1.506 | V | >= 0.52 | extracted core, limiter and detector schematic |
| PGOOD asserted below 0.52 V | -12 dBm cold start | 0 | 0 | 0 | 0 | ns | <= 0 | extracted core, limiter and detector schematic |
| PGOOD asserted below 0.52 V | -12 dBm cold start | 1 | 0 | 0 | 0 | ns | <= 0 | extracted core, limiter and detector schematic |
| VDC peak | 0 dBm available, three steps | 0 | 1.48 | 1.689 | 1.767 | V | <= 1.25 | extracted core, limiter and detector schematic |
| VDC peak | 0 dBm available, three steps | 1 | 1.44 | 1.661 | 1.736 | V | <= 1.25 | extracted core, limiter and detector schematic |
| largest gate-oxide voltage, sg13_lv | 0 dBm available | 0 | 2.94 | 3.26 | 3.34 | V | <= 1.65 | extracted core, limiter and detector schematic |
| largest gate-oxide voltage, sg13_lv | 0 dBm available | 1 | 2.837 | 3.181 | 3.269 | V | <= 1.65 | extracted core, limiter and detector schematic |
| largest drain-source voltage, sg13_lv | 0 dBm available | 0 | 2.94 | 3.26 | 3.34 | V | <= 1.5 | extracted core, limiter and detector schematic |
| largest drain-source voltage, sg13_lv | 0 dBm available | 1 | 2.837 | 3.181 | 3.269 | V | <= 1.5 | extracted core, limiter and detector schematic |
| lowest bank switch terminal | 0 dBm available | 0 | -0.3778 | -0.3472 | -0.3182 | V | >= 0 | extracted core, limiter and detector schematic |
| lowest bank switch terminal | 0 dBm available | 1 | -0.3769 | -0.3469 | -0.3178 | V | >= 0 | extracted core, limiter and detector schematic |
| limiter + detector current | VDC = 1.0 V, no RF | 0 | 263.8 | 263.8 | 263.8 | nA | <= 400 | extracted core, limiter and detector schematic |
| limiter + detector current | VDC = 1.0 V, no RF | 1 | 263.8 | 263.8 | 263.8 | nA | <= 400 | extracted core, limiter and detector schematic |
| rectifier leakage after RF off | VDC = 1.0 V | 0 | 26.29 | 26.29 | 26.29 | nA | <= 50 | extracted core, limiter and detector schematic |
| rectifier leakage after RF off | VDC = 1.0 V | 1 | 26.02 | 26.02 | 26.02 | nA | <= 50 | extracted core, limiter and detector schematic |
| limiter onset (1 uA) | DC, 30 samples | - | 0.9286 | 1.059 | 1.161 | V | >= 0.95 | limiter schematic alone |
| limiter 0.5 mA point | DC, 30 samples | - | 0.9373 | 1.06 | 1.161 | V | <= 1.2 | limiter schematic alone |
| limiter current 10 ns after the onset | 2.5 V behind 7 kohm, 6 pF | - | 0.01535 | 0.02661 | 0.05327 | mA | >= 0.2 | limiter schematic alone |
| limiter step ringing | +10 % at 1 uA and 1 mA of shunt current | - | 113 | 154.4 | 154.4 | % | <= 25 | limiter schematic alone |
| limiter current at 1.0 V after 1.2 V holds | against before, VDC forced | - | 1.774e-05 | 0.0006583 | 2.052 | % | <= 10 | limiter schematic alone |
| VDC dip after 0 dBm back to -12 dBm | against the settled -12 dBm VDC | 0 | 40.33 | 51.73 | 52.1 | % | <= 5 | extracted core, limiter and detector schematic |
| VDC dip after 0 dBm back to -12 dBm | against the settled -12 dBm VDC | 1 | 41.37 | 51.78 | 51.78 | % | <= 5 | extracted core, limiter and detector schematic |
| PGOOD deasserted after 0 dBm back to -12 dBm | 2 us after the step back | 0 | 1096 | 1960 | 2001 | ns | <= 0 | extracted core, limiter and detector schematic |
| PGOOD deasserted after 0 dBm back to -12 dBm | 2 us after the step back | 1 | 878.2 | 1859 | 2001 | ns | <= 0 | extracted core, limiter and detector schematic |
| VDC 2 us after 0 dBm back to -12 dBm | against the settled -12 dBm VDC | 0 | 4.201 | 12.45 | 36.58 | % | <= 2 | extracted core, limiter and detector schematic |
| VDC 2 us after 0 dBm back to -12 dBm | against the settled -12 dBm VDC | 1 | 7.992 | 9.706 | 34.95 | % | <= 2 | extracted core, limiter and detector schematic |
| detector hysteresis, first slow ramp | 12 mV/us from discharged nodes | - | 0.1226 | 0.1226 | 0.1306 | V | >= 0.05 | detector schematic alone |
| switched bank branch Q | VDC >= 0.5 V, band 0 | - | 2.456 | - | 2.456 |  | >= 100 | extracted core |
| switched branch on-state | VDC >= 0.5 V, band 0 | - | 23.93 | - | 23.93 | % | >= 95 | extracted core |
| switch gate against rail, band 0 | PCE point | 0 | 100 | 100 | 100 | % | >= 90 | extracted core |
| switch gate, band 1 | PCE point | 1 | 1.042e-05 | 2.22e-05 | 5.442e-05 | V | <= 0.2 | extracted core |

The model bench (CI's same run, from its folders) puts the model's PCE at -12 dBm into the pins within
0.005 to 3.30 pp of the extracted core's at five corners and bands (tt 3.30 and 0.005 pp, slow_cold band
1 1.01 pp, fast_hot 0.54 and 1.52 pp), and the model's input range with PCE above 30 % at 10.9 dB (tt
band 0) to 18.4 dB. At slow_cold band 0 the bench stops, because the band-0 macro is no Thevenin source at
the fit levels, so row model_pce is not measured there (Limits not met).

## Typical characteristics

The curves are drawn by `make plots` (tools/plots.gp) from the CSVs under results/, each of which names
the make target, date, commit and `signoff sim` command that wrote it. The power sweep runs the start
bench at each level (`make sweep-power`): a warm run from VDC = 1.0 V gives VDC, P_in and PCE as the mean
of its last 40 RF cycles after 3 us, and a cold run from 0 V gives the start. Its PCE is taken at the
available power, not at -12 dBm into the pins, so at -12 dBm available it reads lower than the pce row.

The run (`make sweep-power`, results/sweep_power.csv, commit 6cfda6f, extracted core) shows three
regions. Between about -12 and -8 dBm available (-10 and -8 dBm at slow_cold in band 0) the rectifier
works as designed: PCE is about 60 to 77 % and VDC rises from 0.65 to 1.13 V. Below that band 0 falls
away first, because the band switch's gate rail is pumped from the RF and follows VDC down, so the tank
detunes as VDC drops. The warm run holds VDC at or above 0.5 V from -12 dBm up in band 0 (-10 dBm at
slow_cold) and from -14 dBm up in band 1, and at -16 dBm band 1 still delivers 0.34 to 0.42 V at 46 to 62
% PCE. Neither band reaches the operating range's 0.5 V at -18 or -20 dBm. Above -8 dBm the limiter's
first cut sets VDC: it acts late, then stays on below its onset, so from -6 dBm up VDC sits at 0.86 to
1.16 V and PCE falls to 13 to 18 % at 0 dBm. From -4 dBm up the warm run from 1.0 V and the cold run from
0 V end 15 to 46 % apart, so VDC depends on the path by which the drive was reached.

Counting the levels between which PCE crosses 30 % (linear between the 2 dB steps), the transistors
give 12.1 to 14.7 dB of input range in band 1 and 7.5 to 9.9 dB in band 0 over the three corners. The
stretch row range is judged on the model and reads higher (Electrical characteristics), because the
model has no band-0 detuning.

![PCE against available power](pce_vs_pav.png)

![VDC against available power](vdc_vs_pav.png)

### Cold start

The cold start runs from every node at 0 V, and t90 is the time to 90 % of the warm run's final VDC.
At -12 dBm available, the condition of row start, band 1 starts in 193 to 236 ns over the three
corners and settles with its warm run. Band 0 starts in 469 ns at fast_hot, but at tt its cold run
stalls at 0.43 V against the warm run's 0.73 V, so there is no t90, and at slow_cold the warm run itself
falls to 0.41 V, below the operating range, with the cold run ending 28 % away from it (rows start,
final_match and vdc_final). The stall is the band
switch's rail again: starting from 0 V, it never lifts the switch gate far enough above VDC to tune the
tank. At -10 dBm band 0 starts in 281 to 587 ns.

At -6 dBm and above, the start overshoots. At tt VDC rises to 1.24 to 1.26 V within 600 ns, the limiter
then comes on and pulls VDC down to 0.53 V by 1.3 us, and VDC climbs back only slowly (0.85 V at 3 us).
The t90 values above -8 dBm are taken against a warm run that has the same history, so they say when VDC
first passes that level, not when it has settled.

![cold start at tt](cold_start.png)

![t90 against available power](t90_vs_pav.png)

### Load

The load sweep runs the pce bench at tt with the source searched to -12 dBm into the pins at each load
(results/sweep_load.csv, extracted core). `make sweep-load` (commit f2b57e5) ran band 0 and band 1 up to
10 kohm. Band 1 from 14 kohm came from the same command for those points alone, started beside it on
commit 1ddcc9e to fit the session, and the make target's own runs of them were stopped.

| band | load (kohm) | P_in (dBm) | VDC (V) | PCE (%) | loss (dB) | note |
|---|---|---|---|---|---|---|
| 0 | 4 | - | - | - | - | the long run at vs = 0.24009 V gave -12.196 dBm, outside -12.00 +- 0.05 dBm |
| 0 | 6 | - | - | - | - | the long run at vs = 0.22196 V gave -11.930 dBm, outside -12.00 +- 0.05 dBm |
| 0 | 8 | - | - | - | - | the long run at vs = 0.21591 V gave -11.909 dBm, outside -12.00 +- 0.05 dBm |
| 0 | 10 | -12.01 | 0.646 | 66.3 | 2.42 |  |
| 0 | 14 | -12.00 | 0.797 | 71.8 | 2.27 |  |
| 0 | 20 | -12.00 | 0.954 | 72.2 | 2.20 |  |
| 0 | 28 | - | - | - | - | the long run at vs = 0.21567 V gave -11.552 dBm, outside -12.00 +- 0.05 dBm |
| 0 | 40 | - | - | - | - | the long run at vs = 0.21762 V gave -11.473 dBm, outside -12.00 +- 0.05 dBm |
| 1 | 4 | - | - | - | - | not steady: VDC moved 0.112 % and a bootstrap node 12.91 mV between windows 3.0 us apart |
| 1 | 6 | -12.01 | 0.467 | 57.8 | 3.04 |  |
| 1 | 8 | -12.02 | 0.570 | 64.7 | 2.82 |  |
| 1 | 10 | -12.01 | 0.662 | 69.6 | 2.66 |  |
| 1 | 14 | -12.02 | 0.810 | 74.5 | 2.48 |  |
| 1 | 20 | -12.01 | 0.969 | 74.6 | 2.40 |  |
| 1 | 28 | - | - | - | - | the long run at vs = 0.22299 V gave -12.059 dBm, outside -12.00 +- 0.05 dBm |
| 1 | 40 | - | - | - | - | the long run at vs = 0.22356 V gave -11.463 dBm, outside -12.00 +- 0.05 dBm |

Band 1 delivers 0.47 V into 6 kohm at 57.8 % and 0.97 V into 20 kohm at 74.6 %. Below 6 kohm VDC falls
under the operating range (about 0.34 V into 4 kohm, not steady after 24 us). Band 0 gives figures only
from 10 to 20 kohm. Into 4 to 8 kohm its VDC starts at 0.19 to 0.36 V, the band switch is barely on and
the tank is detuned, so the search ends 0.07 to 0.20 dB off -12 dBm. Into 28 and 40 kohm VDC jumps
between about 0.47 and 1.19 V from one run to the next in both bands, and no run is steady (band 1: 1.10
and 1.20 V after the first runs, 0.48 V after the 12 us run). A light load lets VDC reach the limiter's
clip, and the first cut then winds VDC down (pending find lim_stays_on). The macro is therefore
characterised from 6 to 20 kohm in band 1 and from 10 to 20 kohm in band 0, until the band rail and the
limiter are redesigned.

![VDC and PCE against load](vdc_vs_load.png)

### PGOOD thresholds

The detector's thresholds were run with 300 fixed-seed mismatch samples at each of the three corners
(`make pgood-300`, schematic detector and limiter, commits 07982fe and 23d76dd, the same detector):
statically, on the detector alone with VDC swept at DC up from 0.15 V and down from 1.2 V
(results/por_static_300.csv), and on the pgood
bench with VDC forced from a source and no RF, a 12 mV/us ramp up to 1.2 V and back for the thresholds
and 10 ns to 100 us ramps for the lowest VDC at which PGOOD is asserted (results/pgood_300.csv). The
static thresholds are what a VDC that drifts slowly near the trip sees, and the model's vrise and vfall.
On the ramp the sense node lags, so the rise is higher, the fall lower and the hysteresis 35 to 80 mV
larger. The tables were printed by `tools/csv_stats results/por_static_300.csv rise_v,fall_v,hyst_v`
and `tools/csv_stats results/pgood_300.csv rise_v,fall_v,hyst_v,early_v,release_lag_v` (values in V).

| corner | figure, static | min | mean | sigma | max |
|---|---|---|---|---|---|
| tt | rising threshold | 0.5882 | 0.6051 | 0.0069 | 0.6232 |
| tt | falling threshold | 0.5167 | 0.5264 | 0.0042 | 0.5382 |
| tt | hysteresis | 0.0690 | 0.0786 | 0.0034 | 0.0875 |
| slow_cold | rising threshold | 0.5897 | 0.6059 | 0.0066 | 0.6222 |
| slow_cold | falling threshold | 0.5332 | 0.5431 | 0.0042 | 0.5537 |
| slow_cold | hysteresis | 0.0540 | 0.0628 | 0.0031 | 0.0705 |
| fast_hot | rising threshold | 0.5727 | 0.6141 | 0.0200 | 0.7322 |
| fast_hot | falling threshold | 0.4918 | 0.5227 | 0.0152 | 0.6078 |
| fast_hot | hysteresis | 0.0775 | 0.0915 | 0.0065 | 0.1245 |

| corner | figure, 12 mV/us ramp | min | mean | sigma | max |
|---|---|---|---|---|---|
| tt | rising threshold | 0.6058 | 0.6223 | 0.0065 | 0.6371 |
| tt | falling threshold | 0.4867 | 0.4998 | 0.0045 | 0.5113 |
| tt | hysteresis | 0.1139 | 0.1225 | 0.0029 | 0.1321 |
| tt | lowest VDC with PGOOD asserted | 0.6061 | 0.6224 | 0.0064 | 0.6372 |
| tt | release lag | 0.2044 | 0.2196 | 0.0057 | 0.2352 |
| slow_cold | rising threshold | 0.6372 | 0.6530 | 0.0056 | 0.6672 |
| slow_cold | falling threshold | 0.4951 | 0.5128 | 0.0055 | 0.5269 |
| slow_cold | hysteresis | 0.1344 | 0.1402 | 0.0022 | 0.1470 |
| slow_cold | lowest VDC with PGOOD asserted | 0.6373 | 0.6531 | 0.0056 | 0.6673 |
| slow_cold | release lag | 0.2763 | 0.2956 | 0.0069 | 0.3162 |
| fast_hot | rising threshold | 0.5866 | 0.6308 | 0.0173 | 0.6923 |
| fast_hot | falling threshold | 0.4650 | 0.4996 | 0.0130 | 0.5433 |
| fast_hot | hysteresis | 0.1151 | 0.1312 | 0.0062 | 0.1534 |
| fast_hot | lowest VDC with PGOOD asserted | 0.5868 | 0.6310 | 0.0173 | 0.6923 |
| fast_hot | release lag | 0.1383 | 0.1676 | 0.0140 | 0.2204 |

Every one of the 900 samples holds at least 54 mV of static hysteresis, and on the ramp the rising
threshold within 0.52 to 0.72 V and PGOOD low below 0.52 V on every ramp. One fast_hot sample (67)
rises statically at 0.732 V, above the specification's 0.72 V, about 6 sigma from the corner's mean
(listed in signoff/pending). The lowest VDC with PGOOD asserted equals the ramp's rising threshold
within 0.5 mV in each sample. The release lag is how far below the ramp's falling threshold PGOOD is
released in a 100 ns decay from a settled 1.2, 0.9 or 0.7 V, the worst of the three. It is 0.14 to
0.32 V against the specification's 0.05 V, in every sample (row release_lag). In two slow_cold samples
(41, 135) PGOOD was still asserted at 0.2 V in the decay from 0.7 V, and the table counts them at 0.2 V.
On a first slow power-up from discharged nodes, the detector alone (bench por_dc, 30 samples) asserts
at 0.606 to 0.669 V.

![PGOOD thresholds over 300 samples, static and on the 12 mV/us ramp](pgood_hyst.png)

### Long PCE run

`make pce-long` (results/pce_long.csv, commit 66c93f7, bench/pcelong.toml) runs the pce bench at
slow_cold with one 100 us final run in place of the 6 us one, to show that the bootstrap nodes have
settled (R4). It gave 74.48 % in band 0 and 78.07 % in band 1 at -12.00 dBm into the pins, against
74.476 % and 78.074 % from the 6 us run in CI's run above, and VDC moved less than 1e-6 % and the
bootstrap nodes less than 1e-5 mV between its last two windows. The loss at slow_cold is 3.04 and
3.25 dB. The specification holds the loss to 3 dB at tt only, where it is 2.20 and 2.40 dB.

## Limits not met

These rows of the specification are not met, and stand in signoff/pending with their reasons. The
figures are the worst that signoff judged in CI's run named under Electrical characteristics.

| row | limit | worst figure (where) | cause |
|---|---|---|---|
| vdc_max | at most 1.25 V | 1.767 V (slow_cold, band 0) | the limiter's first cut acts about 300 ns late on the 0 dBm step, with every loop node on nA |
| oxide | at most 1.65 V | 3.340 V (slow_cold, band 0) | the bank's pump diodes KC1 and KC2 exceed it at the -12 dBm operating point as well, and the 0 dBm swing that the limiter does not hold adds to it |
| vds | at most 1.5 V | 3.340 V (slow_cold, band 0) | the bank's pump diodes KC1 and KC2 exceed it at the -12 dBm operating point as well, and the 0 dBm swing that the limiter does not hold adds to it |
| bank_junction | at least 0 V | -0.378 V (slow_cold, band 0) | at 0 dBm the RF pins swing below VSS while VDC is not held |
| start | at most 1000 ns | no t90 (tt, band 0) | the band-0 cold start stalls at 0.43 V: the switch-gate rail stays near VDC |
| final_match | at most 2 % | 41.2 % (tt, band 0) | the same stall |
| vdc_final | at least 0.5 V | 0.412 V (slow_cold, band 0) | the warm run collapses into the same stall |
| bank_q | at least 100 | 2.44 (slow_cold) | the RF-pumped rail gives only 1.1 to 1.3 x VDC near 0.5 V |
| bank_on | at least 95 % | 24.0 % (slow_cold) | as bank_q |
| release_lag | at most 0.05 V | 0.313 V (slow_cold, band 1, sample 25) | the detector releases about a threshold below its held copy of VDC |
| lim_onset | at least 0.95 V | 0.929 V (fast_hot, sample 12) | the onset spreads about 40 mV (1 sigma) with mismatch |
| lim_response | at least 0.2 mA | 0.0154 mA (slow_cold) | behind 7 kohm the first cut's loop on nA takes over only at VDC's peak |
| lim_ring | at most 25 % | 154 % (tt) | at 1 uA of shunt current the +10 % step turns into a limit cycle of the nA loop |
| release_dip | at most 5 % | 52.1 % (fast_hot, band 0) | after the 0 dBm step the loop holds the shunt on, so VDC collapses when the drive returns to -12 dBm |
| release_pgood | at most 0 ns | 2001 ns (slow_cold, band 0) | the same collapse takes VDC under PGOOD's fall threshold |
| release_settle | at most 2 % | 36.6 % (slow_cold, band 0) | the same collapse, not recovered 2 us after the step back |
| model_pce | at most 5 pp | not measured (slow_cold, band 0) | the band-0 stall leaves no Thevenin source to fit, after three recorded attempts |
| range (stretch) | at least 12 dB | 10.9 dB (tt, band 0); not measured at slow_cold band 0 | band 0 detunes at low drive |

Besides the rows, the power sweep shows that the macro does not cover the specification's input range at
its bottom end: VDC stays below the operating range's 0.5 V at -18 and -20 dBm available in both bands
and at every corner. Band 1 needs -14 dBm and band 0 -12 dBm (-10 dBm at slow_cold) to hold 0.5 V, so the
bottom 6 to 10 dB of the -20 to 0 dBm range are not served (signoff/pending, input_range). At the corner
crossings outside CI (doc/corners.md), the limiter clamps VDC near 0.64 V at sf and the detector asserts
at 0.438 V there; neither block has a measurable threshold at fs.

## Layout

![crobis_core layout](crobis_core.png)

crobis_core, the bridge and the band bank, is drawn in Magic and measures 131.1 x 94.0 um (12,324 um²).
Its ports are labelled on TopMetal1: RFP and RFN on the fixed caps' top plates at the left and right,
BAND over the reserved band at the bottom left, VDC and VSS on the top edge. The output capacitor takes
the upper third, and the two halves of the bridge are exact mirrors about the vertical axis. The limiter
and the detector are placed beside it from their schematics, with an estimated wire load on VDC
(spice/wireload.spice), and have no drawn layout yet. The drawing, its checks and the tank's retune for
the drawn wiring are described in doc/blocks/crobis_core_layout.md.

## Application notes

**Coil.** The macro's input at the -12 dBm point is about 11.5 kohm in parallel with 0.4 pF at 402 MHz
(band 0, bank switch on). A coil of 0.39 uH between the source and the pins forms the L-match from
50 ohm with it, and the bank retunes the shunt capacitance for 434 MHz, so one coil serves both bands.
The figures assume Q = 30 at the band under test. The coil's loss is most of the 2.2 to 2.4 dB between
available and input power: it grows roughly as the square root of the input resistance, so a lower Q
costs PCE directly, and a coil more than about 5 % off 0.39 uH detunes the loaded tank (loaded Q about
5.5) by about 1 dB.

**Load.** The rail is specified into 20 kohm in parallel with 1 pF. The macro's own output capacitance
holds VDC between RF cycles, so an external decoupling capacitor is not needed, and one adds to the cold
start time in proportion to its value (start-up time constant (R_out || R_L)(C_out + C_L), doc/model.md).
A heavier load lowers VDC (Load, above): in band 1 VDC stays in the operating range down to about
6 kohm at -12 dBm into the pins, while band 0 is characterised only from 10 kohm. Above 20 kohm
neither band has a steady point, because VDC reaches the limiter's clip.

**BAND.** Tie BAND to VSS for 402 MHz or to VDC for 434 MHz. A BAND tied to VDC reads as band 1 from
the start, so the switch stays open and band 1 starts on its own tuning. BAND is static: switching it
under RF retunes the tank and is not characterised.

**PGOOD.** PGOOD swings from VSS to VDC and is meant for one CMOS input (50 fF). It is held low below the
rising threshold on every VDC ramp from 10 ns to 100 us. On the way down it is released at least
54 mV below its rise where VDC falls slowly (the static thresholds under PGOOD thresholds), and lower
on a faster fall. It is not a reset for logic that must see a clean release on a fast brown-out: the
release from a settled level lags (row release_lag, not met).

**Overdrive.** The operating range ends at 0 dBm available. At that level the limiter's first cut does
not hold VDC: a 0 dBm step takes VDC to 1.44 to 1.77 V over the three corners, against the
specification's 1.25 V (row vdc_max, not met), and the bank's pump devices see up to 3.3 V. Until the
limiter's second design, a system that can see 0 dBm at the pins needs its own limit ahead of the macro.
Such a limit does not bring the bank's pump diodes within these limits, which they exceed at the -12 dBm
operating point as well.
