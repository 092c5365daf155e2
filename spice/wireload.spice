* Crobis estimated wire load of VDC from the drawn core to the limiter and detector, which are not
* drawn yet: about 80 um of Metal4/5 at 0.1 fF/um to the substrate and 20 mohm/sq, 8 fF and 0.8 ohm.
.subckt crobis_wireload VDC VDC_C VSS
RWV VDC VDC_C 0.8
CWV1 VDC VSS 4f
CWV2 VDC_C VSS 4f
.ends crobis_wireload
