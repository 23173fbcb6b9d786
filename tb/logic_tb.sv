// Self-checking testbench of the control logic
`timescale 1ns / 1ps

module logic_tb;

    localparam time SETTLE = 1ns;

    // pins of the preselector
    logic       en;
    logic       band;
    logic [4:0] q;

    // drive outputs
    logic       bandsel;
    logic [4:0] dq;
    logic       enb;

    int failures = 0;
    int unknown_outputs = 0;

    drive dut (
        .en     (en),
        .band   (band),
        .q      (q),
        .bandsel(bandsel),
        .dq     (dq),
        .enb    (enb)
    );

    // checks shared by every block under test
    task automatic check(string name, logic [31:0] got, logic [31:0] want, int width);
        for (int bit_index = 0; bit_index < width; bit_index++) begin
            if (got[bit_index] !== want[bit_index]) begin
                failures++;
                $display("FAIL %s[%0d] = %b, expected %b (en %b band %b q %b)",
                         name, bit_index, got[bit_index], want[bit_index], en, band, q);
            end
        end
    endtask

    task automatic count_unknown(string name, logic [31:0] value, int width);
        for (int bit_index = 0; bit_index < width; bit_index++) begin
            if ($isunknown(value[bit_index])) begin
                unknown_outputs++;
                $display("UNKNOWN %s[%0d] = %b (en %b band %b q %b)",
                         name, bit_index, value[bit_index], en, band, q);
            end
        end
    endtask

    task automatic check_drive();
        check("dq", 32'(dq), en ? 32'(q) : 32'd0, 5);
        check("bandsel", 32'(bandsel), 32'(!band), 1);
        check("enb", 32'(enb), 32'(!en), 1);
    endtask

    task automatic count_unknown_drive();
        count_unknown("dq", 32'(dq), 5);
        count_unknown("bandsel", 32'(bandsel), 1);
        count_unknown("enb", 32'(enb), 1);
    endtask

    // every block under test, called after each input change
    task automatic check_blocks();
        check_drive();
    endtask

    task automatic count_unknown_blocks();
        count_unknown_drive();
    endtask

    initial begin
        // reset: enable low, every other input driven
        en = 1'b0;
        for (int vector = 0; vector < 64; vector++) begin
            {band, q} = 6'(vector);
            #SETTLE;
            count_unknown_blocks();
        end

        // The code must stay gated even while the code pins are still unknown, because
        // a disabled core may draw no tail current whatever q holds.
        q = 5'bx;
        #SETTLE;
        count_unknown("dq", 32'(dq), 5);
        check("dq", 32'(dq), 32'd0, 5);

        // every input combination, each from every other, so each edge is seen
        for (int from = 0; from < 128; from++) begin
            for (int to = 0; to < 128; to++) begin
                {en, band, q} = 7'(from);
                #SETTLE;
                {en, band, q} = 7'(to);
                #SETTLE;
                check_blocks();
            end
        end

        $display("vectors done");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
