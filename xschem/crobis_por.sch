v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD1 l=0.3u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MD2 l=0.3u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l5 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 880 0 0 1 {name=l6 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l7 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 920 0 0 0 {name=l8 sig_type=std_logic lab=tap}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MD3 l=0.3u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l9 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l10 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l11 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l12 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MD4 l=0.3u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l13 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l14 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l15 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l16 sig_type=std_logic lab=d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MD5 l=0.3u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l17 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 3580 0 0 1 {name=l18 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l19 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l20 sig_type=std_logic lab=d4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MD6 l=0.3u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 30 0 0 {name=l21 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 4480 0 0 1 {name=l22 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 4520 -30 0 0 {name=l23 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 4520 0 0 0 {name=l24 sig_type=std_logic lab=d5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MD7 l=0.3u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=d6}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C1 model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l29 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 900 330 0 0 {name=l30 sig_type=std_logic lab=tap}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MP1 l=7.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l31 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1780 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l33 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l34 sig_type=std_logic lab=VDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 300 0 0 {name=MP2 l=7.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l35 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2680 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l37 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l38 sig_type=std_logic lab=VDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 300 0 0 {name=MP3 l=7.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l39 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 3580 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l41 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3620 300 0 0 {name=l42 sig_type=std_logic lab=VDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 300 0 0 {name=MP4 l=7.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 330 0 0 {name=l43 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 4480 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 270 0 0 {name=l45 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 4520 300 0 0 {name=l46 sig_type=std_logic lab=VDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l47 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -20 600 0 1 {name=l48 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l51 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 880 600 0 1 {name=l52 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 920 630 0 0 {name=l53 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 920 600 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MN3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l55 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l56 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l57 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MN4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l59 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2680 600 0 1 {name=l60 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l61 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=MN5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l63 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 3580 600 0 1 {name=l64 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l65 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 600 0 0 {name=MN6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 570 0 0 {name=l67 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 4480 600 0 1 {name=l68 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 4520 630 0 0 {name=l69 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 4520 600 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l71 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} -20 900 0 1 {name=l72 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 20 930 0 0 {name=l73 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 20 900 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MN8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l75 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 880 900 0 1 {name=l76 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 920 930 0 0 {name=l77 sig_type=std_logic lab=nh2}
C {devices/lab_pin.sym} 920 900 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l79 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 1780 900 0 1 {name=l80 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 900 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 930 0 0 {name=l83 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2680 900 0 1 {name=l84 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2720 870 0 0 {name=l85 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 2720 900 0 0 {name=l86 sig_type=std_logic lab=VDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 900 0 0 {name=MI1N l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 870 0 0 {name=l87 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 3580 900 0 1 {name=l88 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 3620 930 0 0 {name=l89 sig_type=std_logic lab=ni}
C {devices/lab_pin.sym} 3620 900 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 900 0 0 {name=MI1L l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 870 0 0 {name=l91 sig_type=std_logic lab=ni}
C {devices/lab_pin.sym} 4480 900 0 1 {name=l92 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 4520 930 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 900 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CS model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l95 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l97 sig_type=std_logic lab=PGOOD}
C {devices/lab_pin.sym} 880 1200 0 1 {name=l98 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l99 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l100 sig_type=std_logic lab=VDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l101 sig_type=std_logic lab=PGOOD}
C {devices/lab_pin.sym} 1780 1200 0 1 {name=l102 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=MPH l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1230 0 0 {name=l105 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 2680 1200 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 1170 0 0 {name=l107 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l108 sig_type=std_logic lab=VDC}
C {sg13g2_pr/cap_cmim.sym} 3600 1200 0 0 {name=CH model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1170 0 0 {name=l109 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 3600 1230 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1200 0 0 {name=MR l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 1230 0 0 {name=l111 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 4480 1200 0 1 {name=l112 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 4520 1170 0 0 {name=l113 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 4520 1200 0 0 {name=l114 sig_type=std_logic lab=h}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MGR l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l115 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l116 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l119 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 880 1500 0 1 {name=l120 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l123 sig_type=std_logic lab=PGOOD}
C {devices/lab_pin.sym} 1780 1500 0 1 {name=l124 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1500 0 0 {name=MRS1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l127 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2680 1500 0 1 {name=l128 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1500 0 0 {name=MRS2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1470 0 0 {name=l131 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3580 1500 0 1 {name=l132 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 3620 1530 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 1500 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1500 0 0 {name=MRS3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 1470 0 0 {name=l135 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 4480 1500 0 1 {name=l136 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 4520 1530 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 1500 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CN1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l139 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {CN1: 4 fF (cmim 1.6 x 1.6) on stack node n1: a
defined capacitance; without it the node sits between
two saturated 10 um channels on a fast VDC edge and
the model's channel charge drives it to 4.4 V} 90 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 1800 0 0 {name=CN2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l141 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {CN2: 4 fF on stack node n2, as CN1} 990 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=CN3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l143 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {CN3: 4 fF on stack node n3, as CN1} 1890 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1800 0 0 {name=CN4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1770 0 0 {name=l145 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 2700 1830 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {CN4: 4 fF on stack node n4, as CN1} 2790 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3600 1800 0 0 {name=CN5 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1770 0 0 {name=l147 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 3600 1830 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {CN5: 4 fF on stack node n5, as CN1} 3690 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4500 1800 0 0 {name=CN6 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 1770 0 0 {name=l149 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 4500 1830 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {CN6: 4 fF on stack node n6, as CN1} 4590 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CNH model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l151 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {CNH: 4 fF on nh, as CN1 (nh went to 1.86 V
before MSW turns on)} 90 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=MRC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l153 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 880 2100 0 1 {name=l154 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l155 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l156 sig_type=std_logic lab=x}
T {MRC: cascode MR -> gr, gate on d6 (VDC/7), own well:
x stays above VSS (0.16 V min, tt), so MR's Vds stays within 1.5 V
when gr dips below VSS on a fast VDC fall; passes
gr up to H (4/0.13: Ron << MR)} 990 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=MN9 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l157 sig_type=std_logic lab=nh2}
C {devices/lab_pin.sym} 1780 2100 0 1 {name=l158 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {MN9: hysteresis part with MN8, 0.15/8: the pair adds
18/70 of the stack's length, so the 12 mV/us ramp's
hysteresis (static plus the sense node's lag) stays
within 115..147 mV (0.15/10: up to 154 mV)} 1890 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2700 2100 0 0 {name=CNH2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2070 0 0 {name=l161 sig_type=std_logic lab=nh2}
C {devices/lab_pin.sym} 2700 2130 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {CNH2: 4 fF on nh2, as CN1} 2790 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3600 2100 0 0 {name=C2 model=cap_cmim w=5.4e-6 l=5.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 2070 0 0 {name=l163 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 3600 2130 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {C2: 45 fF: with the stack gates, the tap's share of C1
near 6/7, so at ss 0 C, where the divider carries
under 1 nA, C1 no longer lifts the tap on a slow
rise (first 12 mV/us rise 0.683 -> 0.638 V)} 3690 2040 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDC}
C {devices/opin.sym} -400 60 0 0 {name=p2 lab=PGOOD}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=VSS}
T {crobis_por: power-on detector. Trip from a ratio of a PMOS stack (gates VSS) and an NMOS stack (gates on tap = 6/7 VDC):} 0 -260 0 0 0.4 0.4 {}
T {Vthn and Vthp skews cancel; hysteresis by a switched part of the NMOS stack; brown-out release from a held copy of VDC (no bias current). The tap is never reset: it stays 6/7 VDC on every edge.} 0 -230 0 0 0.4 0.4 {}
T {MD1: divider top: 7 equal diodes, each well on its own
source, so tap = 6/7 VDC for any Vth; W/L 667 so
the stack carries 0.46 nA at ss 0 C, 0.6 V, 7x
the sense-gate leakage (tap within 2 % of 6/7 VDC
on the slow ramp), and 66 nA at 1.0 V tt} 90 -60 0 0 0.25 0.25 {}
T {MD2: divider element, equal to MD1} 990 -60 0 0 0.25 0.25 {}
T {MD3: divider element, equal to MD1} 1890 -60 0 0 0.25 0.25 {}
T {MD4: divider element, equal to MD1} 2790 -60 0 0 0.25 0.25 {}
T {MD5: divider element, equal to MD1} 3690 -60 0 0 0.25 0.25 {}
T {MD6: divider element, equal to MD1} 4590 -60 0 0 0.25 0.25 {}
T {MD7: divider element, equal to MD1} 90 240 0 0 0.25 0.25 {}
T {C1: 0.66 pF: on fast edges the tap follows VDC at
0.84..0.87 x VDC with no bias current (R10); the
sense node's lag keeps PGOOD low on them} 990 240 0 0 0.25 0.25 {}
T {MP1: sense pull-up, 4 x 0.3/7.3 = W/L 1/97: against
the NMOS stack it puts the rise at 0.62 V; the
trip is (Vtp - k Vtn)/(1 - k a), so Vthn/Vthp
skews cancel for k near 1} 1890 240 0 0 0.25 0.25 {}
T {MP2: sense pull-up, equal to MP1 (series: L 29 um,
small area so s moves fast)} 2790 240 0 0 0.25 0.25 {}
T {MP3: sense pull-up, equal to MP1 (series: L 29 um,
small area so s moves fast)} 3690 240 0 0 0.25 0.25 {}
T {MP4: sense pull-up, equal to MP1 (series: L 29 um,
small area so s moves fast)} 4590 240 0 0 0.25 0.25 {}
T {MN1: sense pull-down, gate on tap; 7 x 0.15/10 (W/L
1/467) in the rise; about 150 nA at VDC = 1.0 V} 90 540 0 0 0.25 0.25 {}
T {MN2: sense pull-down, equal to MN1} 990 540 0 0 0.25 0.25 {}
T {MN3: sense pull-down, equal to MN1} 1890 540 0 0 0.25 0.25 {}
T {MN4: sense pull-down, equal to MN1} 2790 540 0 0 0.25 0.25 {}
T {MN5: sense pull-down, equal to MN1} 3690 540 0 0 0.25 0.25 {}
T {MN6: sense pull-down, equal to MN1} 4590 540 0 0 0.25 0.25 {}
T {MN7: sense pull-down, equal to MN1} 90 840 0 0 0.25 0.25 {}
T {MN8: hysteresis part with MN9: once PGOOD is good the
stack is 88/70 as long, so the fall is 7 n Ut ln(88/70)
below the rise: 56..110 mV static over corners and
mismatch (MN8 alone, 8/7, gave 35..68 mV)} 990 840 0 0 0.25 0.25 {}
T {MSW: shorts MN8 and MN9 while not good (sb high):
hysteresis switch, Ron << stack} 1890 840 0 0 0.25 0.25 {}
T {MI1P: INV1 pull-up, strong: sb follows VDC (not good)
from 0.2 V on a 10 us ramp at ff 70 C} 2790 840 0 0 0.25 0.25 {}
T {MI1N: INV1 pull-down, weak: switches near 0.6 VDC,
above the sense node's coupled rise on ramps} 3690 840 0 0 0.25 0.25 {}
T {MI1L: lockout: INV1 cannot pull sb low until VDC is
above a threshold} 4590 840 0 0 0.25 0.25 {}
T {CS: 14 fF: holds the sense node low on 0.1 to 10 us
ramps (early_v); small so s follows the slow ramp
(hysteresis)} 90 1140 0 0 0.25 0.25 {}
T {MOP: PGOOD pull-up, 50 fF load in ~1 ns} 990 1140 0 0 0.25 0.25 {}
T {MON: PGOOD pull-down, 2x MOP so PGOOD is low at 0.2 V
and falls fast on release} 1890 1140 0 0 0.25 0.25 {}
T {MPH: H follows VDC with tau ~0.3 us (with CH): slow
ramps do not trigger the release} 2790 1140 0 0 0.25 0.25 {}
T {CH: 0.18 pF hold for H} 3690 1140 0 0 0.25 0.25 {}
T {MR: brown-out: on when VDC falls > |Vtp| below H,
drives gr through MRC; 4/0.5 so it beats MGR early
at every corner; no current when VDC is steady} 4590 1140 0 0 0.25 0.25 {}
T {MGR: keeps gr low when MR is off; gate on d4 (3/7 VDC)
so it is subthreshold-weak at the release point, and
only 1 um long: on a 10 ns VDC fall its channel puts
little charge on gr (0.15/10 on VDC pulled gr to -0.21 V)} 90 1440 0 0 0.25 0.25 {}
T {MRN: release: pulls the sense node low at once on a
brown-out} 990 1440 0 0 0.25 0.25 {}
T {MRP: release: pulls PGOOD low on a brown-out, also
while VDC is below 0.3 V} 1890 1440 0 0 0.25 0.25 {}
T {MRS1: drains the charge the PMOS stack holds after a
brown-out (without them the ff slow-ramp rise
drops 50 mV)} 2790 1440 0 0 0.25 0.25 {}
T {MRS2: as MRS1} 3690 1440 0 0 0.25 0.25 {}
T {MRS3: as MRS1} 4590 1440 0 0 0.25 0.25 {}
