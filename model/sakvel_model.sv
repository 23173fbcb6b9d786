// Real-number model of the Sakvel preselector. The code gating and band select are the
// committed drive RTL, and the tank is a parallel LC whose capacitance, loss and pair
// conductance come from tables that the model bench writes from the block benches at one
// corner. Every output is the settled value at the present inputs, except ready, which
// rises the wake-up delay after enable, and aout, which is zero until then and for an
// oscillating tank.
// Reals cross the ports as SystemVerilog real ports, which Icarus accepts with -g2012.
module sakvel_model (
    input  logic       en,
    input  logic       band,
    input  logic [4:0] q,
    input  real        vtune,
    input  real        temp,
    input  real        ain,
    output real        f0,
    output real        q_loaded,
    output logic       stable,
    output real        gain_db,
    output real        aout,
    output logic       ready,
    output real        idd
);

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PI = 3.14159265358979;
    localparam real KELVIN = 273.15;
    localparam int MAX_NODES = 256;
    localparam int CODES = 32;

    // tables: x and y of each, by id
    localparam int C_CORE_LOW = 0;
    localparam int C_CORE_HIGH = 1;
    localparam int C_GM = 2;
    localparam int G_GM = 3;
    localparam int C_FOLLOWER = 4;
    localparam int G_FOLLOWER = 5;
    localparam int G_CORE = 6;
    localparam int GM_IN = 7;
    localparam int A_FOLLOWER = 8;
    localparam int GM_PAIR = 9;
    localparam int C_CODE = 10;
    localparam int TABLES = 11;

    localparam int TEMP_C = 0;
    localparam int L_HALF = 1;
    localparam int GM_TEMP_EXP = 2;
    localparam int IDD_OFF = 3;
    localparam int IDD_CODE0 = 4;
    localparam int IDD_LSB = 5;
    localparam int WAKE_S = 6;
    localparam int LAW_KNEE = 7;
    localparam int LAW_SAT = 8;
    localparam int LAW_SMOOTH = 9;
    localparam int SCALARS = 10;

    string table_name [TABLES] = '{"c_core_low", "c_core_high", "c_gm", "g_gm", "c_follower",
                                   "g_follower", "g_core", "gm_in", "a_follower", "gm_pair",
                                   "c_code"};
    string scalar_name [SCALARS] = '{"temp_c", "l_half", "gm_temp_exp", "idd_off", "idd_code0",
                                     "idd_lsb", "wake_s", "law_knee", "law_sat", "law_smooth"};

    real table_x [TABLES][MAX_NODES];
    real table_y [TABLES][MAX_NODES];
    int table_count [TABLES];
    real scalar [SCALARS];
    bit scalar_seen [SCALARS];
    bit loaded = 1'b0;

    // code gating and band select, as in the netlist
    logic       bandsel;
    logic [4:0] dq;
    logic       enb;

    // manual mode only: the calibration inputs are held low
    drive gating (
        .en(en),
        .band(band),
        .q(q),
        .qmode(1'b0),
        .search(1'b0),
        .kick(1'b0),
        .deten(1'b0),
        .bandsel(bandsel),
        .dq(dq),
        .enb(enb),
        .qres(),
        .baseon(),
        .kickp(),
        .kickn(),
        .deton()
    );

    // parameter file

    task automatic read_number(input string text, output real value, output bit ok);
        string rest;
        int fields;
        fields = $sscanf(text, "%g%s", value, rest);
        ok = fields == 1 && value == value && value < 1.0e300 && value > -1.0e300;
    endtask

    function automatic int table_id(input string name);
        for (int id = 0; id < TABLES; id++)
            if (table_name[id] == name) return id;
        return -1;
    endfunction

    function automatic int scalar_id(input string name);
        for (int id = 0; id < SCALARS; id++)
            if (scalar_name[id] == name) return id;
        return -1;
    endfunction

    task automatic load_parameters;
        string path, line, name, first, second, extra;
        int file, fields, id, number;
        real x, y;
        bit x_ok, y_ok;
        if (!$value$plusargs("sakvel_params=%s", path))
            $fatal(1, "sakvel_model: no +sakvel_params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sakvel_model: cannot open parameter file %s", path);
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            name = "";
            first = "";
            second = "";
            extra = "";
            fields = $sscanf(line, "%s %s %s %s", name, first, second, extra);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields == 2) begin
                id = scalar_id(name);
                read_number(first, x, x_ok);
                if (id < 0 || scalar_seen[id] || !x_ok)
                    $fatal(1, "sakvel_model: %s:%0d: bad scalar line: %s", path, number, line);
                scalar[id] = x;
                scalar_seen[id] = 1'b1;
            end else if (fields == 3) begin
                id = table_id(name);
                read_number(first, x, x_ok);
                read_number(second, y, y_ok);
                if (id < 0 || !x_ok || !y_ok)
                    $fatal(1, "sakvel_model: %s:%0d: bad table line: %s", path, number, line);
                if (table_count[id] >= MAX_NODES)
                    $fatal(1, "sakvel_model: %s:%0d: table %s is too long", path, number, name);
                if (table_count[id] > 0 && x <= table_x[id][table_count[id] - 1])
                    $fatal(1, "sakvel_model: %s:%0d: %s is not in rising order", path, number, name);
                table_x[id][table_count[id]] = x;
                table_y[id][table_count[id]] = y;
                table_count[id]++;
            end else begin
                $fatal(1, "sakvel_model: %s:%0d: garbled line: %s", path, number, line);
            end
        end
        $fclose(file);

        for (id = 0; id < SCALARS; id++)
            if (!scalar_seen[id])
                $fatal(1, "sakvel_model: %s has no %s", path, scalar_name[id]);
        for (id = 0; id < TABLES; id++)
            if (table_count[id] < 2)
                $fatal(1, "sakvel_model: %s has fewer than two rows of %s", path, table_name[id]);
        for (int which = 0; which < 2; which++) begin
            id = which == 0 ? GM_PAIR : C_CODE;
            if (table_count[id] != CODES)
                $fatal(1, "sakvel_model: %s must have one row of %s for each code", path, table_name[id]);
            for (int code = 0; code < CODES; code++)
                if (table_x[id][code] != code)
                    $fatal(1, "sakvel_model: %s row %0d of %s is not code %0d", path, code, table_name[id], code);
        end
        if (scalar[L_HALF] <= 0.0 || scalar[WAKE_S] <= 0.0 || scalar[LAW_KNEE] <= 0.0 || scalar[LAW_SAT] <= 0.0
            || scalar[LAW_SMOOTH] <= 0.0)
            $fatal(1, "sakvel_model: %s: l_half, wake_s and the law must be positive", path);
    endtask

    // piecewise-linear lookup, held at the end values outside the table
    function automatic real lookup(input int id, input real x);
        int last;
        last = table_count[id] - 1;
        if (x <= table_x[id][0]) return table_y[id][0];
        if (x >= table_x[id][last]) return table_y[id][last];
        for (int i = 1; i <= last; i++)
            if (x <= table_x[id][i])
                return table_y[id][i - 1] + (table_y[id][i] - table_y[id][i - 1])
                       * (x - table_x[id][i - 1]) / (table_x[id][i] - table_x[id][i - 1]);
        return table_y[id][last];
    endfunction

    initial begin
        ready = 1'b0;
        load_parameters();
        loaded = 1'b1;
    end

    // wake-up

    always @(posedge en) begin : waking
        wait (loaded);
        #(scalar[WAKE_S] * 1.0e9) ready = 1'b1;
    end

    always @(negedge en) begin
        disable waking;
        ready = 1'b0;
    end

    // tank, gain and supply

    always @(vtune, temp, ain, dq, bandsel, en, ready, loaded) begin : settle
        real c_core, c_total, omega, g_loss, gm_pair, g_net, gain, amplitude, x, share, falloff, power;
        if (loaded) begin
            // bandsel high switches the bank in, which is the low band
            c_core = lookup(bandsel ? C_CORE_LOW : C_CORE_HIGH, vtune) + lookup(C_CODE, dq);

            // The ports' capacitance moves a little with frequency, so f0 is iterated.
            f0 = 6.0e9;
            repeat (4) begin
                c_total = c_core + lookup(C_GM, f0) + lookup(C_FOLLOWER, f0);
                f0 = 1.0 / (2.0 * PI * $sqrt(scalar[L_HALF] * c_total));
            end
            omega = 2.0 * PI * f0;

            // net conductance per side
            g_loss = lookup(G_CORE, f0) + lookup(G_GM, f0) + lookup(G_FOLLOWER, f0);
            gm_pair = lookup(GM_PAIR, dq)
                      * ((temp + KELVIN) / (scalar[TEMP_C] + KELVIN)) ** (-scalar[GM_TEMP_EXP]);
            g_net = g_loss - gm_pair;
            q_loaded = 1.0 / (g_net * omega * scalar[L_HALF]);
            stable = g_net > 0.0;

            // gain from the source's open-circuit voltage: gm's current into both sides of the
            // tank, then the follower
            if (stable) begin
                gain = 2.0 * lookup(GM_IN, f0) / g_net * lookup(A_FOLLOWER, f0);
                gain_db = 20.0 * $log10(gain);
            end else begin
                gain = 0.0;
                gain_db = 0.0;
            end

            // Compression: at large swing the pair's conductance falls away, which takes its
            // share of the tank's loss out of the gain above the knee of the linear output x.
            // The gain stage then limits the source amplitude with a Rapp law.
            amplitude = ain > 0.0 ? ain : 0.0;
            x = gain * amplitude;
            share = gm_pair / g_loss;
            falloff = 1.0 - share + share / $sqrt(1.0 + (x / scalar[LAW_KNEE]) ** 2);
            power = 2.0 * scalar[LAW_SMOOTH];
            if (ready && stable)
                aout = x * falloff / (1.0 + (amplitude / scalar[LAW_SAT]) ** power) ** (1.0 / power);
            else
                aout = 0.0;

            idd = en ? scalar[IDD_CODE0] + scalar[IDD_LSB] * dq : scalar[IDD_OFF];
        end
    end

endmodule
