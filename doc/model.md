# crobis_rnm: the real-number model

`model/crobis_rnm.sv` models the whole macro with its bench source and coil as a Thevenin source behind
a tuned input. The source's peak drives a tank whose envelope rings up with the loop's own time constant,
the rectifier is a source of V_oc behind R_out, and the limiter holds VDC at its clip. Every analog value
is a `real` set by a continuous assignment, and only the two state variables (the envelope and VDC) are
stepped, by exact exponential updates every `STEP_NS` (0.5 ns).

| quantity | equation |
|---|---|
| coil | r_coil = 2 pi f L / Q, L = 0.39 uH, Q = 30, f = 402 or 434 MHz by BAND |
| open-circuit VDC | V_oc = voc0 A^voc1 |
| output resistance | R_out = rout0 A^rout1 |
| input admittance | Y_in = G + jB, G = gin0 + gin1 A, B = bin0 + bin1 A |
| input power | P_in = 1/2 A^2 Re(Z_in) / abs(R_s + r_coil + j 2 pi f L + Z_in)^2, Z_in = 1 / Y_in |
| ring-up | tau_ring = 2 L / (R_s + r_coil + Re(Z_in)) |
| settled VDC | min(V_oc R_L / (R_L + R_out), vclip) |
| start-up and load steps | first-order lag, tau = (R_out \|\| R_L)(cout + C_L) |
| RF removed (VDC above V_oc) | decay through the load alone, tau = R_L (cout + C_L) |
| PGOOD | asserted at VDC >= vrise, released at VDC <= vfall, low from time zero |
| PCE | P_out / P_in, P_out = VDC^2 / R_L |

A is the source's open-circuit peak in volts (P_av = A^2 / 400 ohm) after the ring-up, and R_s is
50 ohm. V_oc and R_out are powers of A because the rectifier's available DC power, V_oc^2 / 4 R_out,
follows the available RF power: on the schematic at tt, R_out A^2 stays within 5 % over 4 dB.
The fitted lines hold around the levels that the bench fits, which lie within about 5 dB below the
-12 dBm point. The input admittance does not follow the load, and above the clip it leaves out the limiter's
current, so the model's PCE there is a rough estimate.

## Ports

| port | type | unit | meaning |
|---|---|---|---|
| amplitude | input real | V | source open-circuit peak |
| band | input logic | | 0 for 402 MHz, 1 for 434 MHz |
| r_load, c_load | input real | ohm, F | load on VDC |
| vdc | output real | V | rectified rail |
| pgood | output logic | | power good |
| p_in, p_out | output real | W | power into RFP/RFN and into r_load |

## Parameter file

A plain text file, one parameter a line as `band name value`; `#` starts a comment line. The path is the
module parameter `PARAM_FILE` or the plusarg `+crobis_params=PATH`. Every parameter of the band in use
must be given. A file that cannot be opened, a line that is not three fields, a value that is not a
finite number, an unknown name, a missing parameter, vfall at or above vrise, or vclip at or below
vrise stops the simulation at time zero with `$fatal` and a message naming the file and line.

| name | unit | from |
|---|---|---|
| voc0, voc1 | V, 1 | fit run: Thevenin source of each level, a line through log V_oc against log A |
| rout0, rout1 | ohm, 1 | as voc |
| gin0, gin1, bin0, bin1 | S, S/V | fit run: fundamental of I(RFP) over V(RFP,RFN) into 20 kohm |
| cout | F | fit run: time constant of VDC after each level's load step |
| vclip | V | crobis_lim alone, DC sweep: VDC at 1 uA (it snaps on there) |
| vrise, vfall | V | crobis_por alone, DC sweeps of VDC up from 0.15 V and down from 1.2 V (static thresholds, as row pgood_static_hyst) |

`tests/cases/crobis_rnm.params` is a hand-written test input, and the other `crobis_rnm_*.params` files
there are broken on purpose.

## Model bench

`bench/model.tcl` (bench `model` in signoff/crobis.toml) runs at one corner and band:

1. crobis_por alone in two DC sweeps, for vrise and vfall (seconds);
2. crobis_lim alone in a DC sweep, for vclip;
3. the fit run: the whole macro warm from VDC = 0.85 V, 2.8 us, at -10.5, -12.5 and -14.5 dBm available,
   each level 20 kohm and then 20 kohm || 40 kohm; the Thevenin source and input admittance of each level
   are fitted as lines against the source peak (`model/fit.tcl`);
4. the model under Icarus (`model/run_crobis_rnm.sv`): a sweep of available power from -40 to +10 dBm
   and the source peak that puts -12 dBm into the pins;
5. one transistor run at that source peak, warm from the model's VDC, 1.2 us.

| figure | meaning |
|---|---|
| pce_err_pp | abs(model PCE at its -12 dBm point - PCE of the transistor run at the same source peak) |
| range_db | the widest span of available power over which the model's PCE stays above 30 % |
| model_pce_pct, pce_pct | the two PCEs |
| vs_v, pin_dbm | the model's source peak and the transistor run's P_in there |
| model_vdc_v, vdc_v | VDC of each |
| check_drift_pct, fit_drift_pct | VDC drift between the last two 40-cycle windows of the check run, and the worst of the fit run's segments |
| voc0 ... vfall | the fitted parameters (cout_pf in pF) |

A fit level whose VDC lies below 0.3 V or within 20 mV of the clip stops the bench, because such a
level would bend the Thevenin lines.

## Tests

`make model-test` (part of `make test`) compiles the model with `model/tb_crobis_rnm.sv` in Icarus
(`iverilog -g2012`) on the hand-written parameters. The testbench checks that PGOOD is never unknown from
time zero, the settled VDC, P_in and time constant against hand-worked values, the clip, the decay after
RF off, and the assertion and release on a 4 us ramp up and down against vrise and vfall. Each broken
parameter file must then stop the model with its own message and a non-zero exit. The fit's arithmetic
has tcltest cases in `tests/fit.test`.

## Runs on the schematic

`signoff sim signoff/crobis.toml model --corner C [--at band=B] -j 1|2` on commit 73c037a (slow_cold and
fast_hot on f85fa73, which changes only a message), the core as its schematic with estimated wire loads:

| corner | band | pce_err_pp | model PCE, % | transistor PCE, % | transistor P_in, dBm | range_db | core-minutes |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.87 | 70.10 | 70.97 | -12.012 | 13.63 | 3.8 |
| tt | 1 | 0.72 | 73.29 | 72.57 | -12.021 | 18.67 | 4.0 |
| slow_cold | 0 | - | - | - | - | - | 2.5 |
| slow_cold | 1 | 0.35 | 75.83 | 76.18 | -12.018 | 17.33 | 4.0 |
| fast_hot | 0 | 1.96 | 64.90 | 62.94 | -11.940 | 15.41 | 3.7 |
| fast_hot | 1 | 1.92 | 66.10 | 64.18 | -11.974 | 19.03 | 3.7 |

At slow_cold band 0 the macro is not a Thevenin source at the fit levels: VDC falls from 0.626 V into
20 kohm to 0.520 V into 16.7 kohm at -11.5 dBm available, and to 0.316 V at -12.5 dBm, the band-0 stall
of the bank's switch-gate rail. The range is the model's: at tt band 0 it puts PCE above 30 % from
-18.2 to -4.8 dBm available, while the transistors fell to 38 mV at -14.5 dBm there, warm from 0.5 V.

## Runs on the extracted core

CI's run of commit 1db7f44 (`signoff run signoff/crobis.toml`, crobis_core from its extracted layout),
from the model bench's folders:

| corner | band | pce_err_pp | model PCE, % | transistor PCE, % | transistor P_in, dBm | range_db |
|---|---|---|---|---|---|---|
| tt | 0 | 3.30 | 69.00 | 72.30 | -12.006 | 10.87 |
| tt | 1 | 0.005 | 74.80 | 74.80 | -12.012 | 17.11 |
| slow_cold | 0 | - | - | - | - | - |
| slow_cold | 1 | 1.01 | 77.16 | 78.16 | -12.020 | 16.88 |
| fast_hot | 0 | 0.54 | 65.23 | 64.69 | -11.951 | 13.49 |
| fast_hot | 1 | 1.52 | 67.93 | 66.41 | -11.979 | 18.39 |

The bench stops at slow_cold band 0 on the same stall (VDC from 0.648 V into 20 kohm to 0.461 V into
16.7 kohm at a source of 0.168 V). At tt band 0 the error grew from 0.87 to 3.30 pp and the range fell
below 12 dB. The extracted core's tt band-0 cold start stalls too (row start); whether the fit levels
there already feel the stall was not checked.

Three later attempts to fit slow_cold band 0 changed the load step and the fit levels (doc/failures.md,
crobis_rnm; the patches in doc/attempts/). None was adopted. A lighter step measured the corner at
5.52 pp but lost slow_cold band 1 (5.58 pp), and a smaller heavier step stopped there again. The bench
now also stops where the model puts the -12 dBm point outside half to twice the fit levels' source
peak, after the first attempt's fit put it at a 4 V source and read met on a point it never fitted.
