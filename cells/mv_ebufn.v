// ----------------------------------------------------------------------------
// mv_ebufn.v
// Tri-state buffer, active-low enable, model with path delays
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

    // tt_025C_1v80 cell_rise and cell_fall at 0.122474 ns and 0.0106732 pF. The TE_B path gives t01,
    // t10, t0Z, tZ1, t1Z and tZ0, of which t01 and t10 repeat the enable delays. The enable group is
    // left out of the tt_025C_1v80 library, and no library holds a disable group while the disable
    // study's result does not pass (signoff/pending), so both come from their own decks run at that
    // point alone.
    specify
        (A => Z) = (0.156, 0.150);
        (TE_B => Z) = (0.126, 0.116, 0.072, 0.126, 0.039, 0.116);
    endspecify

endmodule
`endcelldefine
