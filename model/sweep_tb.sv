// Applies each line of +points (en band q vtune temp ain) to the model, holds it for
// 200 ns, which is longer than any wake-up, and writes the outputs to +out.
module sweep_tb;

    timeunit 1ns;
    timeprecision 1ps;

    logic       en = 1'b0;
    logic       band = 1'b0;
    logic [4:0] q = 5'd0;
    real        vtune = 0.0;
    real        temp = 27.0;
    real        ain = 0.0;
    real        f0, q_loaded, gain_db, aout, idd;
    logic       stable, ready;

    sakvel_model dut (
        .en(en),
        .band(band),
        .q(q),
        .vtune(vtune),
        .temp(temp),
        .ain(ain),
        .f0(f0),
        .q_loaded(q_loaded),
        .stable(stable),
        .gain_db(gain_db),
        .aout(aout),
        .ready(ready),
        .idd(idd)
    );

    initial begin
        string points_path, out_path, line;
        int points, out, fields, number, en_bit, band_bit, code;
        if (!$value$plusargs("points=%s", points_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "sweep_tb: +points=FILE and +out=FILE are needed");
        points = $fopen(points_path, "r");
        if (points == 0)
            $fatal(1, "sweep_tb: cannot open %s", points_path);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "sweep_tb: cannot write %s", out_path);

        number = 0;
        while ($fgets(line, points) != 0) begin
            number++;
            fields = $sscanf(line, "%d %d %d %g %g %g", en_bit, band_bit, code, vtune, temp, ain);
            if (fields != 6 || code < 0 || code > 31)
                $fatal(1, "sweep_tb: %s:%0d: garbled point: %s", points_path, number, line);
            en = en_bit[0];
            band = band_bit[0];
            q = code[4:0];
            #200;
            $fdisplay(out, "%.10e %.10e %0d %.10e %.10e %0d %.10e", f0, q_loaded, stable, gain_db,
                      aout, ready, idd);
        end
        $fclose(points);
        $fclose(out);
        $finish;
    end

endmodule
