v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {crobis_core: band bank + bootstrapped rectifier, the block that is drawn and extracted (mirror-symmetric about the RFP/RFN axis).} -400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=RFP}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=RFN}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=BAND}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDC}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
C {crobis_bank.sym} 0 0 0 0 {name=xbank}
C {lab_pin.sym} -80 10 0 0 {name=l1 lab=RFP}
C {lab_pin.sym} -80 30 0 0 {name=l2 lab=RFN}
C {lab_pin.sym} -80 50 0 0 {name=l3 lab=BAND}
C {lab_pin.sym} -80 70 0 0 {name=l4 lab=VDC}
C {lab_pin.sym} -80 90 0 0 {name=l5 lab=VSS}
T {xbank: tank C of both bands; the switch-gate rail is fed from RF} -80 140 0 0 0.2 0.2 {}
C {crobis_rect.sym} 300 0 0 0 {name=xrect}
C {lab_pin.sym} 220 10 0 0 {name=l6 lab=RFP}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=RFN}
C {lab_pin.sym} 220 50 0 0 {name=l8 lab=VDC}
C {lab_pin.sym} 220 70 0 0 {name=l9 lab=VSS}
T {xrect: bridge, clamps, rest paths and C_out} 220 120 0 0 0.2 0.2 {}
