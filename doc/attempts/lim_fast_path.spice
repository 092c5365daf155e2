.subckt crobis_lim VDC VSS
XMA1 A1 A1 VDC VDC sg13_lv_pmos w=0.15u l=16u ng=1 m=1
XMA2 VSS VSS A1 A1 sg13_lv_pmos w=0.15u l=16u ng=1 m=1
XMB3 VDC VDC B2 VSS sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XMB2 B2 B2 B1 VSS sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XMB1 B1 B1 VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XMCA X A1 VDC VDC sg13_lv_pmos w=0.15u l=16u ng=1 m=1
XMCB X B1 VSS VSS sg13_lv_nmos w=0.18u l=40u ng=1 m=1
XMD D1 B1 VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XMPD D1 D1 VDC VDC sg13_lv_pmos w=0.15u l=4u ng=1 m=1
XMN2 Y X VSS VSS sg13_lv_nmos w=0.15u l=16u ng=1 m=1
XMPY Y D1 VDC VDC sg13_lv_pmos w=0.3u l=4u ng=1 m=1
XMP3 G Y VDC VDC sg13_lv_pmos w=4u l=0.2u ng=1 m=1
* replica 0.3u against the 20u shunt; a copy of B1 bleeds the leakage of MP3 and MT2 off G
XMR G G VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMGL G B1 VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XMS VDC G VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 m=1
XCFF VDC G cap_cmim w=5u l=5u m=1
XCC Y X cap_cmim w=2u l=2u m=1
XCY VDC Y cap_cmim w=6u l=6u m=1
XCX X VSS cap_cmim w=4u l=4u m=1
* dividers sized against the copies' gates: A1 0.49 and B1 0.28 of VDC on a 25 mV/ns edge (DC 0.500 and 0.296)
XCA1 A1 VSS cap_cmim w=6u l=6u m=1
XCB1 VDC B1 cap_cmim w=7u l=7u m=1
* three copies of each stack at 1.27 x the B ratio, so the fast balance sits above the slow onset
XMFA Z A1 VDC VDC sg13_lv_pmos w=0.15u l=16u ng=1 m=3
XMFB Z B1 VSS VSS sg13_lv_nmos w=0.19u l=40u ng=1 m=3
* two stacked diodes take the surplus: a single lv diode leaks about 20 nA at Z = 84 mV at fast_hot
XMZ Z Z SZ VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XMZB SZ SZ VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XMZ2 T Z SZ2 VSS sg13_lv_nmos w=3u l=0.3u ng=1 m=1
XMZ2B SZ2 SZ VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1 m=1
* two stack-A copies hold T at VDC until 20 x the surplus exceeds them (dead zone)
XMT T T VDC VDC sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1
XMTD T A1 VDC VDC sg13_lv_pmos w=0.15u l=16u ng=1 m=2
XMT2 G T VDC VDC sg13_lv_pmos w=6u l=0.2u ng=1 m=1
.ends
