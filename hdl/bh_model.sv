`timescale 1fs / 1fs

module bh_model (
    input  logic clk,
    input  logic en,
    input  logic bottom_plate,
    input  real  in_p,
    input  real  in_n,
    output real  out_p,
    output real  out_n,
    output logic ready
);

    logic bias_on;
    logic run;
    logic bottom_mode;

    bh_seq u_seq (.clk, .en, .bottom_plate, .bias_on, .run, .ready, .mode(bottom_mode));

    // parameters in use
    real    tau;
    real    a[4];
    real    g[6];
    real    p[6];
    real    d[3];
    real    vcm_out;
    real    sigma_sampled;
    real    sigma_follower;
    real    t_ref;
    longint seed;
    bit     noise;

    longint unsigned rng_state;

    // parameter file
    localparam int PARAMETER_COUNT = 26;

    // one set for each sampling mode
    real first_set[PARAMETER_COUNT];
    real bottom_set[PARAMETER_COUNT];
    bit  has_bottom_set = 1'b0;
    bit  bottom_in_use = 1'b0;

    // the first set defaults to an ideal track-and-hold; the bottom-plate set has no default
    initial begin
        string path;

        foreach (first_set[k]) first_set[k] = 0.0;
        first_set[slot("g1")] = 1.0;
        first_set[slot("vcm_out")] = 0.2;
        first_set[slot("seed")] = 1.0;

        if ($value$plusargs("bh_params=%s", path)) read_parameters(path, 1'b0);
        if ($value$plusargs("bh_params_bottom=%s", path)) begin
            read_parameters(path, 1'b1);
            has_bottom_set = 1'b1;
        end
        use_set(1'b0);
    end

    // the set follows the mode that the sequencer registers at wake-up; en clears it back to the first
    always @(bottom_mode) begin
        if ((bottom_mode === 1'b1) != bottom_in_use) begin
            if (bottom_mode === 1'b1 && !has_bottom_set)
                $fatal(1, "bh_model: bottom_plate was high at wake-up, and the bottom-plate mode has no parameter set (+bh_params_bottom=PATH)");
            bottom_in_use = bottom_mode === 1'b1;
            use_set(bottom_in_use);
        end
    end

    function automatic string slot_name(input int index);
        for (int k = 0; k < 4; k++) if (index == 1 + k) return $sformatf("a%0d", k);
        for (int k = 0; k < 6; k++) if (index == 5 + k) return $sformatf("g%0d", k);
        for (int k = 0; k < 6; k++) if (index == 11 + k) return $sformatf("p%0d", k);
        for (int k = 0; k < 3; k++) if (index == 17 + k) return $sformatf("d%0d", k);
        case (index)
            0:       return "tau";
            20:      return "vcm_out";
            21:      return "sigma_sampled";
            22:      return "sigma_follower";
            23:      return "t_ref";
            24:      return "seed";
            default: return "noise";
        endcase
    endfunction

    function automatic int slot(input string name);
        for (int k = 0; k < PARAMETER_COUNT; k++) if (name == slot_name(k)) return k;
        return -1;
    endfunction

    // whitespace-separated fields, counted up to three; $sscanf counts differ between the simulators
    task automatic split(input string line, output int fields, output string first, output string second);
        bit in_field;
        byte c;
        fields = 0;
        first = "";
        second = "";
        in_field = 1'b0;
        for (int k = 0; k < line.len(); k++) begin
            c = line[k];
            if (c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
                in_field = 1'b0;
            end else begin
                if (!in_field && fields < 3) fields++;
                in_field = 1'b1;
                if (fields == 1) first = {first, string'(c)};
                if (fields == 2) second = {second, string'(c)};
            end
        end
    endtask

    // a decimal number with an optional exponent
    function automatic bit is_number(input string text);
        byte c;
        int  digits;
        int  exponent_digits;
        bit  point;
        bit  exponent;
        digits = 0;
        exponent_digits = 0;
        point = 1'b0;
        exponent = 1'b0;
        for (int k = 0; k < text.len(); k++) begin
            c = text[k];
            if (c >= "0" && c <= "9") begin
                if (exponent) exponent_digits++; else digits++;
            end else if (c == "+" || c == "-") begin
                if (!(k == 0 || (exponent && (text[k - 1] == "e" || text[k - 1] == "E")))) return 1'b0;
            end else if (c == ".") begin
                if (point || exponent) return 1'b0;
                point = 1'b1;
            end else if (c == "e" || c == "E") begin
                if (exponent || digits == 0) return 1'b0;
                exponent = 1'b1;
            end else begin
                return 1'b0;
            end
        end
        return digits > 0 && (!exponent || exponent_digits > 0);
    endfunction

    task automatic read_parameters(input string path, input bit bottom);
        int    file;
        int    line_number;
        int    fields;
        int    index;
        string line;
        string name;
        string text;
        real   number;
        real   value[PARAMETER_COUNT];
        bit    seen[PARAMETER_COUNT];

        foreach (seen[k]) seen[k] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "bh_model: cannot open parameter file %s", path);

        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            split(line, fields, name, text);
            if (fields == 0 || name[0] == "#") continue;
            if (fields != 2)
                $fatal(1, "bh_model: %s line %0d is not 'name value': %s", path, line_number, line);
            if (!is_number(text) || $sscanf(text, "%f", number) != 1)
                $fatal(1, "bh_model: %s line %0d has no number: %s", path, line_number, line);
            index = slot(name);
            if (index < 0) $fatal(1, "bh_model: %s line %0d names no parameter: %s", path, line_number, name);
            if (seen[index]) $fatal(1, "bh_model: %s line %0d repeats %s", path, line_number, name);
            value[index] = number;
            seen[index] = 1'b1;
        end
        $fclose(file);

        for (int k = 0; k < PARAMETER_COUNT; k++)
            if (!seen[k]) $fatal(1, "bh_model: %s lacks %s", path, slot_name(k));

        if (value[0] < 0.0 || value[23] < 0.0 || value[21] < 0.0 || value[22] < 0.0)
            $fatal(1, "bh_model: %s has a negative tau, t_ref or sigma", path);
        if (real'(longint'(value[24])) != value[24] || (value[25] != 0.0 && value[25] != 1.0))
            $fatal(1, "bh_model: %s needs a whole seed and noise 0 or 1", path);

        for (int k = 0; k < PARAMETER_COUNT; k++) begin
            if (bottom) bottom_set[k] = value[k];
            else first_set[k] = value[k];
        end
    endtask

    // a change of set restarts the noise from the new set's seed
    task automatic use_set(input bit bottom);
        real value[PARAMETER_COUNT];
        for (int k = 0; k < PARAMETER_COUNT; k++) value[k] = bottom ? bottom_set[k] : first_set[k];
        tau = value[0];
        foreach (a[k]) a[k] = value[1 + k];
        foreach (g[k]) g[k] = value[5 + k];
        foreach (p[k]) p[k] = value[11 + k];
        foreach (d[k]) d[k] = value[17 + k];
        vcm_out = value[20];
        sigma_sampled = value[21];
        sigma_follower = value[22];
        t_ref = value[23];
        seed = longint'(value[24]);
        noise = value[25] != 0.0;
        rng_state = 64'(seed);
    endtask

    // seeded gaussian: splitmix64 and box-muller, so both simulators draw the same numbers
    task automatic uniform(output real u);
        longint unsigned z;
        rng_state += 64'h9E3779B97F4A7C15;
        z = rng_state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        u = (real'(z >> 11) + 0.5) / 9007199254740992.0;
    endtask

    task automatic gaussian(output real z);
        real u1;
        real u2;
        uniform(u1);
        uniform(u2);
        z = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endtask

    // a(v) in s, g(v) and p(v) in V
    function automatic real a_of(input real v);
        return a[0] + v * (a[1] + v * (a[2] + v * a[3]));
    endfunction

    function automatic real g_of(input real v);
        return g[0] + v * (g[1] + v * (g[2] + v * (g[3] + v * (g[4] + v * g[5]))));
    endfunction

    function automatic real p_of(input real v);
        return p[0] + v * (p[1] + v * (p[2] + v * (p[3] + v * (p[4] + v * p[5]))));
    endfunction

    // state, times in s
    typedef enum logic [1:0] {OFF, TRACK, HOLD} mode_t;

    mode_t mode = OFF;
    real   t_state = 0.0;     // time of x and droop
    real   x = 0.0;           // differential hold node, input-referred
    real   v_input = 0.0;     // last differential input and its time
    real   t_input = 0.0;
    real   slope = 0.0;       // V/s, of the last input step
    real   v_before = 0.0;    // the input before it, at an earlier time
    real   t_before = 0.0;
    real   v_arriving = 0.0;  // the input as continued up to the last change
    bit    has_input = 1'b0;
    real   v_held = 0.0;      // g(v_s) + p(v_s)
    real   droop = 0.0;
    real   noise_held = 0.0;
    real   t_bias_on = 0.0;
    int    wake = 0;

    // the time unit is 1 fs, so $realtime is a whole number in both simulators and converts exactly;
    // it is copied into a real first, because Verilator 5.046 takes $realtime in a product as $time
    function automatic real seconds();
        real count;
        count = $realtime;
        return count * 1e-15;
    endfunction

    // the input is taken as linear between its changes, continued at the last slope until the next one
    function automatic real input_at(input real t);
        return v_input + slope * (t - t_input);
    endfunction

    // an input written at the fall itself counts from the fall on, whichever process runs first
    function automatic real input_before(input real t);
        return t == t_input ? v_arriving : input_at(t);
    endfunction

    // one pole in track, exact for a ramp input; droop integrated over the hold
    task automatic advance(input real t);
        real dt;
        real v0;
        dt = t - t_state;
        if (dt <= 0.0) return;
        v0 = input_at(t_state);
        if (mode == TRACK) begin
            if (tau > 0.0)
                x = v0 + slope * (dt - tau) + (x - v0 + slope * tau) * $exp(-dt / tau);
            else
                x = v0 + slope * dt;
        end else if (mode == HOLD) begin
            droop += (d[0] + d[1] * v_held + d[2] * (v0 + slope * dt / 2.0)) * dt;
        end
        t_state = t;
    endtask

    // before the first track with run high and the reference up (bias_on + t_ref), and in power-down, both outputs sit at 0 V
    real  diff_out = 0.0;
    event shown;

    task automatic show();
        case (mode)
            TRACK:   diff_out = g_of(x);
            HOLD:    diff_out = v_held + droop + noise_held;
            default: diff_out = 0.0;
        endcase
        ->shown;
    endtask

    // outputs change in the nba region, so a bench that reads them at a clock edge sees the value from before it
    always @(shown) begin
        out_p <= mode == OFF ? 0.0 : vcm_out + diff_out / 2.0;
        out_n <= mode == OFF ? 0.0 : vcm_out - diff_out / 2.0;
    end

    // input; in_p and in_n may change one after the other in one time step
    always @(in_p or in_n) begin
        real now;
        real v;
        now = seconds();
        v = in_p - in_n;
        advance(now);
        if (!has_input) begin
            v_arriving = v;
            slope = 0.0;
            has_input = 1'b1;
        end else if (now > t_input) begin
            v_arriving = input_at(now);
            v_before = v_input;
            t_before = t_input;
            slope = (v - v_input) / (now - t_input);
        end else if (now > t_before) begin
            slope = (v - v_before) / (now - t_before);
        end
        v_input = v;
        t_input = now;
        show();
    end

    // reference
    always @(posedge bias_on) t_bias_on = seconds();

    // track from the rise of clk
    always @(posedge clk) begin
        real now;
        now = seconds();
        advance(now);
        if (run && bias_on && now - t_bias_on >= t_ref) begin
            mode = TRACK;
            show();
        end
    end

    // sampling instant t_s = fall of clk + a(v)
    always @(negedge clk) begin
        real    aperture;
        longint delay;
        int     wake_at_fall;
        if (mode == TRACK) begin
            aperture = a_of(input_before(seconds()));
            if (aperture < 0.0) $fatal(1, "bh_model: sampling instant %g s before the fall of clk", aperture);
            delay = longint'(aperture * 1e15);
            wake_at_fall = wake;
            if (delay > 0) #(delay);
            if (wake == wake_at_fall) begin
                if (clk !== 1'b0) $fatal(1, "bh_model: sampling instant %g s after the fall of clk passes the next rise", aperture);
                take_sample();
            end
        end
    end

    task automatic take_sample();
        real n_sampled;
        real n_follower;
        advance(seconds());
        v_held = g_of(x) + p_of(x);
        droop = 0.0;
        noise_held = 0.0;
        if (noise) begin
            gaussian(n_sampled);
            gaussian(n_follower);
            noise_held = sigma_sampled * n_sampled + sigma_follower * n_follower;
        end
        mode = HOLD;
        show();
    endtask

    // power-down
    always @(negedge run) begin
        advance(seconds());
        mode = OFF;
        x = 0.0;
        wake++;
        show();
    end

endmodule
