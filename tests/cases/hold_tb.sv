// Torrix hold controller bench
`timescale 1ns / 1ns
module hold_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cmp = 1'b0;
    logic bypass = 1'b0;
    logic bypass_sign = 1'b1;
    logic [7:0] bypass_code = 8'd0;
    logic [7:0] bypass_frac = 8'd0;
    logic [7:0] code;
    logic sign, preset, valid;
    int failures = 0;

    torrix_hold dut (.*);

    always #50 clk = ~clk;

    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL: %s (code=%0d sign=%0d preset=%0d valid=%0d)", what, code, sign, preset, valid);
        end else begin
            $display("ok: %s", what);
        end
    endtask

    function automatic int signed_code();
        return sign ? int'(code) : -int'(code);
    endfunction

    real total;
    int first_code, later_code;

    initial begin
        // reset state
        #1 rst_n = 1'b0;
        #1;
        expect_true(preset === 1'b1 && valid === 1'b0, "preset and no valid in reset");
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // search starts at the most negative code and steps up on escapes
        cmp = 1'b1;
        repeat (30) @(posedge clk);
        #1 first_code = signed_code();
        expect_true(first_code == -255, "search starts at -255");
        repeat (13) @(posedge clk);
        #1 later_code = signed_code();
        expect_true(later_code == -247, "one escape steps the code up by 8");
        expect_true(valid === 1'b0, "no valid during the search");

        // bypass with a fractional code, no exceedances
        rst_n = 1'b0;
        bypass = 1'b1;
        bypass_sign = 1'b1;
        bypass_code = 8'd10;
        bypass_frac = 8'd64;
        cmp = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        repeat (40) @(posedge clk);
        #1 expect_true(valid === 1'b1 && preset === 1'b0, "bypass skips the search");
        total = 0.0;
        repeat (256) begin
            @(posedge clk);
            #1 total += signed_code();
        end
        // 10.25 LSB less the proportional miss term of 1/32 LSB and the slow integral drift
        expect_true(total / 256.0 > 10.0 && total / 256.0 < 10.3, $sformatf("sigma-delta mean %.3f", total / 256.0));

        // a run of 16 exceedances during tracking restarts the search
        cmp = 1'b1;
        repeat (15) @(posedge clk);
        #1 expect_true(valid === 1'b1, "15 exceedances keep valid");
        @(posedge clk);
        #1 expect_true(valid === 1'b0 && preset === 1'b1, "16 exceedances drop valid and preset");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
