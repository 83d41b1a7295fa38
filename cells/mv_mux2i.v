// ----------------------------------------------------------------------------
// mv_mux2i.v
// Inverting 2:1 mux, functional model with path delays
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module mv_mux2i (
    output Y,
    input  A0,
    input  A1,
    input  S
`ifdef USE_POWER_PINS
    ,
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB
`endif
);

    assign Y = S ? ~A1 : ~A0;

    // tt_025C_1v80 cell_rise and cell_fall at 0.122474 ns and 0.0058598 pF
    specify
        (A0 => Y) = (0.143, 0.095);
        (A1 => Y) = (0.143, 0.095);
        if ((A0 & !A1)) (S +=> Y) = (0.158, 0.123);
        if ((!A0 & A1)) (S -=> Y) = (0.151, 0.091);
    endspecify

endmodule
`endcelldefine
