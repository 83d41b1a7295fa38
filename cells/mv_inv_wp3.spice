* mv_inv_wp3.spice
* Inverter, Wn 0.65 um, Wp 1.95 um, L 0.15 um

.subckt mv_inv_wp3 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
.ends mv_inv_wp3
