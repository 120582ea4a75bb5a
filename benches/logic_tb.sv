// Torrix logic testbench
`timescale 1ns / 1ps
module logic_tb;

    localparam int MAX_BITS   = 40000;
    localparam int PRESET_LEN = 8;
    localparam int CODE_SPAN  = 100;     // tracking samples over which the fine code stays on its bypass value

    // model raw streams, one word per sample, bit 3 is x1
    logic [3:0] stream [MAX_BITS];
    int stream_length = 0;
    int next_bit = 0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp5 = 1'b0;
    logic bypass = 1'b0;
    logic bypass_sign = 1'b1;
    logic [7:0] bypass_code = 8'd0;
    logic [7:0] bypass_frac = 8'd0;
    logic [5:0] bypass_trim = 6'd0;
    logic bypass_trim_sign = 1'b1;
    logic [1:0] m_sel = 2'd0;
    logic [3:0] raw = 4'd0;              // x4, x3, x2, x1
    logic [33:0] din;
    logic [23:0] dout;

    assign din = {m_sel, raw[2:0], bypass_trim_sign, bypass_trim, raw[3], bypass_frac, bypass_code,
                  bypass_sign, bypass, cmp5, rst_n, clk};

    torrix_logic dut (.din(din), .dout(dout));

    wire [7:0] code       = dout[7:0];
    wire       sign       = dout[8];
    wire       preset     = dout[9];
    wire       valid      = dout[10];
    wire [5:0] trim       = dout[16:11];
    wire       trim_sign  = dout[17];
    wire       preset4    = dout[18];
    wire       trim_phase = dout[19];
    wire [3:0] white      = dout[23:20];

    always #50 clk = ~clk;

    int failures = 0;
    int checks = 0;
    int failures_shown = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures_shown < 20) begin
                failures_shown++;
                $display("FAIL at %0d ns: %s", $time, what);
            end
        end
    endtask

    // reference post-processor, y[k] = b[k] xor y[k-m] counted from the last reset
    logic [3:0] expected [MAX_BITS];
    int k = 0;

    function automatic int register_length(input logic [1:0] select);
        case (select)
            2'd0:    return 2;
            2'd1:    return 6;
            default: return 8;
        endcase
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k = 0;
        end else begin
            int m;
            m = register_length(m_sel);
            expected[k] = raw ^ ((k >= m) ? expected[k - m] : 4'd0);
            k = k + 1;
        end
    end

    // compare on every falling edge, then drive the next sample
    bit streaming = 1'b0;

    always @(negedge clk) begin
        check(!$isunknown(dout), $sformatf("every output known (dout %b)", dout));
        if (!rst_n) begin
            check(white === 4'd0, $sformatf("streams cleared in reset (%b)", white));
            check(preset === 1'b1 && preset4 === 1'b1 && valid === 1'b0, "presets and no valid in reset");
        end else if (k > 0) begin
            check(white === expected[k - 1],
                  $sformatf("m = %0d, sample %0d: y %b, expected %b", register_length(m_sel), k - 1, white,
                            expected[k - 1]));
        end else begin
            check(white === 4'd0, "streams cleared until the first sample");
        end
        if (streaming) begin
            if (next_bit >= stream_length) $fatal(1, "model stream exhausted at sample %0d", next_bit);
            raw = {stream[next_bit][0], stream[next_bit][1], stream[next_bit][2], stream[next_bit][3]};
            next_bit++;
        end
    end

    task automatic reset_dut(input int cycles);
        @(negedge clk);
        #20 rst_n = 1'b0;
        repeat (cycles) @(negedge clk);
        #1 rst_n = 1'b1;
    endtask

    // bypass codes in signed LSB
    function automatic int fine_value();
        return sign ? int'(code) : -int'(code);
    endfunction

    function automatic int trim_value();
        return trim_sign ? int'(trim) : -int'(trim);
    endfunction

    task automatic run_stream(input int samples);
        repeat (samples) @(posedge clk);
    endtask

    string bits_file;
    int fd, samples, released_at, tracked;
    logic [3:0] word;
    bit seen_valid;

    initial begin
        // load the model's raw bits
        if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "no +bits=FILE");
        if (!$value$plusargs("samples=%d", samples)) samples = 3000;
        fd = $fopen(bits_file, "r");
        if (fd == 0) $fatal(1, "cannot open %s", bits_file);
        while (stream_length < MAX_BITS && $fscanf(fd, "%b\n", word) == 1) begin
            if ($isunknown(word)) $fatal(1, "unreadable line %0d in %s", stream_length + 1, bits_file);
            stream[stream_length] = word;
            stream_length++;
        end
        $fclose(fd);
        $display("bits_read = %0d", stream_length);
        if (stream_length < 6 * samples + 20) $fatal(1, "need %0d samples, %s holds %0d", 6 * samples + 20, bits_file,
                                                stream_length);

        // m = 2 from reset, with the hold searching
        $display("phase: m = 2 after reset");
        m_sel = 2'd0;
        streaming = 1'b1;
        reset_dut(3);
        run_stream(samples);

        // m = 6 by a pin change in the running stream
        $display("phase: m = 6 by a pin change");
        @(negedge clk);
        #10 m_sel = 2'd1;
        run_stream(samples);

        // m = 8 after reset, with bypass codes
        $display("phase: m = 8 after reset, bypass");
        bypass = 1'b1;
        bypass_sign = 1'b0;
        bypass_code = 8'd37;
        bypass_frac = 8'd0;
        bypass_trim = 6'd21;
        bypass_trim_sign = 1'b0;
        cmp5 = 1'b0;
        m_sel = 2'd2;
        reset_dut(2);
        released_at = k;
        tracked = 0;
        seen_valid = 1'b0;
        repeat (samples) begin
            @(negedge clk);
            #1;
            check(trim_phase === 1'b0, "no trim reading under bypass");
            check(preset4 === preset, "both presets released together under bypass");
            check(preset === (k - released_at < PRESET_LEN),
                  $sformatf("bypass preset for %0d samples (sample %0d, preset %b)", PRESET_LEN, k - released_at, preset));
            check(trim_value() == -21, $sformatf("bypass trim -21 on the DAC (%0d)", trim_value()));
            if (k - released_at >= 2 && tracked < CODE_SPAN) begin
                check(fine_value() >= -38 && fine_value() <= -37,
                      $sformatf("bypass fine code -37 on the DAC (%0d)", fine_value()));
            end
            if (!preset) tracked++;
            if (valid) seen_valid = 1'b1;
            if (seen_valid) check(valid === 1'b1, "valid holds without exceedances");
        end
        check(seen_valid, "valid rises under bypass");

        // m = 8 again from select 3, with an asynchronous reset between clock edges
        $display("phase: m = 8 (select 3) after a reset between edges");
        bypass = 1'b0;
        m_sel = 2'd3;
        @(posedge clk);
        #30 rst_n = 1'b0;
        #1 check(white === 4'd0 && preset === 1'b1, "reset clears at once");
        repeat (2) @(negedge clk);
        #1 rst_n = 1'b1;
        run_stream(samples);

        // m = 6 after reset, then m = 2 and m = 8 by pin changes
        $display("phase: m = 6 after reset, then pin changes to 2 and 8");
        m_sel = 2'd1;
        reset_dut(1);
        run_stream(samples);
        @(negedge clk);
        #10 m_sel = 2'd0;
        run_stream(samples / 2);
        @(negedge clk);
        #10 m_sel = 2'd2;
        run_stream(samples / 2);

        @(negedge clk);
        streaming = 1'b0;
        #1;
        $display("samples_used = %0d", next_bit);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
