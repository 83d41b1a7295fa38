* Stand-in kit SPICE file: one inverter subcircuit without bulk ports, and no NAND4
.subckt sky130_fd_sc_hd__inv_1 A VGND VPWR Y
X0 VGND A Y VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
