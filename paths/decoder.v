// ----------------------------------------------------------------------------
// decoder.v
// Four-to-sixteen row decoder, one-hot rows
// ----------------------------------------------------------------------------

module decoder (
    input  wire [3:0]  address,
    output wire [15:0] rows
);

    assign rows = 16'b1 << address;

endmodule
