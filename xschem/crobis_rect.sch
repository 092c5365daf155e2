v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=RFP}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=RFN}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VDC}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
T {crobis_rect: fully bootstrapped cross-coupled bridge. Each gate is fed from the opposite RF node through a cap_cmim and held by a diode clamp referenced to a threshold-tracking level (VBN, VBP) fed from RF alone; every gate has a rest path to its off rail.} -400 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=RFP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GN1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MN1: bridge NMOS on RFP; 3u/0.13u in 2 fingers: forward drop against reverse leakage at -12 dBm (PCE peaks near 3u)} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=RFN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=GN2}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {MN2: mirror of MN1 on RFN} 140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 w=6u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=RFP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=GP1}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDC}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDC}
T {MP1: bridge PMOS on RFP; twice MN1 for the hole mobility} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 w=6u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=RFN}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=GP2}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=VDC}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDC}
T {MP2: mirror of MP1 on RFN} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CN1 w=12u l=12u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=RFN}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=GN1}
T {CN1: 0.22 pF couples RFN to GN1; >= 20x the gate node's own C, so 0.9 of the swing reaches the gate} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CN2 w=12u l=12u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l19 lab=RFP}
C {lab_pin.sym} 1000 30 0 1 {name=l20 lab=GN2}
T {CN2: as CN1, RFP to GN2} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CP1 w=12u l=12u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l21 lab=RFN}
C {lab_pin.sym} 0 250 0 1 {name=l22 lab=GP1}
T {CP1: as CN1, RFN to GP1} -60 265 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 220 0 0 {name=CP2 w=12u l=12u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 190 0 1 {name=l23 lab=RFP}
C {lab_pin.sym} 200 250 0 1 {name=l24 lab=GP2}
T {CP2: as CN1, RFP to GP2} 140 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=KN1 w=0.15u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l25 lab=VBN}
C {lab_pin.sym} 380 220 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 420 250 0 1 {name=l27 lab=GN1}
C {lab_pin.sym} 420 220 0 1 {name=l28 lab=VSS}
T {KN1: clamp, GN1 low = VBN - Vd; narrow and long so Vd grows with the rest current, i.e. the boost falls as the swing grows (R2)} 340 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=KN2 w=0.15u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l29 lab=VBN}
C {lab_pin.sym} 580 220 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 620 250 0 1 {name=l31 lab=GN2}
C {lab_pin.sym} 620 220 0 1 {name=l32 lab=VSS}
T {KN2: as KN1 on GN2} 540 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=KP1 w=0.15u l=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} 780 220 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 820 190 0 1 {name=l35 lab=GP1}
C {lab_pin.sym} 820 220 0 1 {name=l36 lab=VDC}
T {KP1: clamp, GP1 high = VBP + Vd; as KN1 for the PMOS gate} 740 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 220 0 0 {name=KP2 w=0.15u l=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 250 0 1 {name=l37 lab=VBP}
C {lab_pin.sym} 980 220 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1020 190 0 1 {name=l39 lab=GP2}
C {lab_pin.sym} 1020 220 0 1 {name=l40 lab=VDC}
T {KP2: as KP1 on GP2} 940 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=RN1 w=0.15u l=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l41 lab=GN1}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=VDC}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=VSS}
T {RN1: rest path of GN1 to VSS (R3), about 1 Mohm at VDC = 1 V: tau about 0.3 us with CN1, within 100 RF cycles to 1 us} -60 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=RN2 w=0.15u l=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=l45 lab=GN2}
C {lab_pin.sym} 180 440 0 0 {name=l46 lab=VDC}
C {lab_pin.sym} 220 470 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 220 440 0 1 {name=l48 lab=VSS}
T {RN2: as RN1 on GN2} 140 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=RP1 w=0.15u l=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l49 lab=GP1}
C {lab_pin.sym} 380 440 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 420 410 0 1 {name=l51 lab=VDC}
C {lab_pin.sym} 420 440 0 1 {name=l52 lab=VDC}
T {RP1: rest path of GP1 to VDC (R3); half the length of RN1 for the hole mobility} 340 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=RP2 w=0.15u l=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l53 lab=GP2}
C {lab_pin.sym} 580 440 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 620 410 0 1 {name=l55 lab=VDC}
C {lab_pin.sym} 620 440 0 1 {name=l56 lab=VDC}
T {RP2: as RP1 on GP2} 540 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=DN1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 1 {name=l57 lab=RFP}
C {lab_pin.sym} 780 440 0 0 {name=l58 lab=RFP}
C {lab_pin.sym} 820 470 0 1 {name=l59 lab=PK}
C {lab_pin.sym} 820 440 0 1 {name=l60 lab=VSS}
T {DN1: peak detector from RFP; VBN is fed by RF only, so it vanishes with no RF} 740 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=DN2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l61 lab=RFN}
C {lab_pin.sym} 980 440 0 0 {name=l62 lab=RFN}
C {lab_pin.sym} 1020 470 0 1 {name=l63 lab=PK}
C {lab_pin.sym} 1020 440 0 1 {name=l64 lab=VSS}
T {DN2: as DN1 from RFN} 940 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=RB w=0.15u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l65 lab=PK}
C {lab_pin.sym} -20 660 0 0 {name=l66 lab=VDC}
C {lab_pin.sym} 20 690 0 1 {name=l67 lab=VBN}
C {lab_pin.sym} 20 660 0 1 {name=l68 lab=VSS}
T {RB: feed resistor PK to VBN, a few Mohm: limits the reference current to a few 100 nA} -60 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=LB w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l69 lab=VBN}
C {lab_pin.sym} 180 660 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 220 690 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 220 660 0 1 {name=l72 lab=VSS}
T {LB: diode load, VBN = Vgs at the feed current: about 0.25 V at -12 dBm, tracking Vthn (R1)} 140 705 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 660 0 0 {name=HN w=6u l=6u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 630 0 1 {name=l73 lab=VBN}
C {lab_pin.sym} 400 690 0 1 {name=l74 lab=VSS}
T {HN: 55 fF hold cap on VBN} 340 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 660 0 0 {name=DP1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l75 lab=RFP}
C {lab_pin.sym} 580 660 0 0 {name=l76 lab=RFP}
C {lab_pin.sym} 620 630 0 1 {name=l77 lab=VL}
C {lab_pin.sym} 620 660 0 1 {name=l78 lab=VDC}
T {DP1: valley detector into RFP; VBP's sink comes from RF only} 540 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 660 0 0 {name=DP2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 1 {name=l79 lab=RFN}
C {lab_pin.sym} 780 660 0 0 {name=l80 lab=RFN}
C {lab_pin.sym} 820 630 0 1 {name=l81 lab=VL}
C {lab_pin.sym} 820 660 0 1 {name=l82 lab=VDC}
T {DP2: as DP1 into RFN} 740 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 660 0 0 {name=RBP w=0.15u l=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 690 0 1 {name=l83 lab=VL}
C {lab_pin.sym} 980 660 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1020 630 0 1 {name=l85 lab=VBP}
C {lab_pin.sym} 1020 660 0 1 {name=l86 lab=VDC}
T {RBP: sink resistor VBP to VL, a few Mohm} 940 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=LBP w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l87 lab=VBP}
C {lab_pin.sym} -20 880 0 0 {name=l88 lab=VBP}
C {lab_pin.sym} 20 850 0 1 {name=l89 lab=VDC}
C {lab_pin.sym} 20 880 0 1 {name=l90 lab=VDC}
T {LBP: diode load, VBP = VDC - Vsg: about 0.3 V below VDC, tracking Vthp (R1)} -60 925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 880 0 0 {name=HP w=6u l=6u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 850 0 1 {name=l91 lab=VDC}
C {lab_pin.sym} 200 910 0 1 {name=l92 lab=VBP}
T {HP: 55 fF hold cap on VBP} 140 925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 880 0 0 {name=COUT w=28.8u l=28.8u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 850 0 1 {name=l93 lab=VDC}
C {lab_pin.sym} 400 910 0 1 {name=l94 lab=VSS}
T {COUT: 4 x 1.25 pF = 5.0 pF output cap (budget <= 5 pF); holds VDC ripple at -12 dBm to a few mV} 340 925 0 0 0.15 0.15 {}
