* mv_mux2i.spice
* Inverting 2:1 mux, sized as mux2i_1, L 0.15 um

.subckt mv_mux2i A0 A1 S VGND VNB VPB VPWR Y
* select inverter
XMSN s_bar S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSP s_bar S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* A0 branch, on while S is low
XM0N Y A0 pull_0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM0NS pull_0 s_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM0P Y A0 push_0 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XM0PS push_0 S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* A1 branch, on while S is high
XM1N Y A1 pull_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM1NS pull_1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM1P Y A1 push_1 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XM1PS push_1 s_bar VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends mv_mux2i
