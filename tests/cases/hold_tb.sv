// Torrix hold controller bench
`timescale 1ns / 1ns
module hold_tb;

    localparam real LSB      = 7.34e-5;
    localparam real TRIM_LSB = 0.0112;
    localparam real EDGE     = -0.00166;   // low escape edge of the forcing at eps = 0.012
    localparam real TOP      = -0.00122;   // top of the chaotic window

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic q5 = 1'b0;
    logic q4 = 1'b0;
    logic bypass = 1'b0;
    logic bypass_sign = 1'b1;
    logic [7:0] bypass_code = 8'd0;
    logic [7:0] bypass_frac = 8'd0;
    logic bypass_trim_sign = 1'b1;
    logic [5:0] bypass_trim = 6'd0;
    logic [33:0] din;
    logic [23:0] dout;
    logic [7:0] code;
    logic [5:0] trim;
    logic sign, preset, valid, trim_sign, preset4, trim_phase;
    int failures = 0;

    assign din = {2'b10, 3'b000, bypass_trim_sign, bypass_trim, q4, bypass_frac, bypass_code, bypass_sign, bypass,
                  q5, rst_n, clk};
    assign code       = dout[7:0];
    assign sign       = dout[8];
    assign preset     = dout[9];
    assign valid      = dout[10];
    assign trim       = dout[16:11];
    assign trim_sign  = dout[17];
    assign preset4    = dout[18];
    assign trim_phase = dout[19];

    torrix_logic dut (.din(din), .dout(dout));

    always #50 clk = ~clk;

    // plant: static forcing, escapes below the edge, exceedances forced by the bench
    real k_plant = 0.0;
    int  released = 0;
    int  hit_period = 0;       // one exceedance every hit_period samples, none at 0
    bit  stuck = 1'b0;         // CMP5 held high
    bit  plant_on = 1'b0;

    function automatic int fine_code();
        return sign ? int'(code) : -int'(code);
    endfunction

    function automatic int trim_code();
        return trim_sign ? int'(trim) : -int'(trim);
    endfunction

    function automatic real forcing();
        return k_plant + real'(trim_code()) * TRIM_LSB + real'(fine_code()) * LSB;
    endfunction

    always @(negedge clk) begin
        if (!plant_on) begin
            released = 0;
        end else begin
            q4 <= trim_phase && !preset4 && forcing() > 0.0;
            if (preset) begin
                released = 0;
                q5 <= stuck;
            end else begin
                released++;
                if (stuck) q5 <= 1'b1;
                else if (forcing() < EDGE) q5 <= released > 4;
                else q5 <= hit_period > 0 && (released % hit_period == 0);
            end
        end
    end

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL: %s (code %0d, trim %0d, preset %0d, preset4 %0d, trim_phase %0d, valid %0d)",
                     what, fine_code(), trim_code(), preset, preset4, trim_phase, valid);
        end else begin
            $display("ok: %s", what);
        end
    endtask

    task automatic reset_dut();
        rst_n = 1'b0;
        #1;
        check(preset === 1'b1 && preset4 === 1'b1 && valid === 1'b0, "presets and no valid in reset");
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
    endtask

    int samples, trials, found, last_code, new_code, presets_seen;
    bit phase_seen, split_release;

    initial begin
        // start-up search on a plant with K = +0.3
        $display("phase: reset and trim reading, K = +0.3");
        k_plant = 0.3;
        hit_period = 25;
        plant_on = 1'b1;
        reset_dut();
        samples = 0;
        while (!(trim_phase && !preset4) && samples < 100) begin
            @(posedge clk);
            #1 samples++;
        end
        check(samples == 8, $sformatf("preset lasts 8 samples before INT4 is released (%0d)", samples));
        check(preset === 1'b1, "INT1 to INT3 held during the trim reading");
        while (trim_phase && samples < 400) begin
            @(posedge clk);
            #1 samples++;
        end
        $display("trim reading done after %0d samples, trim code %0d", samples, trim_code());
        check(k_plant + trim_code() * TRIM_LSB <= TRIM_LSB / 2 + LSB &&
              k_plant + trim_code() * TRIM_LSB >= -TRIM_LSB / 2 - LSB, "trim cancels K within half a step");
        @(posedge clk);
        #1;

        // fine sweep from the bottom of the range
        $display("phase: fine sweep");
        check(fine_code() == -255, $sformatf("sweep starts at -255 (%0d)", fine_code()));
        trials = 0;
        last_code = fine_code();
        while (!valid && samples < 4000) begin
            @(posedge clk);
            #1;
            samples++;
            if (preset && fine_code() != last_code) begin
                if (fine_code() != last_code + 4) check(1'b0, $sformatf("an escape steps the code up by 4 (%0d to %0d)", last_code, fine_code()));
                trials++;
                last_code = fine_code();
            end
        end
        found = fine_code();
        $display("valid after %0d samples and %0d escaped trials, fine code %0d, forcing %.6f",
                 samples, trials, found, forcing());
        check(trials > 0, "every escape stepped the code up by 4");
        check(valid === 1'b1, "valid rises after the sweep");
        check(forcing() >= EDGE && forcing() <= EDGE + 6.5 * LSB, "tracking starts just above the edge");

        // tracking raises the code above the set point and lowers it below
        $display("phase: tracking");
        hit_period = 5;
        last_code = found;
        repeat (400) @(posedge clk);
        #1 new_code = fine_code();
        check(new_code > last_code, $sformatf("exceedances at 1/5 raise the code (%0d to %0d)", last_code, new_code));
        hit_period = 0;
        last_code = new_code;
        repeat (1200) @(posedge clk);
        #1 new_code = fine_code();
        check(new_code < last_code, $sformatf("no exceedances lower the code (%0d to %0d)", last_code, new_code));
        check(valid === 1'b1, "valid holds while tracking");

        // restart on 16 consecutive exceedances
        $display("phase: restart");
        @(posedge clk);
        #1 stuck = 1'b1;
        repeat (15) @(posedge clk);
        #1 check(valid === 1'b1, "15 exceedances keep valid");
        @(posedge clk);
        #1 check(valid === 1'b0 && preset === 1'b1 && preset4 === 1'b1, "16 exceedances drop valid and preset");
        stuck = 1'b0;
        samples = 0;
        phase_seen = 1'b0;
        while (!valid && samples < 4000) begin
            @(posedge clk);
            #1 samples++;
            if (trim_phase) phase_seen = 1'b1;
        end
        check(phase_seen, "the restart reads the trim again");
        check(valid === 1'b1, $sformatf("valid returns %0d samples after the restart", samples));

        // bypass: both presets for 8 samples, released together with the codes on the DACs
        $display("phase: bypass");
        @(negedge clk);
        bypass = 1'b1;
        bypass_sign = 1'b1;
        bypass_code = 8'd10;
        bypass_frac = 8'd64;
        bypass_trim_sign = 1'b0;
        bypass_trim = 6'd27;
        k_plant = 27 * TRIM_LSB - 10.25 * LSB - 0.0014;
        hit_period = 25;
        reset_dut();
        samples = 0;
        phase_seen = 1'b0;
        split_release = 1'b0;
        while (preset && samples < 100) begin
            @(posedge clk);
            #1;
            samples++;
            if (trim_phase) phase_seen = 1'b1;
            if (preset !== preset4) split_release = 1'b1;
        end
        check(samples == 8, $sformatf("bypass preset lasts 8 samples (%0d)", samples));
        check(!phase_seen, "no trim phase under bypass");
        check(!split_release && preset4 === 1'b0, "both presets drop together");
        check(trim_code() == -27, $sformatf("bypass trim on the DAC at release (%0d)", trim_code()));
        check(fine_code() == 10 || fine_code() == 11, $sformatf("bypass fine code at release (%0d)", fine_code()));
        repeat (12) @(posedge clk);
        #1 check(valid === 1'b1 && preset === 1'b0, "valid without a search");
        presets_seen = 0;
        repeat (256) begin
            @(posedge clk);
            #1 if (preset || trim_phase) presets_seen++;
        end
        check(presets_seen == 0, "no preset while tracking from the bypass code");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
