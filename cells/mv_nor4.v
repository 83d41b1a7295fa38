// ----------------------------------------------------------------------------
// mv_nor4.v
// Four-input NOR, functional model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module mv_nor4 (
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

    nor (Y, A, B, C, D);

endmodule
`endcelldefine
