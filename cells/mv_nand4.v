// ----------------------------------------------------------------------------
// mv_nand4.v
// Four-input NAND, functional model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module mv_nand4 (
    output Y,
    input  A,
    input  B,
    input  C,
    input  D
`ifdef USE_POWER_PINS
    ,
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB
`endif
);

    nand (Y, A, B, C, D);

endmodule
`endcelldefine
