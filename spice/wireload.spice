* Crobis estimated wire loads, to be dropped once the core is drawn (architecture "Files").
* Estimates for a core of about 120 x 100 um: each RF pin runs about 60 um of Metal5 (2 um wide) to the
* bridge, VDC about 80 um of Metal4/5 to the limiter and detector; 0.1 fF/um to the substrate and
* 20 mohm/sq give about 6 fF and 0.6 ohm a pin, 8 fF and 0.8 ohm on VDC.
.subckt crobis_wireload RFP RFN VDC RFP_C RFN_C VDC_C VSS
RWP RFP RFP_C 0.6
RWN RFN RFN_C 0.6
RWV VDC VDC_C 0.8
CWP1 RFP VSS 3f
CWP2 RFP_C VSS 3f
CWN1 RFN VSS 3f
CWN2 RFN_C VSS 3f
CWV1 VDC VSS 4f
CWV2 VDC_C VSS 4f
.ends crobis_wireload
