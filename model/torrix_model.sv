// Torrix real-number model
`timescale 1ns / 1ns
module torrix_model;

    // coefficients and run settings, each overridable by a plusarg of the same name
    real a1 = 1.0, a2 = 0.52, b1 = 2.0, b2 = 2.5, b3 = 0.55;
    real eps[4] = '{0.0, 0.0, 0.0, 0.0};     // leak of each integrator, 1/A0
    real offset[4] = '{0.0, 0.0, 0.0, 0.0};  // input offset of each integrator, as a rate
    real noise[4] = '{0.0, 0.0, 0.0, 0.0};   // rms state noise per 10 units
    real mixer_offset = 0.0;    // x2 offset at the mixer input
    real zero_out = 0.0;        // untrimmed zero-input output of the multiplier
    real k_force = 0.0;         // static forcing K into the x4 rate
    real k_step = 0.0;          // step added to K at k_step_at
    int  k_step_at = -1;        // sample of the K step, counted from the reset release
    real x_th = 0.45;           // CMP5 threshold
    real x4_ref = 0.045;        // CMP4 stream reference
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
    string bits_file = "bits.txt";
    string trace_file = "trace.txt";

    localparam real H = 0.05;    // RK4 step in units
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

    assign din = {2'd2, q3, q2, q1, bypass_trim_sign != 0, 6'(bypass_trim), q4, 8'(bypass_frac), 8'(bypass_code),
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
    function automatic void rates(input real s[4], input real drive, output real d[4]);
        d[0] = s[1] - eps[0] * s[0] + offset[0];
        d[1] = s[2] - eps[1] * s[1] + offset[1];
        d[2] = s[3] - eps[2] * s[2] + offset[2];
        d[3] = -a1 * s[2] - a2 * s[3] + b1 * (s[1] + mixer_offset) * $tanh(b2 * s[0] - b3)
               + zero_out + drive + offset[3] - eps[3] * s[3];
    endfunction

    // linearised equations for the tangent vector
    function automatic void tangent(input real s[4], input real w[4], output real d[4]);
        real t;
        t = $tanh(b2 * s[0] - b3);
        d[0] = w[1] - eps[0] * w[0];
        d[1] = w[2] - eps[1] * w[1];
        d[2] = w[3] - eps[2] * w[2];
        d[3] = b1 * b2 * (s[1] + mixer_offset) * (1.0 - t * t) * w[0] + b1 * t * w[1]
               - a1 * w[2] - (a2 + eps[3]) * w[3];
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
        tangent(x, v, l1);
        for (int i = 0; i < 4; i++) begin
            s[i] = (i < first) ? x[i] : x[i] + 0.5 * H * k1[i];
            w[i] = v[i] + 0.5 * H * l1[i];
        end
        rates(s, drive, k2);
        tangent(s, w, l2);
        for (int i = 0; i < 4; i++) begin
            s[i] = (i < first) ? x[i] : x[i] + 0.5 * H * k2[i];
            w[i] = v[i] + 0.5 * H * l2[i];
        end
        rates(s, drive, k3);
        tangent(s, w, l3);
        for (int i = 0; i < 4; i++) begin
            s[i] = (i < first) ? x[i] : x[i] + H * k3[i];
            w[i] = v[i] + H * l3[i];
        end
        rates(s, drive, k4);
        tangent(s, w, l4);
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

    // read settings
    function automatic void settings();
        real value;
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("b1=%f", b1));
        void'($value$plusargs("b2=%f", b2));
        void'($value$plusargs("b3=%f", b3));
        if ($value$plusargs("eps=%f", value)) for (int i = 0; i < 4; i++) eps[i] = value;
        void'($value$plusargs("eps1=%f", eps[0]));
        void'($value$plusargs("eps2=%f", eps[1]));
        void'($value$plusargs("eps3=%f", eps[2]));
        void'($value$plusargs("eps4=%f", eps[3]));
        void'($value$plusargs("offset1=%f", offset[0]));
        void'($value$plusargs("offset2=%f", offset[1]));
        void'($value$plusargs("offset3=%f", offset[2]));
        void'($value$plusargs("offset4=%f", offset[3]));
        if ($value$plusargs("noise=%f", value)) for (int i = 0; i < 4; i++) noise[i] = value;
        void'($value$plusargs("noise1=%f", noise[0]));
        void'($value$plusargs("noise2=%f", noise[1]));
        void'($value$plusargs("noise3=%f", noise[2]));
        void'($value$plusargs("noise4=%f", noise[3]));
        void'($value$plusargs("mixer_offset=%f", mixer_offset));
        void'($value$plusargs("zero_out=%f", zero_out));
        void'($value$plusargs("k=%f", k_force));
        void'($value$plusargs("k_step=%f", k_step));
        void'($value$plusargs("k_step_at=%d", k_step_at));
        void'($value$plusargs("x_th=%f", x_th));
        void'($value$plusargs("x4_ref=%f", x4_ref));
        void'($value$plusargs("cmp4_offset=%f", cmp4_offset));
        void'($value$plusargs("p1=%f", p1));
        void'($value$plusargs("p2=%f", p2));
        void'($value$plusargs("p3=%f", p3));
        void'($value$plusargs("p4=%f", p4));
        void'($value$plusargs("lsb=%f", lsb));
        void'($value$plusargs("trim_lsb=%f", trim_lsb));
        void'($value$plusargs("sat=%f", sat));
        void'($value$plusargs("kick=%f", kick));
        void'($value$plusargs("kick_t=%f", kick_t));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("hold=%d", hold));
        void'($value$plusargs("bypass=%d", bypass));
        void'($value$plusargs("bypass_sign=%d", bypass_sign));
        void'($value$plusargs("bypass_code=%d", bypass_code));
        void'($value$plusargs("bypass_frac=%d", bypass_frac));
        void'($value$plusargs("bypass_trim_sign=%d", bypass_trim_sign));
        void'($value$plusargs("bypass_trim=%d", bypass_trim));
        void'($value$plusargs("bits=%s", bits_file));
        void'($value$plusargs("trace=%s", trace_file));
        if ($value$plusargs("jacobian=%f", jacobian_x1)) jacobian = 1;
    endfunction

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

    int bits_fd, trace_fd;
    int ones[4];
    int valid_samples;
    int trim_done, first_trial;
    bit trim_seen;
    real q_min, q_max, q_now, drive, mean_tanh;

    initial begin
        settings();
        if (jacobian != 0) begin
            print_jacobian();
            $finish;
        end
        rng_state = 64'h9E3779B97F4A7C15 ^ 64'(seed);
        repeat (8) void'(uniform());
        bits_fd = $fopen(bits_file, "w");
        trace_fd = $fopen(trace_file, "w");
        if (bits_fd == 0 || trace_fd == 0) $fatal(1, "cannot open output files");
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
        $display("model: a1=%g a2=%g b1=%g b2=%g b3=%g eps=%g,%g,%g,%g k=%g zero_out=%g mixer_offset=%g x_th=%g noise=%g seed=%0d samples=%0d hold=%0d",
                 a1, a2, b1, b2, b3, eps[0], eps[1], eps[2], eps[3], k_force, zero_out, mixer_offset,
                 x_th, noise[0], seed, samples, hold);

        // reset two samples, then run by count
        repeat (2) begin #5 clk = 1'b1; #5 clk = 1'b0; end
        rst_n = 1'b1;
        for (int n = 0; n < samples; n++) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
        $fclose(bits_fd);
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

            q_now = q_of(x);
            if ((hold != 0) ? valid : released) begin
                if (q_now < q_min) q_min = q_now;
                if (q_now > q_max) q_max = q_now;
                mean_tanh += $tanh(b2 * x[0] - b3);
                valid_samples = valid_samples + 1;
                for (int i = 0; i < 4; i++) if (x[i] > 0.0) ones[i] = ones[i] + 1;
                $fwrite(bits_fd, "%0d%0d%0d%0d\n", x[0] > 0.0, x[1] > 0.0, x[2] > 0.0, x[3] > 0.0);
            end
            $fwrite(trace_fd, "%0d %.6f %.6f %.6f %.6f %.6f %0d %0d %0d %0d %0d %0d %0d %0d %.6f\n", $time / 10,
                    x[0], x[1], x[2], x[3], q_now, sign, code, preset, valid, trim_sign, trim, preset4,
                    trim_phase, growth);

            q1 <= x[0] > 0.0;
            q2 <= x[1] > 0.0;
            q3 <= x[2] > 0.0;
            q4 <= x[3] > x4_ref + cmp4_offset;
            q5 <= x[0] > x_th;
        end
    end

endmodule
