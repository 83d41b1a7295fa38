* mv_ebufn.spice
* Tri-state buffer, active-low enable, sized as ebufn_2, L 0.15 um

.subckt mv_ebufn A TE_B VGND VNB VPB VPWR Z
* input inverter
XMAN a_bar A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAP a_bar A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* enable inverter
XMEN enable TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMEP enable TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* output pull-down, two legs
XMON1 Z a_bar pull VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMON2 Z a_bar pull VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMEN1 pull enable VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMEN2 pull enable VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* output pull-up, two legs
XMOP1 Z a_bar push VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMOP2 Z a_bar push VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMEP1 push TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
XMEP2 push TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
.ends mv_ebufn
