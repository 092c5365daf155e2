v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDC}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
T {crobis_lim: NMOS shunt limiter. Onset from the ratio of two diode stacks on VDC (A: two PMOS, B: three NMOS; threshold terms cancel, corner shift about 40 mV), comparator X, stage 2 Y (Miller CC), output MP3 into the shunt replica MR, shunt MS, feed-forward CFF. See doc/blocks/crobis_lim.md.} -400 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1 w=0.15u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=A1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDC}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDC}
T {MA1: stack A top diode (A: two PMOS diodes, I_A ~ exp(VDC/2nUt)); 0.15/16 keeps I_A ~10 nA at 1.0 V tt} -60 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MA2 w=0.15u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=A1}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=A1}
T {MA2: stack A bottom diode, body on its own source so A1 sits at VDC/2; same size as MA1} 200 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MB3 w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=VDC}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=VDC}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=B2}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {MB3: stack B top diode (B: three NMOS diodes, I_B ~ exp(VDC/3nUt)); L = 2.5 x L(A): this length ratio cancels the corner shift of the onset} 460 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MB2 w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=B2}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=B2}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=B1}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
T {MB2: stack B middle diode, as MB3} 720 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MB1 w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=B1}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=B1}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
T {MB1: stack B bottom diode; B1 is the mirror gate of the I_B copies} 980 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MCA w=0.15u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=X}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=A1}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=VDC}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VDC}
T {MCA: comparator pull-up, 1:1 copy of I_A into X} 1240 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MCB w=0.18u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=X}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=B1}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
T {MCB: comparator pull-down, 1.2:1 copy of I_B; its width sets the onset (0.15u: 1.0 V, 0.20u: 1.14 V at X = VDC/2)} -60 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MD w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=D1}
C {lab_pin.sym} 240 260 0 0 {name=l30 lab=B1}
C {lab_pin.sym} 280 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 280 260 0 1 {name=l32 lab=VSS}
T {MD: I_B copy into the PMOS diode MPD (load bias of stage 2)} 200 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MPD w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l33 lab=D1}
C {lab_pin.sym} 500 260 0 0 {name=l34 lab=D1}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=VDC}
C {lab_pin.sym} 540 260 0 1 {name=l36 lab=VDC}
T {MPD: PMOS diode turning I_B into the gate level D1} 460 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MN2 w=0.15u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 760 260 0 0 {name=l38 lab=X}
C {lab_pin.sym} 800 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 800 260 0 1 {name=l40 lab=VSS}
T {MN2: stage 2 input; narrow and long so X resting a few Ut above VSS (ff 70 C) cannot pull Y down} 720 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MPY w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l41 lab=Y}
C {lab_pin.sym} 1020 260 0 0 {name=l42 lab=D1}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=VDC}
C {lab_pin.sym} 1060 260 0 1 {name=l44 lab=VDC}
T {MPY: stage 2 load, 2 x I_B: from B, so it wins at low VDC and holds Y at VDC below the onset} 980 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MP3 w=4u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l45 lab=G}
C {lab_pin.sym} 1280 260 0 0 {name=l46 lab=Y}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=VDC}
C {lab_pin.sym} 1320 260 0 1 {name=l48 lab=VDC}
T {MP3: output stage; 4u/0.2u sources the 50 uA the replica needs for 1 mA in the shunt at ss 0 C; L = 0.2u cuts its off-state leakage at ff 70 C, which the replica multiplies by 20 to 70} 1240 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MR w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=G}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=G}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VSS}
T {MR: gate pull-down, diode replica of the shunt (1/20): holds G at the shunt threshold at every corner, shunt = 20 x I(MP3)} -60 565 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MS w=20u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l53 lab=VDC}
C {lab_pin.sym} 240 520 0 0 {name=l54 lab=G}
C {lab_pin.sym} 280 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 280 520 0 1 {name=l56 lab=VSS}
T {MS: shunt; 20u/0.13u in 8 fingers sinks 1 mA at Vgs 0.8 V at ss 0 C; L = 0.13u leaks least (24 nA at ff 70 C, Vgs = 0)} 200 565 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 520 520 0 0 {name=CFF w=5u l=5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l57 lab=VDC}
C {lab_pin.sym} 520 550 0 1 {name=l58 lab=G}
T {CFF: feed-forward VDC to G (R6), 38 fF, about the shunt gate capacitance; larger slowed the cold start by 26 % (8u) and more} 460 565 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 780 520 0 0 {name=CC w=2u l=2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 490 0 1 {name=l59 lab=Y}
C {lab_pin.sym} 780 550 0 1 {name=l60 lab=X}
T {CC: Miller compensation across stage 2 (6 fF): makes X the dominant pole; without it the loop limit-cycles 0.6 to 1.5 V} 720 565 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=CY w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 490 0 1 {name=l61 lab=VDC}
C {lab_pin.sym} 1040 550 0 1 {name=l62 lab=Y}
T {CY: 54 fF, holds Y near VDC while VDC ramps (cold start): without it Y lags, MP3 turns on and the start stalls at 0.5 V; 4u still let ff 70 C sag to 0.6 V after the start} 980 565 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1300 520 0 0 {name=CX w=4u l=4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l63 lab=X}
C {lab_pin.sym} 1300 550 0 1 {name=l64 lab=VSS}
T {CX: 24 fF, keeps X low while VDC and Y ramp (CC would lift X and trip the chain during the start); CC 2u with CX 4u is the pair that stayed stable at all three corners} 1240 565 0 0 0.12 0.12 {}
