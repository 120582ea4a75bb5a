// Torrix amplitude hold
module torrix_hold #(
    parameter int FRAC        = 8,     // fractional code bits, applied by sigma-delta
    parameter int PRESET_LEN  = 20,    // samples of preset after reset
    parameter int TRIAL_PRE   = 5,     // samples of preset before each trial
    parameter int ESC_SEARCH  = 8,     // consecutive CMP5 ones that mark an escape in a trial
    parameter int ESC_TRACK   = 16,    // consecutive CMP5 ones that restart the search
    parameter int VALID_DELAY = 10,    // samples from the final release to valid
    // search stages: trial length in samples and step in 2^-FRAC LSB
    parameter int TRIAL0 = 20,  parameter int STEP0 = 8 << 8,
    parameter int TRIAL1 = 100, parameter int STEP1 = 1 << 8,
    parameter int TRIAL2 = 300, parameter int STEP2 = 1 << 4,
    // added to the search result, 1/4 LSB
    // The last trial accepts a code that lets Q settle near -0.133 without an escape, so the sweep
    // stops below the band; 1/8 LSB left the tracking to start there, and 1/2 LSB overshoots at eps = 0.
    parameter int SEARCH_BIAS = 1 << 6,
    // tracking gains in 2^-16 LSB for an exceedance, the miss gain is 1/31 of it
    parameter int KP_HIT = 31 * 1024,
    parameter int KI_HIT = 31 * 20
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            cmp,
    input  logic            bypass,
    input  logic            bypass_sign,
    input  logic [7:0]      bypass_code,
    input  logic [FRAC-1:0] bypass_frac,
    output logic [7:0]      code,
    output logic            sign,
    output logic            preset,
    output logic            valid
);

    localparam int W    = 26;                       // accumulator width, 2^-16 LSB units
    localparam int FULL = 255 << 16;
    localparam logic signed [W-1:0] KP_UP   = W'(KP_HIT);
    localparam logic signed [W-1:0] KP_DOWN = W'(KP_HIT / 31);
    localparam logic signed [W-1:0] KI_UP   = W'(KI_HIT);
    localparam logic signed [W-1:0] KI_DOWN = W'(KI_HIT / 31);

    typedef enum logic [2:0] {S_PRESET, S_TRIAL_PRE, S_TRIAL, S_FINAL_PRE, S_TRACK} state_t;

    state_t            state;
    logic [1:0]        stage;
    logic [15:0]       count;
    logic [4:0]        run;
    logic signed [W-1:0] accum;
    logic signed [W-1:0] search_value;
    logic [FRAC-1:0]   residue;

    // bypass value in 2^-16 LSB
    logic signed [W-1:0] bypass_value;
    always_comb begin
        bypass_value = $signed(W'({bypass_code, bypass_frac})) <<< (16 - FRAC);
        if (!bypass_sign) bypass_value = -bypass_value;
    end

    // stage tables
    function automatic int trial_len(input logic [1:0] s);
        case (s)
            2'd0:    return TRIAL0;
            2'd1:    return TRIAL1;
            default: return TRIAL2;
        endcase
    endfunction

    function automatic logic signed [W-1:0] step_of(input logic [1:0] s);
        case (s)
            2'd0:    return W'(STEP0) <<< (16 - FRAC);
            2'd1:    return W'(STEP1) <<< (16 - FRAC);
            default: return W'(STEP2) <<< (16 - FRAC);
        endcase
    endfunction

    function automatic logic signed [W-1:0] clip(input logic signed [W-1:0] v);
        if (v > W'(FULL))  return W'(FULL);
        if (v < -W'(FULL)) return -W'(FULL);
        return v;
    endfunction

    // run of consecutive exceedances
    wire [4:0] run_next = cmp ? (run == 5'd31 ? run : run + 5'd1) : 5'd0;

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= S_PRESET;
            stage        <= 2'd0;
            count        <= '0;
            run          <= '0;
            accum        <= '0;
            search_value <= -W'(FULL);
        end else begin
            run <= (state == S_TRIAL || state == S_TRACK) ? run_next : 5'd0;
            case (state)
                S_PRESET: begin
                    count <= count + 16'd1;
                    if (count == 16'(PRESET_LEN - 1)) begin
                        count <= '0;
                        if (bypass) begin
                            accum <= bypass_value;
                            state <= S_FINAL_PRE;
                        end else begin
                            stage        <= 2'd0;
                            search_value <= -W'(FULL);
                            accum        <= -W'(FULL);
                            state        <= S_TRIAL_PRE;
                        end
                    end
                end

                S_TRIAL_PRE: begin
                    count <= count + 16'd1;
                    if (count == 16'(TRIAL_PRE - 1)) begin
                        count <= '0;
                        state <= S_TRIAL;
                    end
                end

                // An escape ends the trial at once and steps the code up; a full trial without
                // one ends the stage, and the next stage restarts one coarse step lower.
                S_TRIAL: begin
                    count <= count + 16'd1;
                    if (run_next >= 5'(ESC_SEARCH)) begin
                        count <= '0;
                        state <= S_TRIAL_PRE;
                        if (search_value >= W'(FULL)) begin
                            stage        <= 2'd0;
                            search_value <= -W'(FULL);
                            accum        <= -W'(FULL);
                        end else begin
                            search_value <= clip(search_value + step_of(stage));
                            accum        <= clip(search_value + step_of(stage));
                        end
                    end else if (count == 16'(trial_len(stage) - 1)) begin
                        count <= '0;
                        if (stage == 2'd2) begin
                            accum <= clip(search_value + (W'(SEARCH_BIAS) <<< (16 - FRAC)));
                            state <= S_FINAL_PRE;
                        end else begin
                            stage        <= stage + 2'd1;
                            search_value <= clip(search_value - step_of(stage));
                            accum        <= clip(search_value - step_of(stage));
                            state        <= S_TRIAL_PRE;
                        end
                    end
                end

                S_FINAL_PRE: begin
                    count <= count + 16'd1;
                    if (count == 16'(TRIAL_PRE - 1)) begin
                        count <= '0;
                        state <= S_TRACK;
                    end
                end

                S_TRACK: begin
                    if (count != 16'hffff) count <= count + 16'd1;
                    if (run_next >= 5'(ESC_TRACK)) begin
                        count        <= '0;
                        stage        <= 2'd0;
                        search_value <= -W'(FULL);
                        accum        <= -W'(FULL);
                        state        <= S_TRIAL_PRE;
                    end else begin
                        accum <= clip(accum + (cmp ? KI_UP : -KI_DOWN));
                    end
                end

                default: state <= S_PRESET;
            endcase
        end
    end

    // proportional path
    logic signed [W-1:0] target;
    always_comb begin
        target = accum;
        if (state == S_TRACK) target = clip(accum + (cmp ? KP_UP : -KP_DOWN));
    end

    // first-order sigma-delta on the fractional bits
    logic signed [W-1:0] sum;
    logic signed [W-1:0] whole;
    logic signed [W-1:0] carry_in;
    always_comb begin
        carry_in = $signed(W'(residue));
        sum      = (target >>> (16 - FRAC)) + carry_in;
        whole    = sum >>> FRAC;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            code    <= '0;
            sign    <= 1'b0;
        end else begin
            residue <= sum[FRAC-1:0];
            if (whole >= 0) begin
                sign <= 1'b1;
                code <= (whole > 255) ? 8'd255 : whole[7:0];
            end else begin
                sign <= 1'b0;
                code <= (whole < -255) ? 8'd255 : 8'(-whole);
            end
        end
    end

    // outputs
    assign preset = (state == S_PRESET) || (state == S_TRIAL_PRE) || (state == S_FINAL_PRE);
    assign valid  = (state == S_TRACK) && (count >= 16'(VALID_DELAY));

endmodule
