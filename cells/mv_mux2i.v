// ----------------------------------------------------------------------------
// mv_mux2i.v
// Inverting 2:1 mux, functional model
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

endmodule
`endcelldefine
