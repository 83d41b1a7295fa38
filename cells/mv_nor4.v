// ----------------------------------------------------------------------------
// mv_nor4.v
// Four-input NOR, functional model with path delays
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

    // tt_025C_1v80 cell_rise and cell_fall at 0.122474 ns and 0.00427967 pF
    specify
        (A => Y) = (0.237, 0.072);
        (B => Y) = (0.227, 0.071);
        (C => Y) = (0.205, 0.068);
        (D => Y) = (0.167, 0.061);
    endspecify

endmodule
`endcelldefine
