// Code gating for the preselector. The tail DAC code passes to the core only while
// the block is enabled, so a disabled core draws no tail current whatever q holds.
// The band switch and the bias block take the inverted band and enable pins.
module drive (
    input  logic       en,
    input  logic       band,
    input  logic [4:0] q,
    output logic       bandsel,
    output logic [4:0] dq,
    output logic       enb
);

    assign dq      = en ? q : 5'b0;
    assign bandsel = ~band;
    assign enb     = ~en;

endmodule
