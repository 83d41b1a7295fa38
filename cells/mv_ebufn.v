// ----------------------------------------------------------------------------
// mv_ebufn.v
// Tri-state buffer, active-low enable, functional model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module mv_ebufn (
    output Z,
    input  A,
    input  TE_B
`ifdef USE_POWER_PINS
    ,
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB
`endif
);

    bufif0 (Z, A, TE_B);

endmodule
`endcelldefine
