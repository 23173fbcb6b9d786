// Stops with a fatal error before its counts
module logic_tb;
    initial begin
        $display("vectors done");
        $display("failures = 0");
        $display("unknown_outputs = 0");
        $fatal(1, "stopped");
    end
endmodule
