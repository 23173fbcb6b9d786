// Does not compile: the testbench instantiates a module that is not there
module logic_tb;
    absent_block dut ();
    initial $display("vectors done");
endmodule
