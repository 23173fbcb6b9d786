// Enable edges around the model's wake-up delay; prints ready at each check.
module model_wake_tb;

    timeunit 1ns;
    timeprecision 1ps;

    logic       en = 1'b0;
    logic [4:0] q = 5'd8;
    real        f0, q_loaded, gain_db, aout, idd;
    logic       stable, ready;

    sakvel_model dut (
        .en(en), .band(1'b1), .q(q), .vtune(0.6), .temp(27.0), .ain(0.01),
        .f0(f0), .q_loaded(q_loaded), .stable(stable), .gain_db(gain_db), .aout(aout),
        .ready(ready), .idd(idd)
    );

    initial begin
        #10 $display("off: ready %b aout %g idd %g", ready, aout, idd);
        en = 1'b1;
        #19 $display("19 ns after the edge: ready %b aout %g", ready, aout);
        #2 $display("21 ns after the edge: ready %b aout %g idd %g", ready, aout, idd);
        en = 1'b0;
        #1 $display("after the falling edge: ready %b aout %g", ready, aout);
        en = 1'b1;
        #10 en = 1'b0;
        #15 $display("15 ns after a 10 ns pulse: ready %b", ready);
        $finish;
    end

endmodule
