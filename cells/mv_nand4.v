// ----------------------------------------------------------------------------
// mv_nand4.v
// Four-input NAND, functional model with path delays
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

    // tt_025C_1v80 cell_rise and cell_fall at 0.122474 ns and 0.00789055 pF
    specify
        (A => Y) = (0.104, 0.136);
        (B => Y) = (0.110, 0.144);
        (C => Y) = (0.115, 0.146);
        (D => Y) = (0.119, 0.146);
    endspecify

endmodule
`endcelldefine
