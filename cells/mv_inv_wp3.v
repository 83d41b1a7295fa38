// ----------------------------------------------------------------------------
// mv_inv_wp3.v
// Inverter, Wp 1.95 um, functional model with path delays
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module mv_inv_wp3 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
    ,
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB
`endif
);

    not (Y, A);

    // tt_025C_1v80 cell_rise and cell_fall at 0.122474 ns and 0.00952062 pF
    specify
        (A => Y) = (0.078, 0.082);
    endspecify

endmodule
`endcelldefine
