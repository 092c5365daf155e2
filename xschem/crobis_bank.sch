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
T {crobis_bank: tank C of both bands; switch gate from the RF pump rail VSW, selected by BAND against VDC} -400 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF1 w=9.67u l=9.67u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l0 lab=RFP}
C {lab_pin.sym} 0 30 0 1 {name=l1 lab=RFN}
T {CF1: half of the fixed tank C, trimmed for the pump caps so the 434 MHz tuning stays} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CF2 w=9.67u l=9.67u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l2 lab=RFN}
C {lab_pin.sym} 200 30 0 1 {name=l3 lab=RFP}
T {CF2: other half, plates swapped, so each pin sees the same plate} 140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CS1 w=10.78u l=10.78u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l4 lab=RFP}
C {lab_pin.sym} 400 30 0 1 {name=l5 lab=SWA}
T {CS1: switched cap; CS1 and CS2 in series less the open switch give delta C = 16.6 % of the 434 MHz tank} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CS2 w=10.78u l=10.78u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l6 lab=RFN}
C {lab_pin.sym} 600 30 0 1 {name=l7 lab=SWB}
T {CS2: as CS1 on RFN} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MSW w=20u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l8 lab=SWA}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=SWG}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=SWB}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=VSS}
T {MSW: band switch, about 50 ohm at 1.0 V gate slow_cold (branch Q 100 needs under 61 ohm)} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MPA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l12 lab=SWA}
C {lab_pin.sym} 980 0 0 0 {name=l13 lab=SWG}
C {lab_pin.sym} 1020 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l15 lab=VSS}
T {MPA: on-state pull-down of SWA to VSS} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MPB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l16 lab=SWB}
C {lab_pin.sym} -20 220 0 0 {name=l17 lab=SWG}
C {lab_pin.sym} 20 250 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l19 lab=VSS}
T {MPB: as MPA on SWB} -60 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=RA w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l20 lab=RFP}
C {lab_pin.sym} 180 220 0 0 {name=l21 lab=XL}
C {lab_pin.sym} 220 250 0 1 {name=l22 lab=SWA}
C {lab_pin.sym} 220 220 0 1 {name=l23 lab=VSS}
T {RA: off-state bias of SWA at the RF common mode, over 1 Mohm with its gate at VSW; off in band 0} 140 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=RBB w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l24 lab=RFN}
C {lab_pin.sym} 380 220 0 0 {name=l25 lab=XL}
C {lab_pin.sym} 420 250 0 1 {name=l26 lab=SWB}
C {lab_pin.sym} 420 220 0 1 {name=l27 lab=VSS}
T {RBB: as RA for SWB} 340 265 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 220 0 0 {name=CP1 w=3u l=3u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 190 0 1 {name=l28 lab=RFP}
C {lab_pin.sym} 600 250 0 1 {name=l29 lab=PA}
T {CP1: pump cap, about 10 x the node parasitics so the pump sees most of the RF swing} 540 265 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 220 0 0 {name=CP2 w=3u l=3u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l30 lab=RFN}
C {lab_pin.sym} 800 250 0 1 {name=l31 lab=PB}
T {CP2: as CP1 from RFN} 740 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l32 lab=PA}
C {lab_pin.sym} 980 220 0 0 {name=l33 lab=PB}
C {lab_pin.sym} 1020 250 0 1 {name=l34 lab=IN}
C {lab_pin.sym} 1020 220 0 1 {name=l35 lab=VSS}
T {MN1, MN2: cross-coupled pair that restores PA, PB to IN each half cycle} 940 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l36 lab=PB}
C {lab_pin.sym} -20 440 0 0 {name=l37 lab=PA}
C {lab_pin.sym} 20 470 0 1 {name=l38 lab=IN}
C {lab_pin.sym} 20 440 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=MP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=l40 lab=VSW}
C {lab_pin.sym} 180 440 0 0 {name=l41 lab=PB}
C {lab_pin.sym} 220 470 0 1 {name=l42 lab=PA}
C {lab_pin.sym} 220 440 0 1 {name=l43 lab=VSW}
T {MP1, MP2: pass the peaks of PA, PB to VSW, n-well on VSW} 140 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=MP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l44 lab=VSW}
C {lab_pin.sym} 380 440 0 0 {name=l45 lab=PA}
C {lab_pin.sym} 420 470 0 1 {name=l46 lab=PB}
C {lab_pin.sym} 420 440 0 1 {name=l47 lab=VSW}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MU w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l48 lab=VDC}
C {lab_pin.sym} 580 440 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 620 470 0 1 {name=l50 lab=IN}
C {lab_pin.sym} 620 440 0 1 {name=l51 lab=VSS}
T {MU: feeds the pump from VDC while EN is high; off, IN floats down and the pump stops with no current} 540 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 440 0 0 {name=MK1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 1 {name=l52 lab=VSW}
C {lab_pin.sym} 780 440 0 0 {name=l53 lab=K}
C {lab_pin.sym} 820 470 0 1 {name=l54 lab=K}
C {lab_pin.sym} 820 440 0 1 {name=l55 lab=VSW}
T {MK1, MK2: two diodes return the start-up overshoot to VDC before the detector acts; under 1 nA at the operating point} 740 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 440 0 0 {name=MK2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l56 lab=K}
C {lab_pin.sym} 980 440 0 0 {name=l57 lab=VDC}
C {lab_pin.sym} 1020 470 0 1 {name=l58 lab=VDC}
C {lab_pin.sym} 1020 440 0 1 {name=l59 lab=K}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=HS w=6u l=6u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l60 lab=VSW}
C {lab_pin.sym} 0 690 0 1 {name=l61 lab=VSS}
T {HS: hold cap of VSW, about the switch gate, so the detector can follow the rail} -60 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=MA1 w=0.15u l=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l62 lab=VSW}
C {lab_pin.sym} 180 660 0 0 {name=l63 lab=A1}
C {lab_pin.sym} 220 690 0 1 {name=l64 lab=A1}
C {lab_pin.sym} 220 660 0 1 {name=l65 lab=VSW}
T {MA1..MA3: PMOS stack; its current grows faster with VSW than stack B} 140 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 660 0 0 {name=MA2 w=0.15u l=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l66 lab=A1}
C {lab_pin.sym} 380 660 0 0 {name=l67 lab=A2}
C {lab_pin.sym} 420 690 0 1 {name=l68 lab=A2}
C {lab_pin.sym} 420 660 0 1 {name=l69 lab=A1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 660 0 0 {name=MA3 w=0.15u l=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l70 lab=A2}
C {lab_pin.sym} 580 660 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 620 690 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 620 660 0 1 {name=l73 lab=A2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=MB4 w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l74 lab=VSW}
C {lab_pin.sym} 780 660 0 0 {name=l75 lab=VSW}
C {lab_pin.sym} 820 690 0 1 {name=l76 lab=B3}
C {lab_pin.sym} 820 660 0 1 {name=l77 lab=VSS}
T {MB4..MB1: NMOS stack, stronger below the trip at every corner so EN starts high} 740 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 660 0 0 {name=MB3 w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l78 lab=B3}
C {lab_pin.sym} 980 660 0 0 {name=l79 lab=B3}
C {lab_pin.sym} 1020 690 0 1 {name=l80 lab=B2}
C {lab_pin.sym} 1020 660 0 1 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MB2 w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l82 lab=B2}
C {lab_pin.sym} -20 880 0 0 {name=l83 lab=B2}
C {lab_pin.sym} 20 910 0 1 {name=l84 lab=B1}
C {lab_pin.sym} 20 880 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 880 0 0 {name=MB1 w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l86 lab=B1}
C {lab_pin.sym} 180 880 0 0 {name=l87 lab=B1}
C {lab_pin.sym} 220 910 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 220 880 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=MCA w=0.15u l=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l90 lab=VSW}
C {lab_pin.sym} 380 880 0 0 {name=l91 lab=A1}
C {lab_pin.sym} 420 910 0 1 {name=l92 lab=X}
C {lab_pin.sym} 420 880 0 1 {name=l93 lab=VSW}
T {MCA, MCB: compare the stack currents; X rises where they cross, VSW 1.40 V tt, 1.46 V ss 0 C, 1.23 V ff 70 C} 340 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MCB w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l94 lab=X}
C {lab_pin.sym} 580 880 0 0 {name=l95 lab=B1}
C {lab_pin.sym} 620 910 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 620 880 0 1 {name=l97 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 880 0 0 {name=CA w=5u l=5u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l98 lab=VSW}
C {lab_pin.sym} 800 910 0 1 {name=l99 lab=A1}
T {CA: keeps MCA off while VSW rises fast} 740 925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 880 0 0 {name=CX w=2u l=2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 850 0 1 {name=l100 lab=X}
C {lab_pin.sym} 1000 910 0 1 {name=l101 lab=VSS}
T {CX: holds X low in the ramp, so the pump runs} 940 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MIP w=0.15u l=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l102 lab=VSW}
C {lab_pin.sym} -20 1100 0 0 {name=l103 lab=A1}
C {lab_pin.sym} 20 1130 0 1 {name=l104 lab=EN}
C {lab_pin.sym} 20 1100 0 1 {name=l105 lab=VSW}
T {MIP: pull-up of EN, a copy of stack A, so the output stage draws tens of nA at the trip} -60 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MIN w=0.15u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l106 lab=EN}
C {lab_pin.sym} 180 1100 0 0 {name=l107 lab=X}
C {lab_pin.sym} 220 1130 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 220 1100 0 1 {name=l109 lab=VSS}
T {MIN: pulls EN low once X rises} 140 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1100 0 0 {name=CEN w=2u l=2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 1070 0 1 {name=l110 lab=VSW}
C {lab_pin.sym} 400 1130 0 1 {name=l111 lab=EN}
T {CEN: EN follows VSW in the ramp, so the pump starts} 340 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MLN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l112 lab=XL}
C {lab_pin.sym} 580 1100 0 0 {name=l113 lab=VDC}
C {lab_pin.sym} 620 1130 0 1 {name=l114 lab=BAND}
C {lab_pin.sym} 620 1100 0 1 {name=l115 lab=VSS}
T {MLN1: BAND against VDC; with BAND on VSS it sets the latch once VDC passes about 0.3 V} 540 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MLN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l116 lab=SWG}
C {lab_pin.sym} 780 1100 0 0 {name=l117 lab=BAND}
C {lab_pin.sym} 820 1130 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 820 1100 0 1 {name=l119 lab=VSS}
T {MLN2: BAND on VDC holds the switch gate at VSS} 740 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=MLP1 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l120 lab=VSW}
C {lab_pin.sym} 980 1100 0 0 {name=l121 lab=SWG}
C {lab_pin.sym} 1020 1130 0 1 {name=l122 lab=XL}
C {lab_pin.sym} 1020 1100 0 1 {name=l123 lab=VSW}
T {MLP1: weak latch half, so MLN1 wins at low VDC} 940 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MLP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l124 lab=VSW}
C {lab_pin.sym} -20 1320 0 0 {name=l125 lab=XL}
C {lab_pin.sym} 20 1350 0 1 {name=l126 lab=SWG}
C {lab_pin.sym} 20 1320 0 1 {name=l127 lab=VSW}
T {MLP2: drives the switch gate to VSW} -60 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1320 0 0 {name=CXL w=2u l=2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 1290 0 1 {name=l128 lab=VSW}
C {lab_pin.sym} 200 1350 0 1 {name=l129 lab=XL}
T {CXL: XL follows VSW at power-up, so the latch starts with the switch off in both bands} 140 1365 0 0 0.15 0.15 {}
