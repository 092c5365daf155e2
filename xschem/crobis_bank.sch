v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=RFP}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=RFN}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=BAND}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDC}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
T {crobis_bank: fixed cap_cmim across the pins plus a switched pair CS1-MSW-CS2; the switch gate comes from an RF-derived rail VSW selected by BAND (low = 402 MHz, switch on).} -400 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF1 w=9.03u l=9.03u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=RFP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=RFN}
T {CF1: half of the fixed tank C (0.124 pF, 9.03 um: the drawn core's wiring gives the rest back); with CF2 anti-parallel, so each pin sees the same plate} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CF2 w=9.03u l=9.03u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=RFN}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=RFP}
T {CF2: other half of the fixed C, plates swapped} 140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CS1 w=9.84u l=9.84u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=RFP}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=SWA}
T {CS1: switched cap, 0.147 pF (9.84 um); CS1 and CS2 in series add the band step at 402 MHz (16.6 % of the 434 MHz tank) on the drawn core} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CS2 w=9.84u l=9.84u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=RFN}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=SWB}
T {CS2: as CS1 on RFN} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MSW w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=SWA}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=SWG}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=SWB}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {MSW: band switch; about 30 ohm on at VSW = 1 V, so the branch Q is well above 100 (needs < 61 ohm)} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MPA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=SWA}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=SWG}
C {lab_pin.sym} 1020 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=VSS}
T {MPA: on-state pull-down of SWA to VSS (R8)} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MPB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=SWB}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=SWG}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
T {MPB: as MPA on SWB, for symmetry} -60 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=RA w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l21 lab=RFP}
C {lab_pin.sym} 180 220 0 0 {name=l22 lab=VDC}
C {lab_pin.sym} 220 250 0 1 {name=l23 lab=SWA}
C {lab_pin.sym} 220 220 0 1 {name=l24 lab=VSS}
T {RA: off-state bias of SWA at the RF common mode (the DC of RFP), about 2 Mohm (>= 1 Mohm, R8)} 140 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=RBB w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l25 lab=RFN}
C {lab_pin.sym} 380 220 0 0 {name=l26 lab=VDC}
C {lab_pin.sym} 420 250 0 1 {name=l27 lab=SWB}
C {lab_pin.sym} 420 220 0 1 {name=l28 lab=VSS}
T {RBB: as RA for SWB} 340 265 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 220 0 0 {name=CC1 w=9u l=9u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 190 0 1 {name=l29 lab=RFP}
C {lab_pin.sym} 600 250 0 1 {name=l30 lab=X1}
T {CC1: 123 fF pump cap of the switch-gate rail, from RFP; large against HS so the rail leads VDC in a cold start (R7)} 540 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=KC1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l31 lab=RFN}
C {lab_pin.sym} 780 220 0 0 {name=l32 lab=RFN}
C {lab_pin.sym} 820 250 0 1 {name=l33 lab=X1}
C {lab_pin.sym} 820 220 0 1 {name=l34 lab=VSS}
T {KC1: clamps X1 to RFN - Vt, so X1 rides the differential swing; 1u wide for a small drop at the start-up currents} 740 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=DV1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l35 lab=X1}
C {lab_pin.sym} 980 220 0 0 {name=l36 lab=X1}
C {lab_pin.sym} 1020 250 0 1 {name=l37 lab=VSW}
C {lab_pin.sym} 1020 220 0 1 {name=l38 lab=VSS}
T {DV1: peak diode X1 to VSW, 1u wide like KC1} 940 265 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CC2 w=9u l=9u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l39 lab=RFN}
C {lab_pin.sym} 0 470 0 1 {name=l40 lab=X2}
T {CC2: as CC1 from RFN} -60 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=KC2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=l41 lab=RFP}
C {lab_pin.sym} 180 440 0 0 {name=l42 lab=RFP}
C {lab_pin.sym} 220 470 0 1 {name=l43 lab=X2}
C {lab_pin.sym} 220 440 0 1 {name=l44 lab=VSS}
T {KC2: as KC1, clamps X2 to RFP - Vt} 140 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=DV2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l45 lab=X2}
C {lab_pin.sym} 380 440 0 0 {name=l46 lab=X2}
C {lab_pin.sym} 420 470 0 1 {name=l47 lab=VSW}
C {lab_pin.sym} 420 440 0 1 {name=l48 lab=VSS}
T {DV2: as DV1} 340 485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 440 0 0 {name=HS w=4u l=4u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 410 0 1 {name=l49 lab=VSW}
C {lab_pin.sym} 600 470 0 1 {name=l50 lab=VSS}
T {HS: 25 fF hold cap of VSW: small, so the rail is up within tens of RF cycles, before VDC (R7)} 540 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=ZS1 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 1 {name=l51 lab=VSW}
C {lab_pin.sym} 780 440 0 0 {name=l52 lab=VSW}
C {lab_pin.sym} 820 470 0 1 {name=l53 lab=Z1}
C {lab_pin.sym} 820 440 0 1 {name=l54 lab=VSS}
T {ZS1..ZS3: three diodes cap VSW near 1.4 V (<= 1.5 V oxide) and bleed it to 0 with no RF} 740 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=ZS2 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l55 lab=Z1}
C {lab_pin.sym} 980 440 0 0 {name=l56 lab=Z1}
C {lab_pin.sym} 1020 470 0 1 {name=l57 lab=Z2}
C {lab_pin.sym} 1020 440 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=ZS3 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l59 lab=Z2}
C {lab_pin.sym} -20 660 0 0 {name=l60 lab=Z2}
C {lab_pin.sym} 20 690 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=MSP w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l63 lab=SWG}
C {lab_pin.sym} 180 660 0 0 {name=l64 lab=BAND}
C {lab_pin.sym} 220 630 0 1 {name=l65 lab=VSW}
C {lab_pin.sym} 220 660 0 1 {name=l66 lab=VSW}
T {MSP: BAND low passes VSW to the switch gate (402 MHz); weak, so BAND = VDC < VSW cannot lift SWG; n-well on VSW} 140 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MSN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l67 lab=SWG}
C {lab_pin.sym} 380 660 0 0 {name=l68 lab=BAND}
C {lab_pin.sym} 420 690 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 420 660 0 1 {name=l70 lab=VSS}
T {MSN: BAND high grounds the switch gate (434 MHz)} 340 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MBL w=0.15u l=80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=lbl0 lab=VSW}
C {lab_pin.sym} 1180 880 0 0 {name=lbl1 lab=VDC}
C {lab_pin.sym} 1220 910 0 1 {name=lbl2 lab=VSS}
C {lab_pin.sym} 1220 880 0 1 {name=lbl3 lab=VSS}
T {MBL: bleeds VSW to VSS within about 1 us once RF stops (about 8 Mohm at VDC = 1 V, far weaker at the 0.45 V of an early cold start, where the rail must not be loaded), so the switch opens and the on-state pull-downs draw nothing at idle (R3); about 0.5 uA from the pump while RF is on} 1140 925 0 0 0.15 0.15 {}
