* mv_nor4.spice
* Four-input NOR, sized as nor4_1, L 0.15 um

.subckt mv_nor4 A B C D VGND VNB VPB VPWR Y
* parallel pull-down
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMND Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* p stack, A next to the supply
XMPA stack_a A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMPB stack_b B stack_a VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMPC stack_c C stack_b VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMPD Y D stack_c VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends mv_nor4
