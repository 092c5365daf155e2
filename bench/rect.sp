Crobis rect design bench: the bootstrapped bridge against a plain cross-coupled copy (review R1)
* Both bridges are driven by the same floating ideal sine and loaded by 20 kohm || 1 pF (and the rect's own
* 5 pF C_out on the plain copy too), at three differential peaks: 1.23 V (about -12 dBm into the pins),
* 1.00 V (the VCR point) and 0.60 V (about -18 dBm). Printed for each peak (suffix _a, _b, _c):
* pce_boot_pct / pce_plain_pct and pin_boot_uw / pin_plain_uw over the last 40 cycles of 3 us, and the
* bootstrapped MN1's gate-source voltage at its on-phase peak (vgs_on_boot_v) and off-phase trough
* (vgs_off_boot_v) against the plain copy's (vgs_on_plain_v, vgs_off_plain_v); likewise for MP1 (vsg_...).
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/netlist/crobis_rect.spice
.param band=0 vp=1.23
.param f='band ? 434e6 : 402e6'
.param tmax='1/(f*100)'
* the plain cross-coupled copy: the same four devices, each gate wired straight to the opposite RF node
.subckt plain_bridge RFP RFN VDC VSS
XMN1 RFP RFN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMN2 RFN RFP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMP1 RFP RFN VDC VDC sg13_lv_pmos w=6u l=0.13u ng=4
XMP2 RFN RFP VDC VDC sg13_lv_pmos w=6u l=0.13u ng=4
XCOUT VDC VSS cap_cmim w=28.8u l=28.8u m=4
.ends plain_bridge
VBP SBP CMB sin(0 {vp/2} {f})
VBN CMB SBN sin(0 {vp/2} {f})
VIB SBP RFPB 0
xboot RFPB SBN VDCB 0 crobis_rect
RLB VDCB 0 20k
CLB VDCB 0 1p
VPP SPP CMP sin(0 {vp/2} {f})
VPN CMP SPN sin(0 {vp/2} {f})
VIP SPP RFPP 0
xplain RFPP SPN VDCP 0 plain_bridge
RLP VDCP 0 20k
CLP VDCP 0 1p
.control
* peak 1.23 V
alterparam vp = 1.23
reset
tran 24p 3u 0 24p
let t1 = 3u
let t0 = 3u - 40/402e6
let pib = v(rfpb,sbn)*i(vib)
let pip = v(rfpp,spn)*i(vip)
let gn = v(xboot.gn1)
let gp = v(xboot.gp1) - v(vdcb)
let qp = v(spn) - v(vdcp)
meas tran vb avg v(vdcb) from=$&t0 to=$&t1
meas tran vq avg v(vdcp) from=$&t0 to=$&t1
meas tran pb avg pib from=$&t0 to=$&t1
meas tran pp avg pip from=$&t0 to=$&t1
meas tran gon max gn from=$&t0 to=$&t1
meas tran goff min gn from=$&t0 to=$&t1
meas tran pon min gp from=$&t0 to=$&t1
meas tran poff max gp from=$&t0 to=$&t1
meas tran qon max v(sbn) from=$&t0 to=$&t1
meas tran qoff min v(sbn) from=$&t0 to=$&t1
meas tran ron min qp from=$&t0 to=$&t1
meas tran roff max qp from=$&t0 to=$&t1
let pce_boot_pct_a = 100*vb*vb/20k/pb
let pce_plain_pct_a = 100*vq*vq/20k/pp
let pin_boot_uw_a = 1e6*pb
let pin_plain_uw_a = 1e6*pp
let vgs_on_boot_v_a = gon
let vgs_off_boot_v_a = goff
let vgs_on_plain_v_a = qon
let vgs_off_plain_v_a = qoff
let vsg_on_boot_v_a = -pon
let vsg_off_boot_v_a = -poff
let vsg_on_plain_v_a = -ron
let vsg_off_plain_v_a = -roff
print pce_boot_pct_a pce_plain_pct_a pin_boot_uw_a pin_plain_uw_a
print vgs_on_boot_v_a vgs_off_boot_v_a vgs_on_plain_v_a vgs_off_plain_v_a
print vsg_on_boot_v_a vsg_off_boot_v_a vsg_on_plain_v_a vsg_off_plain_v_a
* peak 1.00 V
alterparam vp = 1.00
reset
tran 24p 3u 0 24p
let t1 = 3u
let t0 = 3u - 40/402e6
let pib = v(rfpb,sbn)*i(vib)
let pip = v(rfpp,spn)*i(vip)
let gn = v(xboot.gn1)
let gp = v(xboot.gp1) - v(vdcb)
let qp = v(spn) - v(vdcp)
meas tran vb avg v(vdcb) from=$&t0 to=$&t1
meas tran vq avg v(vdcp) from=$&t0 to=$&t1
meas tran pb avg pib from=$&t0 to=$&t1
meas tran pp avg pip from=$&t0 to=$&t1
meas tran gon max gn from=$&t0 to=$&t1
meas tran goff min gn from=$&t0 to=$&t1
meas tran pon min gp from=$&t0 to=$&t1
meas tran poff max gp from=$&t0 to=$&t1
meas tran qon max v(sbn) from=$&t0 to=$&t1
meas tran qoff min v(sbn) from=$&t0 to=$&t1
meas tran ron min qp from=$&t0 to=$&t1
meas tran roff max qp from=$&t0 to=$&t1
let pce_boot_pct_b = 100*vb*vb/20k/pb
let pce_plain_pct_b = 100*vq*vq/20k/pp
let pin_boot_uw_b = 1e6*pb
let pin_plain_uw_b = 1e6*pp
let vgs_on_boot_v_b = gon
let vgs_off_boot_v_b = goff
let vgs_on_plain_v_b = qon
let vgs_off_plain_v_b = qoff
let vsg_on_boot_v_b = -pon
let vsg_off_boot_v_b = -poff
let vsg_on_plain_v_b = -ron
let vsg_off_plain_v_b = -roff
print pce_boot_pct_b pce_plain_pct_b pin_boot_uw_b pin_plain_uw_b
print vgs_on_boot_v_b vgs_off_boot_v_b vgs_on_plain_v_b vgs_off_plain_v_b
print vsg_on_boot_v_b vsg_off_boot_v_b vsg_on_plain_v_b vsg_off_plain_v_b
* peak 0.60 V
alterparam vp = 0.60
reset
tran 24p 3u 0 24p
let t1 = 3u
let t0 = 3u - 40/402e6
let pib = v(rfpb,sbn)*i(vib)
let pip = v(rfpp,spn)*i(vip)
let gn = v(xboot.gn1)
let gp = v(xboot.gp1) - v(vdcb)
let qp = v(spn) - v(vdcp)
meas tran vb avg v(vdcb) from=$&t0 to=$&t1
meas tran vq avg v(vdcp) from=$&t0 to=$&t1
meas tran pb avg pib from=$&t0 to=$&t1
meas tran pp avg pip from=$&t0 to=$&t1
meas tran gon max gn from=$&t0 to=$&t1
meas tran goff min gn from=$&t0 to=$&t1
meas tran pon min gp from=$&t0 to=$&t1
meas tran poff max gp from=$&t0 to=$&t1
meas tran qon max v(sbn) from=$&t0 to=$&t1
meas tran qoff min v(sbn) from=$&t0 to=$&t1
meas tran ron min qp from=$&t0 to=$&t1
meas tran roff max qp from=$&t0 to=$&t1
let pce_boot_pct_c = 100*vb*vb/20k/pb
let pce_plain_pct_c = 100*vq*vq/20k/pp
let pin_boot_uw_c = 1e6*pb
let pin_plain_uw_c = 1e6*pp
let vgs_on_boot_v_c = gon
let vgs_off_boot_v_c = goff
let vgs_on_plain_v_c = qon
let vgs_off_plain_v_c = qoff
let vsg_on_boot_v_c = -pon
let vsg_off_boot_v_c = -poff
let vsg_on_plain_v_c = -ron
let vsg_off_plain_v_c = -roff
print pce_boot_pct_c pce_plain_pct_c pin_boot_uw_c pin_plain_uw_c
print vgs_on_boot_v_c vgs_off_boot_v_c vgs_on_plain_v_c vgs_off_plain_v_c
print vsg_on_boot_v_c vsg_off_boot_v_c vsg_on_plain_v_c vsg_off_plain_v_c
.endc
.end
