* mv_nand4.spice
* Four-input NAND, sized as nand4_1, L 0.15 um

.subckt mv_nand4 A B C D VGND VNB VPB VPWR Y
* n stack, A next to the output
XMNA Y A stack_a VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB stack_a B stack_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC stack_b C stack_c VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMND stack_c D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* parallel pull-up
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMPD Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends mv_nand4
