// Code gating for the preselector. The tail DAC code passes to the core only while
// the block is enabled, so a disabled core draws no tail current whatever q holds.
// In the calibrated mode (qmode high) the DAC's base current is on and the Q-setting
// resistor is in, except while a search holds it out; the kick edges and the detector
// enable also pass only while the block is enabled.
module drive (
    input  logic       en,
    input  logic       band,
    input  logic [4:0] q,
    input  logic       qmode,
    input  logic       search,
    input  logic       kick,
    input  logic       deten,
    output logic       bandsel,
    output logic [4:0] dq,
    output logic       enb,
    output logic       qres,
    output logic       baseon,
    output logic       kickp,
    output logic       kickn,
    output logic       deton
);

    assign dq      = en ? q : 5'b0;
    assign bandsel = ~band;
    assign enb     = ~en;

    // calibration
    assign baseon = en & qmode;
    assign qres   = en & qmode & ~search;
    assign deton  = en & deten;

    // complementary kick edges
    assign kickp  = en & kick;
    assign kickn  = ~(en & kick);

endmodule
