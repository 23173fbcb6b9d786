// Prints fixed counts in the form of the control logic's testbench
module logic_tb;
    initial begin
        $display("FAIL dq[2] = 1, expected 0");
        $display("vectors done");
        $display("failures = 3");
        $display("unknown_outputs = 12");
        $finish;
    end
endmodule
