# crobis_bank: band bank, switch-gate rail and BAND selector (second design, not adopted)

The product keeps the bank's first design (xschem/crobis_bank.sch), whose rail is only 1.1 to 1.3 x VDC.
The second design below meets rows bank_q, bank_on and final_match at slow_cold, but its rail runs a
relaxation cycle of about 4.5 us at the PCE point, so VDC never meets the pce bench's steady-state test.
Its schematic was kept out of the product until that cycle is mended. The figures below were made on it.

Ports `RFP RFN BAND VDC VSS`. Schematic `xschem/crobis_bank.sch` (38 kit devices, the reason for each
size beside it), symbol `xschem/crobis_bank.sym`, design bench `bench/bank.sp`. The bank sets the tank
capacitance of both bands. The switch gate is driven from a small rail VSW that a charge pump stacked on
VDC makes from the RF pins, so the rail is up before VDC and above it.

## Design

- **Tank.** CF1 and CF2 (cap_cmim 9.67 um, plates swapped) are the fixed part. CS1, MSW and CS2 form
  the switched branch (CS 10.78 um, MSW 20/0.13 um in 8 fingers). With the switch closed the branch adds
  the band step, 16.6 % of the 434 MHz tank. MPA and MPB pull the switch terminals to VSS while the
  switch is on. RA and RBB (0.15/40 NMOS, gates on XL) bias them at the RF common mode in band 1 and
  are off in band 0.
- **Pump.** CP1 and CP2 (3 um) couple the RF swing onto PA and PB. The cross-coupled pair MN1/MN2
  restores each node to IN once a cycle and MP1/MP2 pass the peaks to VSW, so VSW is about IN plus
  two thirds of the differential peak. HS (6 um) holds the rail. IN is fed from VDC through MU while EN
  is high. In a cold start IN is near VSS, so the pump works as a small rectifier and VSW leads VDC.
- **Stop.** The detector compares the currents of two diode stacks across VSW: three PMOS (MA1..MA3,
  0.15/11) against four NMOS (MB4..MB1, 0.15/40). Below the trip the NMOS stack wins and X stays low.
  Above it MCA wins, X rises, MIN pulls EN low and MU opens. IN then floats down until the pump's peak
  equals VSW, so the pump stops with no current and nothing is shunted to VSS. The trip is 1.40 V at tt,
  1.46 V at ss 0 C and 1.23 V at ff 70 C (.dc of the detector alone); the detector takes 32 to 138 nA
  there, from VSW. CA keeps MCA off while VSW rises, CX and CEN keep the pump running in the ramp.
  MK1/MK2 return a start-up excess to VDC once VSW is two diode drops above it.
- **Selector.** A latch on VSW: MLN1 (gate VDC, source BAND) sets it when BAND is below VDC, MLN2 (gate
  BAND) resets it when BAND is at VDC. MLP1 is weak so that MLN1 wins from about 0.3 V of VDC. CXL makes
  XL follow VSW at power-up, so the latch starts with the switch off in both bands (R16). With BAND on
  VSS the switch closes once VDC passes the latch's trip; with BAND on VDC the gate stays at VSS.

| node | meaning |
|---|---|
| `xbank.vsw` | the switch-gate rail VSW |
| `xbank.swg` | the switch gate |
| `xbank.in` | the pump's feed; the rail's current from VDC flows through MU into it |
| `xbank.en`, `xbank.x` | the detector's output and comparison node |
| `xbank.xl` | the latch's other side, high in band 1 |

## Figures

Each figure below was made with the command given, from the worktree's root, on the schematic.

| figure | tt | slow_cold | fast_hot | command |
|---|---|---|---|---|
| bank q_min (row bank_q, >= 100) | not run | 110.2 | not run | `signoff sim signoff/crobis.toml bank --corner slow_cold -j 1 --out build/signoff/bank_sc` |
| bank on_min (row bank_on, >= 95 %) | not run | 99.93 % | not run | same run |
| VSW at VDC = 0.51 V | | 1.14 V | | same run (vsw_v_b) |
| start t90, band 0 / 1 | 343 / 148 ns | 455 / 122 ns | not run | `signoff sim signoff/crobis.toml start --corner C -j 2 --out build/signoff/start_C` |
| final_match, band 0 / 1 | 0.09 / 0.05 % | 0.004 / 0.48 % | not run | same runs |
| vdc_final_v, band 0 / 1 | 0.751 / 0.649 V | 0.628 / 0.585 V | not run | same runs |
| vswg_v (switch gate at the end), band 1 | 0.00004 V | 0.0008 V | not run | same runs |
| vswg_max_v, band 1 | 0.197 V | 0.199 V | not run | same runs |
| vsw_max_v, band 0 / 1 | 1.44 / 1.29 V | 1.33 / 1.26 V | not run | same runs |

The tt start runs were made with CS 9.44 um and CF 10 um, before the retune below; the slow_cold runs
and the bank run with the final sizes.

Tank capacitance seen between the pins (ideal 1.1 V peak drive, VDC held at 0.9 V, tt, fundamental of
the pin current over 40 cycles after 3 us, a hand run): 373.5 fF in band 0 and 322.3 fF in band 1,
against 374.5 and 322.7 fF for the first design, so the tuning and the band step are kept.

RA alone (0.15/40, gate at the detector's trip, source 0.45 V, 10 mV across, .op, hand run) is 1.00 Mohm
at ss 0 C (gate 1.46 V), 1.16 Mohm at tt (1.40 V) and 1.80 Mohm at ff 70 C (1.23 V), so the off-state bias
path of R8 is just at its 1 Mohm floor at the slow corner.

The planted fault `tests/faults/bank_gate_on_vdc.patch` (MLP2's source on VDC) gives q_min 1.38 and
on_min 67.8 % at slow_cold, from the same bank command on a patched copy.

## Limits of this design

- The rail does not settle at the PCE point: in the pce bench at tt it cycles between about 0.9 and
  1.6 V with a period of about 4.5 us, and VDC moves 0.3 to 0.4 % with it (Design failures,
  crobis_bank). The stop works as a slow relaxation, not as a regulator.

- The rail is not bounded in a fast start. With an ideal 1.3 V peak source stepped on from 0 V at tt,
  VSW reached 1.91 V for about 300 ns, then the pump stayed off for more than 2 us. The detector runs on
  tens of nA and is slower than the pump.
- The budgets cross at VDC = 1.1 V: VSW >= VDC + 0.4 V and a switch |Vgs| <= 1.5 V cannot both hold
  above it. The rail stops near 1.4 V, so above VDC = 1.0 V it is less than VDC + 0.4 V.
- At 0 dBm, where the limiter does not yet hold VDC, the pump's IN node falls below VSS and the pump
  devices see the whole swing.

## Selector check (the product's first design)

The select bench (`bench/select.sp`) drives crobis_core alone with an ideal 1.1 V peak across the pins,
VDC held at 0.9 V and BAND tied, for 0.5 us, and reads the switch gate and the rail over the last 40
cycles. Row select_on wants the gate within 90 % of the rail in band 0, row select_off wants it at most
0.2 V in band 1 (R16). `signoff sim signoff/crobis.toml select --corner tt,slow_cold,fast_hot -j 3` on
the extracted core:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| band 0: VSW, switch gate (V) | 0.977, 0.977 | 0.907, 0.907 | 1.022, 1.022 |
| band 0: pass_pct (%) | 100 | 100.01 | 99.999 |
| band 1: switch gate (V) | 2.2e-5 | 5.4e-5 | 1.0e-5 |

Each run takes about 12 s. The planted fault `tests/faults/selector_gate_on_vdc.patch` (MSN's gate on
VDC in the schematic and the layout) gives pass_pct 0.61 to 1.22 % in band 0 on a patched copy.
