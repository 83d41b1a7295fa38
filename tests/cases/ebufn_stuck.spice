* ebufn_stuck.spice
* Deliberately broken cell for a test (tests/test_tristate.py), never for a library.
* The ports and devices of mv_ebufn, but the pull-up enable devices have their gates
* tied to VGND, so the pull-up leg ignores TE_B and drives Z high whenever A is high.

.subckt mv_ebufn_stuck A TE_B VGND VNB VPB VPWR Z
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
* output pull-up, two legs, enable gates stuck on
XMOP1 Z a_bar push VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMOP2 Z a_bar push VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMEP1 push VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
XMEP2 push VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
.ends mv_ebufn_stuck
