* garbled_device.spice
* mv_inv_wp1 with the bulk node of XMN dropped

.subckt mv_inv_wp1 A VGND VNB VPB VPWR Y
XMN Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends mv_inv_wp1
