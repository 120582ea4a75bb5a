// Torrix real-number model
`timescale 1ns / 1ns
module torrix_model;

    // coefficients and run settings, each overridable by a plusarg of the same name
    real a1 = 1.0, a2 = 0.52, b1 = 2.0, b2 = 2.5, b3 = 0.55;
    real eps[4] = '{0.0, 0.0, 0.0, 0.0};     // leak of each integrator, 1/A0
    real offset[4] = '{0.0, 0.0, 0.0, 0.0};  // input offset of each integrator, as a rate
    real noise[4] = '{0.0, 0.0, 0.0, 0.0};   // rms state noise per 10 units
    real rate[4] = '{1.0, 1.0, 1.0, 1.0};    // unity-gain frequency of each integrator over 15.9 MHz
    real phase[4] = '{0.0, 0.0, 0.0, 0.0};   // excess phase of each integrator in degrees
    real mixer_offset = 0.0;    // x2 offset at the mixer input
    real zero_out = 0.0;        // zero-input output of the multiplier
    real phase_x1 = 0.0;        // multiplier phase from x1 at 1 rad/unit, degrees, negative for a lag
    real phase_x2 = 0.0;        // multiplier phase from x2 at 1 rad/unit, degrees
    real k_force = 0.0;         // static forcing K into the x4 rate
    real k_step = 0.0;          // step added to K at k_step_at
    int  k_step_at = -1;        // sample of the K step, counted from the reset release
    real x_th = 0.45;           // CMP5 threshold
    real x1_ref = 0.07;         // stream references of CMP1 to CMP4
    real x2_ref = -0.03;
    real x3_ref = 0.0;
    real x4_ref = 0.045;
    real cmp4_offset = 0.0;     // CMP4 input offset, in units of x4
    real eps_design = 0.012;    // leak that sets the trim preset of x3
    real p1 = 0.116, p2 = -0.038, p3 = -0.144, p4 = 0.011;
    real lsb = 7.34e-5;         // fine DAC step in units of x4 rate (2.35 nA over Gm*V_u)
    real trim_lsb = 0.0112;     // coarse trim step referred to the x4 rate (0.36 uA)
    real sat = 2.0;             // rail of every state
    real kick = 0.0;            // step added to x1 at kick_t
    real kick_t = -1.0;         // time of the kick in units after the first release
    real jacobian_x1 = 0.0;
    int  samples = 2000;        // run length in 10-unit samples
    int  seed = 1;
    int  hold = 1;              // 0 holds both codes at zero and never presets after the first release
    int  bypass = 0;
    int  bypass_sign = 1, bypass_code = 0, bypass_frac = 0;
    int  bypass_trim_sign = 1, bypass_trim = 0;
    int  jacobian = 0;
    int  m_sel = 2;             // post-processor m: 0 for 2, 1 for 6, 2 or 3 for 8
    int  stop_after_valid = 0;  // end the run once this many valid samples are written, 0 never
    string bits_file = "bits.txt";
    string white_file = "";
    string trace_file = "trace.txt";
    string coefficient_file = "";

    localparam real H = 0.05;    // RK4 step in units
    localparam real DEGREE = 3.141592653589793 / 180.0;
    localparam int  STEPS = 200; // RK4 steps per sample

    real x[4];
    real v[4];                  // tangent vector for the largest Lyapunov exponent
    real growth;                // log growth of the tangent vector over the last sample
    real t_release;
    logic released;
    longint unsigned rng_state;
    int sample_count;
    int first_valid;

    // clock and logic
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic q1, q2, q3, q4, q5;
    logic [7:0] code;
    logic [5:0] trim;
    logic sign, trim_sign, preset, preset4, valid, trim_phase;
    logic [33:0] din;
    logic [23:0] dout;

    assign din = {2'(m_sel), q3, q2, q1, bypass_trim_sign != 0, 6'(bypass_trim), q4, 8'(bypass_frac), 8'(bypass_code),
                  bypass_sign != 0, bypass != 0 || hold == 0, q5, rst_n, clk};
    assign code       = dout[7:0];
    assign sign       = dout[8];
    assign preset     = dout[9];
    assign valid      = dout[10];
    assign trim       = dout[16:11];
    assign trim_sign  = dout[17];
    assign preset4    = dout[18];
    assign trim_phase = dout[19];

    torrix_logic u_logic (.din(din), .dout(dout));

    // state equations
    // Each lag is applied to first order, as the signal less its delay times its rate, so that lags far
    // shorter than the RK4 step stay stable. The rates inside the lag terms are those without lags.
    function automatic void rates(input real s[4], input real drive, output real d[4]);
        real plain[4], lag[4], x1_seen, x2_seen;
        real delay_x1, delay_x2;

        // rates without lags
        plain[0] = rate[0] * (s[1] - eps[0] * s[0] + offset[0]);
        plain[1] = rate[1] * (s[2] - eps[1] * s[1] + offset[1]);
        plain[2] = rate[2] * (s[3] - eps[2] * s[2] + offset[2]);
        plain[3] = rate[3] * (-a1 * s[2] - a2 * s[3] + b1 * (s[1] + mixer_offset) * $tanh(b2 * s[0] - b3)
                              + zero_out + drive + offset[3] - eps[3] * s[3]);

        // integrator lags and multiplier delays in units
        for (int i = 0; i < 4; i++) lag[i] = $tan(phase[i] * DEGREE);
        delay_x1 = -phase_x1 * DEGREE;
        delay_x2 = -phase_x2 * DEGREE;
        x1_seen = s[0] - delay_x1 * plain[0];
        x2_seen = s[1] - delay_x2 * plain[1];

        d[0] = rate[0] * (s[1] - lag[0] * plain[1] - eps[0] * s[0] + offset[0]);
        d[1] = rate[1] * (s[2] - lag[1] * plain[2] - eps[1] * s[1] + offset[1]);
        d[2] = rate[2] * (s[3] - lag[2] * plain[3] - eps[2] * s[2] + offset[2]);
        d[3] = rate[3] * (-a1 * (s[2] - lag[3] * plain[2]) - a2 * s[3]
                          + b1 * (x2_seen + mixer_offset) * $tanh(b2 * x1_seen - b3)
                          + zero_out + drive + offset[3] - eps[3] * s[3]);
    endfunction

    // linearised equations for the tangent vector, by a central difference along it
    function automatic void tangent(input real s[4], input real w[4], input real drive, output real d[4]);
        real up[4], down[4], d_up[4], d_down[4];
        real norm, step;
        norm = 0.0;
        for (int i = 0; i < 4; i++) norm += w[i] * w[i];
        norm = $sqrt(norm);
        if (norm == 0.0) begin
            for (int i = 0; i < 4; i++) d[i] = 0.0;
            return;
        end
        step = 1e-6 / norm;
        for (int i = 0; i < 4; i++) begin
            up[i] = s[i] + step * w[i];
            down[i] = s[i] - step * w[i];
        end
        rates(up, drive, d_up);
        rates(down, drive, d_down);
        for (int i = 0; i < 4; i++) d[i] = (d_up[i] - d_down[i]) / (2.0 * step);
    endfunction

    // conserved quantity of the ideal equations
    function automatic real q_of(input real s[4]);
        real z, lncosh;
        z = b2 * s[0] - b3;
        if (z < 0) z = -z;
        lncosh = z + $ln(1.0 + $exp(-2.0 * z)) - $ln(2.0);
        return s[3] + a1 * s[1] + a2 * s[2] - (b1 / b2) * lncosh;
    endfunction

    // uniform draw in [0, 1) by xorshift64*
    // The generator is the model's own, so that +seed fixes the noise in every simulator and process.
    function automatic real uniform();
        rng_state ^= rng_state >> 12;
        rng_state ^= rng_state << 25;
        rng_state ^= rng_state >> 27;
        return real'((rng_state * 64'h2545F4914F6CDD1D) >> 11) / 9007199254740992.0;
    endfunction

    // Gaussian draw by Box-Muller
    function automatic real gauss();
        real u1, u2;
        u1 = 1.0 - uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // one RK4 step of the states and the tangent vector, INT4 alone when the others are held
    task automatic rk4(input real drive, input bit only4);
        real k1[4], k2[4], k3[4], k4[4], s[4];
        real l1[4], l2[4], l3[4], l4[4], w[4];
        int first;
        first = only4 ? 3 : 0;
        rates(x, drive, k1);
        tangent(x, v, drive, l1);
        for (int i = 0; i < 4; i++) begin
            s[i] = (i < first) ? x[i] : x[i] + 0.5 * H * k1[i];
            w[i] = v[i] + 0.5 * H * l1[i];
        end
        rates(s, drive, k2);
        tangent(s, w, drive, l2);
        for (int i = 0; i < 4; i++) begin
            s[i] = (i < first) ? x[i] : x[i] + 0.5 * H * k2[i];
            w[i] = v[i] + 0.5 * H * l2[i];
        end
        rates(s, drive, k3);
        tangent(s, w, drive, l3);
        for (int i = 0; i < 4; i++) begin
            s[i] = (i < first) ? x[i] : x[i] + H * k3[i];
            w[i] = v[i] + H * l3[i];
        end
        rates(s, drive, k4);
        tangent(s, w, drive, l4);
        for (int i = first; i < 4; i++) begin
            x[i] = x[i] + H / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);
            if (noise[i] > 0.0) x[i] = x[i] + noise[i] * $sqrt(H / 10.0) * gauss();
            if (x[i] > sat) x[i] = sat;
            if (x[i] < -sat) x[i] = -sat;
        end
        for (int i = 0; i < 4; i++) v[i] = v[i] + H / 6.0 * (l1[i] + 2.0 * l2[i] + 2.0 * l3[i] + l4[i]);
    endtask

    // restart the tangent vector
    function automatic void reset_tangent();
        for (int i = 0; i < 4; i++) v[i] = 0.5;
    endfunction

    // renormalise the tangent vector and return its log growth
    function automatic real renormalise();
        real norm;
        norm = 0.0;
        for (int i = 0; i < 4; i++) norm += v[i] * v[i];
        norm = $sqrt(norm);
        for (int i = 0; i < 4; i++) v[i] = v[i] / norm;
        return $ln(norm);
    endfunction

    // settings by name, from the coefficient file and from plusargs
    localparam int SETTINGS = 64;
    localparam string NAMES[SETTINGS] = '{
        "a1", "a2", "b1", "b2", "b3", "eps", "eps1", "eps2", "eps3", "eps4",
        "rate1", "rate2", "rate3", "rate4", "phase1", "phase2", "phase3", "phase4",
        "offset1", "offset2", "offset3", "offset4", "noise", "noise1", "noise2", "noise3", "noise4",
        "mixer_offset", "zero_out", "phase_x1", "phase_x2", "k", "k_step", "k_step_at",
        "x_th", "x1_ref", "x2_ref", "x3_ref", "x4_ref", "cmp4_offset", "p1", "p2", "p3", "p4",
        "lsb", "trim_lsb", "sat", "kick", "kick_t", "samples", "seed", "hold", "bypass",
        "bypass_sign", "bypass_code", "bypass_frac", "bypass_trim_sign", "bypass_trim",
        "m_sel", "stop_after_valid", "eps_design", "jacobian",
        "rate", "phase"};

    // set one coefficient or run setting, false for an unknown name
    function automatic bit set_value(input string name, input real value);
        case (name)
            "a1": a1 = value;
            "a2": a2 = value;
            "b1": b1 = value;
            "b2": b2 = value;
            "b3": b3 = value;
            "eps": for (int i = 0; i < 4; i++) eps[i] = value;
            "eps1": eps[0] = value;
            "eps2": eps[1] = value;
            "eps3": eps[2] = value;
            "eps4": eps[3] = value;
            "rate": for (int i = 0; i < 4; i++) rate[i] = value;
            "rate1": rate[0] = value;
            "rate2": rate[1] = value;
            "rate3": rate[2] = value;
            "rate4": rate[3] = value;
            "phase": for (int i = 0; i < 4; i++) phase[i] = value;
            "phase1": phase[0] = value;
            "phase2": phase[1] = value;
            "phase3": phase[2] = value;
            "phase4": phase[3] = value;
            "offset1": offset[0] = value;
            "offset2": offset[1] = value;
            "offset3": offset[2] = value;
            "offset4": offset[3] = value;
            "noise": for (int i = 0; i < 4; i++) noise[i] = value;
            "noise1": noise[0] = value;
            "noise2": noise[1] = value;
            "noise3": noise[2] = value;
            "noise4": noise[3] = value;
            "mixer_offset": mixer_offset = value;
            "zero_out": zero_out = value;
            "phase_x1": phase_x1 = value;
            "phase_x2": phase_x2 = value;
            "k": k_force = value;
            "k_step": k_step = value;
            "k_step_at": k_step_at = int'(value);
            "x_th": x_th = value;
            "x1_ref": x1_ref = value;
            "x2_ref": x2_ref = value;
            "x3_ref": x3_ref = value;
            "x4_ref": x4_ref = value;
            "cmp4_offset": cmp4_offset = value;
            "eps_design": eps_design = value;
            "p1": p1 = value;
            "p2": p2 = value;
            "p3": p3 = value;
            "p4": p4 = value;
            "lsb": lsb = value;
            "trim_lsb": trim_lsb = value;
            "sat": sat = value;
            "kick": kick = value;
            "kick_t": kick_t = value;
            "samples": samples = int'(value);
            "seed": seed = int'(value);
            "hold": hold = int'(value);
            "bypass": bypass = int'(value);
            "bypass_sign": bypass_sign = int'(value);
            "bypass_code": bypass_code = int'(value);
            "bypass_frac": bypass_frac = int'(value);
            "bypass_trim_sign": bypass_trim_sign = int'(value);
            "bypass_trim": bypass_trim = int'(value);
            "m_sel": m_sel = int'(value);
            "stop_after_valid": stop_after_valid = int'(value);
            "jacobian": begin jacobian_x1 = value; jacobian = 1; end
            default: return 1'b0;
        endcase
        return 1'b1;
    endfunction

    // read a coefficient file of lines "name value", with # comments
    task automatic read_coefficients(input string path);
        int fd, count, number;
        string line, name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open coefficient file %s", path);
        number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name = "";
            count = $sscanf(line, "%s %f", name, value);
            if (name == "") continue;
            if (count != 2) $fatal(1, "%s:%0d: not a line of name and value", path, number);
            if (!set_value(name, value)) $fatal(1, "%s:%0d: unknown setting %s", path, number, name);
        end
        $fclose(fd);
    endtask

    // read settings, the coefficient file first and then plusargs of the same names
    task automatic settings();
        real value;
        if ($value$plusargs("coefficients=%s", coefficient_file)) read_coefficients(coefficient_file);
        foreach (NAMES[i])
            if ($value$plusargs({NAMES[i], "=%f"}, value)) void'(set_value(NAMES[i], value));
        void'($value$plusargs("bits=%s", bits_file));
        void'($value$plusargs("white=%s", white_file));
        void'($value$plusargs("trace=%s", trace_file));
    endtask

    // numerical Jacobian of the rates on the line of equilibria
    task automatic print_jacobian();
        real s[4], d_plus[4], d_minus[4];
        real step = 1e-6;
        for (int j = 0; j < 4; j++) begin
            for (int i = 0; i < 4; i++) s[i] = (i == 0) ? jacobian_x1 : 0.0;
            s[j] = s[j] + step;
            rates(s, 0.0, d_plus);
            s[j] = s[j] - 2.0 * step;
            rates(s, 0.0, d_minus);
            for (int i = 0; i < 4; i++)
                $display("jacobian %0d %0d = %.12e", i, j, (d_plus[i] - d_minus[i]) / (2.0 * step));
        end
    endtask

    // preset of INT1 to INT3, the trim preset while trim_phase is asserted
    function automatic void preset_states();
        x[0] = p1;
        x[1] = trim_phase ? 0.0 : p2;
        x[2] = trim_phase ? -x4_ref * (a2 + eps_design) / a1 : p3;
    endfunction

    int bits_fd, white_fd, trace_fd;
    int ones[4];
    int valid_samples;
    int trim_done, first_trial;
    bit trim_seen;
    real q_min, q_max, q_now, drive, mean_tanh;
    bit stream[4];

    initial begin
        settings();
        // The simulator runs on to the end of the block after $finish, so the run waits here.
        if (jacobian != 0) begin
            print_jacobian();
            $finish;
            wait (0);
        end
        rng_state = 64'h9E3779B97F4A7C15 ^ 64'(seed);
        repeat (8) void'(uniform());
        bits_fd = $fopen(bits_file, "w");
        trace_fd = $fopen(trace_file, "w");
        white_fd = 0;
        if (white_file != "") white_fd = $fopen(white_file, "w");
        if (bits_fd == 0 || trace_fd == 0 || (white_file != "" && white_fd == 0)) $fatal(1, "cannot open output files");
        x[0] = p1; x[1] = p2; x[2] = p3; x[3] = p4;
        reset_tangent();
        growth = 0.0;
        released = 1'b0;
        t_release = 0.0;
        q_min = 1e9; q_max = -1e9;
        mean_tanh = 0.0;
        valid_samples = 0;
        sample_count = 0;
        first_valid = -1;
        trim_done = -1;
        first_trial = -1;
        trim_seen = 1'b0;
        for (int i = 0; i < 4; i++) ones[i] = 0;
        $display("model: a1=%g a2=%g b1=%g b2=%g b3=%g eps=%g,%g,%g,%g rate=%g,%g,%g,%g phase=%g,%g,%g,%g",
                 a1, a2, b1, b2, b3, eps[0], eps[1], eps[2], eps[3], rate[0], rate[1], rate[2], rate[3],
                 phase[0], phase[1], phase[2], phase[3]);
        $display("model: phase_x1=%g phase_x2=%g zero_out=%g mixer_offset=%g k=%g lsb=%g trim_lsb=%g noise=%g,%g,%g,%g",
                 phase_x1, phase_x2, zero_out, mixer_offset, k_force, lsb, trim_lsb,
                 noise[0], noise[1], noise[2], noise[3]);
        $display("model: x_th=%g refs=%g,%g,%g,%g p1=%g m_sel=%0d seed=%0d samples=%0d hold=%0d",
                 x_th, x1_ref, x2_ref, x3_ref, x4_ref, p1, m_sel, seed, samples, hold);

        // reset two samples, then run by count
        repeat (2) begin #5 clk = 1'b1; #5 clk = 1'b0; end
        rst_n = 1'b1;
        for (int n = 0; n < samples; n++) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            if (stop_after_valid > 0 && valid_samples >= stop_after_valid) break;
        end
        $fclose(bits_fd);
        if (white_fd != 0) $fclose(white_fd);
        $fclose(trace_fd);
        $display("q_min = %.6f", q_min);
        $display("q_max = %.6f", q_max);
        $display("mean_tanh = %.6f", valid_samples > 0 ? mean_tanh / valid_samples : 0.0);
        $display("valid_samples = %0d", valid_samples);
        $display("trim_done = %0d", trim_done);
        $display("first_trial = %0d", first_trial);
        $display("first_valid = %0d", first_valid);
        for (int i = 0; i < 4; i++)
            $display("ones%0d = %0d", i + 1, ones[i]);
        $finish;
    end

    // integrate one sample period with the codes and presets that the logic holds now
    always @(posedge clk) begin
        if (!rst_n) begin
            q1 <= 1'b0; q2 <= 1'b0; q3 <= 1'b0; q4 <= 1'b0; q5 <= 1'b0;
        end else begin
            sample_count = sample_count + 1;
            if (sample_count == k_step_at) k_force = k_force + k_step;
            if (valid && first_valid < 0) first_valid = sample_count;
            if (trim_done < 0 && trim_seen && !trim_phase) trim_done = sample_count;
            if (first_trial < 0 && trim_done > 0 && !preset) first_trial = sample_count;
            trim_seen = trim_seen || trim_phase;
            drive = k_force;
            if (hold != 0)
                drive += (sign ? 1.0 : -1.0) * real'(code) * lsb + (trim_sign ? 1.0 : -1.0) * real'(trim) * trim_lsb;
            growth = 0.0;

            if ((hold != 0 || !released) && preset) begin
                preset_states();
                if (preset4) x[3] = p4;
                else for (int i = 0; i < STEPS; i++) rk4(drive, 1'b1);
                reset_tangent();
                released = 1'b0;
            end else begin
                if (!released) begin
                    released = 1'b1;
                    t_release = $realtime;
                end
                for (int i = 0; i < STEPS; i++) rk4(drive, 1'b0);
                growth = renormalise();
                if (kick_t >= 0.0 && ($realtime - t_release) == kick_t) x[0] = x[0] + kick;
            end

            stream[0] = x[0] > x1_ref;
            stream[1] = x[1] > x2_ref;
            stream[2] = x[2] > x3_ref;
            stream[3] = x[3] > x4_ref + cmp4_offset;
            q_now = q_of(x);
            if ((hold != 0) ? valid : released) begin
                if (q_now < q_min) q_min = q_now;
                if (q_now > q_max) q_max = q_now;
                mean_tanh += $tanh(b2 * x[0] - b3);
                valid_samples = valid_samples + 1;
                for (int i = 0; i < 4; i++) if (stream[i]) ones[i] = ones[i] + 1;
                $fwrite(bits_fd, "%0d%0d%0d%0d\n", stream[0], stream[1], stream[2], stream[3]);
                if (white_fd != 0) $fwrite(white_fd, "%0d%0d%0d%0d\n", dout[20], dout[21], dout[22], dout[23]);
            end
            $fwrite(trace_fd, "%0d %.6f %.6f %.6f %.6f %.6f %0d %0d %0d %0d %0d %0d %0d %0d %.6f\n", $time / 10,
                    x[0], x[1], x[2], x[3], q_now, sign, code, preset, valid, trim_sign, trim, preset4,
                    trim_phase, growth);

            q1 <= stream[0];
            q2 <= stream[1];
            q3 <= stream[2];
            q4 <= stream[3];
            q5 <= x[0] > x_th;
        end
    end

endmodule
