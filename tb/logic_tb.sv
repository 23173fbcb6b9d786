// Self-checking testbench of the control logic
`timescale 1ns / 1ps

module logic_tb;

    localparam time SETTLE = 1ns;

    // pins of the preselector
    logic       en;
    logic       band;
    logic [4:0] q;
    logic       qmode = 1'b0;
    logic       search = 1'b0;
    logic       kick = 1'b0;
    logic       deten = 1'b0;

    // drive outputs
    logic       bandsel;
    logic [4:0] dq;
    logic       enb;
    logic       qres, baseon, kickp, kickn, deton;

    // model inputs and outputs
    real  vtune = 0.6;
    real  temp = 27.0;
    real  ain = 0.0;
    real  f0, q_loaded, gain_db, aout, idd;
    logic stable, ready;

    // power-down limit of the specification, and the supply current that 12 mW allows at 1.2 V
    localparam real IDD_OFF_MAX = 5.0e-6;
    localparam real IDD_ON_MAX = 10.0e-3;
    localparam real IDD_ON_MIN = 1.0e-3;

    real wake_s;
    real idd_off_first;
    real q_disabled [2];

    int failures = 0;
    int unknown_outputs = 0;

    drive dut (
        .en     (en),
        .band   (band),
        .q      (q),
        .qmode  (qmode),
        .search (search),
        .kick   (kick),
        .deten  (deten),
        .bandsel(bandsel),
        .dq     (dq),
        .enb    (enb),
        .qres   (qres),
        .baseon (baseon),
        .kickp  (kickp),
        .kickn  (kickn),
        .deton  (deton)
    );

    sakvel_model model (
        .en      (en),
        .band    (band),
        .q       (q),
        .vtune   (vtune),
        .temp    (temp),
        .ain     (ain),
        .f0      (f0),
        .q_loaded(q_loaded),
        .stable  (stable),
        .gain_db (gain_db),
        .aout    (aout),
        .ready   (ready),
        .idd     (idd)
    );

    // checks shared by every block under test
    task automatic check(string name, logic [31:0] got, logic [31:0] want, int width);
        for (int bit_index = 0; bit_index < width; bit_index++) begin
            if (got[bit_index] !== want[bit_index]) begin
                failures++;
                $display("FAIL %s[%0d] = %b, expected %b (en %b band %b q %b qmode %b search %b kick %b deten %b)",
                         name, bit_index, got[bit_index], want[bit_index], en, band, q, qmode, search,
                         kick, deten);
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
        check("baseon", 32'(baseon), 32'(en && qmode), 1);
        check("qres", 32'(qres), 32'(en && qmode && !search), 1);
        check("deton", 32'(deton), 32'(en && deten), 1);
        check("kickp", 32'(kickp), 32'(en && kick), 1);
        check("kickn", 32'(kickn), 32'(!(en && kick)), 1);
    endtask

    task automatic count_unknown_drive();
        count_unknown("dq", 32'(dq), 5);
        count_unknown("bandsel", 32'(bandsel), 1);
        count_unknown("enb", 32'(enb), 1);
        count_unknown("qres", 32'(qres), 1);
        count_unknown("baseon", 32'(baseon), 1);
        count_unknown("kickp", 32'(kickp), 1);
        count_unknown("kickn", 32'(kickn), 1);
        count_unknown("deton", 32'(deton), 1);
    endtask

    task automatic check_that(string what, bit holds);
        if (!holds) begin
            failures++;
            $display("FAIL %s at %0t ns (en %b band %b q %0d vtune %.3f)", what, $time, en, band, q, vtune);
        end
    endtask

    function automatic bit is_nan(real value);
        return value != value;
    endfunction

    task automatic check_model();
        if (!en) begin
            check_that("ready low while disabled", ready === 1'b0);
            check_that("no output while disabled", aout == 0.0);
            check_that("power-down current at most 5 uA", idd <= IDD_OFF_MAX);
            check_that("power-down current independent of band and code", idd == idd_off_first);
            check_that("code gated off while disabled", q_loaded == q_disabled[band]);
        end else begin
            check_that("supply current within 1 to 10 mA", idd >= IDD_ON_MIN && idd <= IDD_ON_MAX);
        end
    endtask

    task automatic count_unknown_model();
        count_unknown("ready", 32'(ready), 1);
        count_unknown("stable", 32'(stable), 1);
        if (is_nan(f0) || is_nan(q_loaded) || is_nan(gain_db) || is_nan(aout) || is_nan(idd)) begin
            unknown_outputs++;
            $display("UNKNOWN model real output (f0 %g q %g gain %g aout %g idd %g)", f0, q_loaded,
                     gain_db, aout, idd);
        end
    endtask

    // every block under test, called after each input change
    task automatic check_blocks();
        check_drive();
        check_model();
    endtask

    task automatic count_unknown_blocks();
        count_unknown_drive();
        count_unknown_model();
    endtask

    // wake-up delay as the model's parameter file gives it
    task automatic read_wake_delay();
        string path, line, name;
        real value;
        int file;
        wake_s = -1.0;
        if (!$value$plusargs("sakvel_params=%s", path))
            $fatal(1, "logic_tb: no +sakvel_params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "logic_tb: cannot open %s", path);
        while ($fgets(line, file) != 0)
            if ($sscanf(line, "%s %g", name, value) == 2 && name == "wake_s")
                wake_s = value;
        $fclose(file);
        if (wake_s <= 0.0)
            $fatal(1, "logic_tb: %s has no positive wake_s", path);
    endtask

    // band, code and wake-up behaviour of the model through the gating
    task automatic model_sequences();
        real f0_low, f0_high, q_previous, gain_previous, enable_time;
        bit was_stable;

        // band pin 0 is the low band at every vtune
        en = 1'b1;
        q = 5'd2;
        for (int step = 0; step <= 12; step++) begin
            vtune = 1.2 * step / 12.0;
            band = 1'b0;
            #SETTLE;
            f0_low = f0;
            band = 1'b1;
            #SETTLE;
            f0_high = f0;
            check_that("band 0 below band 1", f0_low < f0_high);
            check_that("center between 4 and 8 GHz", f0_low > 4.0e9 && f0_high < 8.0e9);
        end

        // Q and gain rise with the code until the tank oscillates, and it stays so above
        vtune = 0.6;
        for (int band_pin = 0; band_pin < 2; band_pin++) begin
            band = band_pin[0];
            q = 5'd0;
            #SETTLE;
            was_stable = stable;
            q_previous = q_loaded;
            gain_previous = gain_db;
            check_that("code 0 stable", stable === 1'b1);
            for (int code = 1; code < 32; code++) begin
                q = 5'(code);
                #SETTLE;
                if (was_stable && stable) begin
                    check_that("Q rises with the code", q_loaded > q_previous);
                    check_that("gain rises with the code", gain_db > gain_previous);
                end
                check_that("no stable code above an oscillating one", was_stable || !stable);
                was_stable = stable;
                q_previous = q_loaded;
                gain_previous = gain_db;
            end
            check_that("full scale oscillates", stable === 1'b0);
        end

        // ready rises one wake-up delay after the enable enable_time, and output follows it
        en = 1'b0;
        band = 1'b1;
        q = 5'd2;
        ain = 0.01;
        #(10 * SETTLE);
        en = 1'b1;
        enable_time = $realtime;
        #(wake_s * 1.0e9 - 0.5);
        check_that("ready not before the wake-up delay", ready === 1'b0 && aout == 0.0);
        #1;
        check_that("ready after the wake-up delay", ready === 1'b1);
        check_that("output once ready", aout > 0.0);
        en = 1'b0;
        #SETTLE;
        check_that("ready falls with enable", ready === 1'b0 && aout == 0.0);

        // an enable pulse shorter than the wake-up never raises ready
        en = 1'b1;
        #(wake_s * 1.0e9 / 2.0);
        en = 1'b0;
        #(wake_s * 1.0e9);
        check_that("short enable pulse leaves ready low", ready === 1'b0);
        ain = 0.0;
        $display("wake-up delay %.2f ns from the enable edge at %.1f ns", wake_s * 1.0e9, enable_time);
    endtask

    initial begin
        read_wake_delay();

        // reset: enable low, every other input driven
        en = 1'b0;
        q = 5'd0;
        for (int band_pin = 0; band_pin < 2; band_pin++) begin
            band = band_pin[0];
            #SETTLE;
            q_disabled[band_pin] = q_loaded;
        end
        idd_off_first = idd;
        for (int vector = 0; vector < 1024; vector++) begin
            {qmode, search, kick, deten, band, q} = 10'(vector);
            #SETTLE;
            count_unknown_blocks();
        end
        {qmode, search, kick, deten} = 4'b0;

        // The code must stay gated even while the code pins are still unknown, because
        // a disabled core may draw no tail current whatever q holds.
        q = 5'bx;
        #SETTLE;
        count_unknown("dq", 32'(dq), 5);
        check("dq", 32'(dq), 32'd0, 5);

        // every input combination, each from every other, so each enable_time is seen
        for (int from = 0; from < 128; from++) begin
            for (int to = 0; to < 128; to++) begin
                {en, band, q} = 7'(from);
                #SETTLE;
                {en, band, q} = 7'(to);
                #SETTLE;
                check_blocks();
            end
        end

        // every single-pin edge from every state of all eleven pins
        for (int from = 0; from < 2048; from++) begin
            for (int pin = 0; pin < 11; pin++) begin
                {qmode, search, kick, deten, en, band, q} = 11'(from);
                #SETTLE;
                {qmode, search, kick, deten, en, band, q} = 11'(from ^ (1 << pin));
                #SETTLE;
                check_blocks();
            end
        end
        {qmode, search, kick, deten} = 4'b0;

        model_sequences();

        $display("vectors done");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
