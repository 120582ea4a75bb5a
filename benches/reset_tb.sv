// Torrix logic reset test
`timescale 1ns / 1ps
module reset_tb;

    localparam int RESET_CLOCKS   = 4;
    localparam int RELEASE_CLOCKS = 200;

    // every input starts unknown, as at power-up
    logic [33:0] din = 'x;
    logic [23:0] dout;

    torrix_logic dut (.din(din), .dout(dout));

    logic [23:0] ever_unknown = '0;
    int checks = 0;
    int reports = 0;

    task automatic check_outputs(input string when);
        checks++;
        if ($isunknown(dout)) begin
            for (int i = 0; i < 24; i++) if ($isunknown(dout[i])) ever_unknown[i] = 1'b1;
            if (reports < 20) begin
                reports++;
                $display("UNKNOWN at %0d ns, %s: dout = %b", $time, when, dout);
            end
        end
    endtask

    // Drive inputs between clock edges, and check just before the next edge
    task automatic clock_once(input string when);
        #50 din[0] = 1'b1;
        #40 check_outputs(when);
        #10 din[0] = 1'b0;
    endtask

    // Known values for every input but the clock and rst_n
    function automatic logic [33:0] pattern(input int setting);
        logic [33:0] value;
        value = 34'(64'h2_5A3C_96E1 * (setting + 1) ^ (64'h1_F0F0_3C3C >> setting));
        value[0] = 1'b0;
        value[1] = 1'b0;
        value[3] = setting[0];            // bypass on odd settings
        value[33:32] = 2'(setting);       // every register length
        return value;
    endfunction

    // Stream inputs move every clock after release
    function automatic logic [33:0] step_inputs(input logic [33:0] value, input int n);
        value[2] = n[2] ^ n[0];
        value[21] = n[1];
        value[31:29] = 3'(n * 5);
        return value;
    endfunction

    int n;

    initial begin
        #10;
        for (int setting = 0; setting < 4; setting++) begin
            $display("setting %0d: bypass %0d, m_sel %0d", setting, setting % 2, setting);

            // Assert rst_n with every input known, the clock held low
            din = pattern(setting);
            #10 check_outputs($sformatf("setting %0d, in reset before any clock", setting));

            // Clock in reset
            repeat (RESET_CLOCKS) clock_once($sformatf("setting %0d, clocked in reset", setting));

            // Release and run
            #20 din[1] = 1'b1;
            #10 check_outputs($sformatf("setting %0d, at release", setting));
            for (n = 0; n < RELEASE_CLOCKS; n++) begin
                clock_once($sformatf("setting %0d, clock %0d after release", setting, n + 1));
                din = step_inputs(din, n);
            end

            // Leave rst_n high, then assert it again at the next setting
            #20;
        end

        $display("checks = %0d", checks);
        $display("unknown output bits %b", ever_unknown);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
