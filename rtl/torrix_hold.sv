// Torrix amplitude hold
module torrix_hold #(
    parameter int FRAC         = 8,     // fractional fine code bits, applied by sigma-delta
    parameter int PRESET_LEN   = 8,     // samples of preset after reset; rst_n stays low until the bias settles
    parameter int TRIM_SETTLE  = 2,     // samples for INT4 to settle after each trim step
    parameter int TRIM_VOTES   = 7,     // CMP4 decisions in each majority vote, odd
    // Fine code held during the trim reading, in LSB. Half a trim step below zero centres the
    // residual that the trim leaves on zero, because the search keeps the highest code read low.
    parameter int TRIM_FINE    = -76,
    parameter int TRIAL_PRE    = 5,     // samples of preset before each fine trial
    parameter int TRIAL_LEN    = 150,   // samples a fine trial must stay bounded
    parameter int ESC_SEARCH   = 8,     // consecutive CMP5 ones that end a fine trial
    parameter int ESC_TRACK    = 16,    // consecutive CMP5 ones that restart the search
    parameter int SWEEP_START  = -255,  // first fine code of the sweep, in LSB
    parameter int SWEEP_STEP   = 4,     // fine code step between trials, in LSB
    // Step added to the first bounded code before tracking, in LSB. That code lies within one
    // sweep step of the low escape edge, where an orbit can still escape after its trial.
    parameter int TRACK_STEP   = 2,
    parameter int VALID_DELAY  = 10,    // samples of tracking before valid
    // set point 1/(HIT_WEIGHT + 1); gains in 2^-16 LSB for a miss, a hit weighs HIT_WEIGHT times more
    parameter int HIT_WEIGHT   = 24,
    parameter int KP           = 2048,
    parameter int KI           = 400
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            cmp,            // CMP5, x1 above x_th
    input  logic            cmp4,           // CMP4, x4 above its stream reference
    input  logic            bypass,
    input  logic            bypass_sign,
    input  logic [7:0]      bypass_code,
    input  logic [FRAC-1:0] bypass_frac,
    input  logic            bypass_trim_sign,
    input  logic [5:0]      bypass_trim,
    output logic [7:0]      code,
    output logic            sign,
    output logic [5:0]      trim,
    output logic            trim_sign,
    output logic            preset,         // reset of INT1 to INT3
    output logic            preset4,        // reset of INT4
    output logic            trim_phase,     // INT1 to INT3 at the trim preset
    output logic            valid
);

    localparam int W    = 26;               // accumulator width, 2^-16 LSB units
    localparam int FULL = 255 << 16;
    localparam logic signed [W-1:0] KP_UP   = W'(KP * HIT_WEIGHT);
    localparam logic signed [W-1:0] KP_DOWN = W'(KP);
    localparam logic signed [W-1:0] KI_UP   = W'(KI * HIT_WEIGHT);
    localparam logic signed [W-1:0] KI_DOWN = W'(KI);
    localparam logic signed [W-1:0] TRIM_FINE_VALUE = W'(TRIM_FINE) <<< 16;
    localparam logic signed [W-1:0] SWEEP_START_VALUE = W'(SWEEP_START) <<< 16;
    localparam logic signed [W-1:0] SWEEP_STEP_VALUE = W'(SWEEP_STEP) <<< 16;
    localparam logic signed [W-1:0] TRACK_STEP_VALUE = W'(TRACK_STEP) <<< 16;

    typedef enum logic [2:0] {S_PRESET, S_TRIM, S_TRIAL_PRE, S_TRIAL, S_TRACK} state_t;

    state_t              state;
    logic [15:0]         count;
    logic [4:0]          run;
    logic signed [W-1:0] accum;
    logic [FRAC-1:0]     residue;
    logic [6:0]          trim_word;     // offset binary, trim value + 64
    logic [2:0]          trim_bit;
    logic [3:0]          votes;

    // bypass fine value in 2^-16 LSB
    logic signed [W-1:0] bypass_value;
    always_comb begin
        bypass_value = $signed(W'({bypass_code, bypass_frac})) <<< (16 - FRAC);
        if (!bypass_sign) bypass_value = -bypass_value;
    end

    function automatic logic signed [W-1:0] clip(input logic signed [W-1:0] value);
        if (value > W'(FULL))  return W'(FULL);
        if (value < -W'(FULL)) return -W'(FULL);
        return value;
    endfunction

    // run of consecutive exceedances
    wire [4:0] run_next = cmp ? (run == 5'd31 ? run : run + 5'd1) : 5'd0;

    // trim vote after the settling samples
    wire [3:0] votes_next = votes + {3'd0, cmp4};
    wire       trim_high  = votes_next > 4'(TRIM_VOTES / 2);

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= S_PRESET;
            count     <= '0;
            run       <= '0;
            accum     <= '0;
            trim_word <= 7'd64;
            trim_bit  <= 3'd6;
            votes     <= '0;
        end else begin
            run <= (state == S_TRIAL || state == S_TRACK) ? run_next : 5'd0;
            case (state)
                // Load the bypass codes while the preset lasts, so that they are on the DACs
                // when the states are released.
                S_PRESET: begin
                    count <= count + 16'd1;
                    if (bypass) begin
                        accum     <= bypass_value;
                        trim_word <= bypass_trim_sign ? 7'd64 + {1'b0, bypass_trim}
                                                      : 7'd64 - {1'b0, bypass_trim};
                    end
                    if (count == 16'(PRESET_LEN - 1)) begin
                        count <= '0;
                        if (bypass) begin
                            state <= S_TRACK;
                        end else begin
                            accum     <= TRIM_FINE_VALUE;
                            trim_word <= 7'd64;
                            trim_bit  <= 3'd6;
                            votes     <= '0;
                            state     <= S_TRIM;
                        end
                    end
                end

                // Set each trim bit from the top, and clear it again when CMP4's majority reads
                // x4 above its reference, which means the trimmed K is still positive.
                S_TRIM: begin
                    count <= count + 16'd1;
                    if (count >= 16'(TRIM_SETTLE)) votes <= votes_next;
                    if (count == 16'(TRIM_SETTLE + TRIM_VOTES - 1)) begin
                        count <= '0;
                        votes <= '0;
                        if (trim_high) trim_word[trim_bit] <= 1'b0;
                        if (trim_bit == 3'd0) begin
                            accum <= SWEEP_START_VALUE;
                            state <= S_TRIAL_PRE;
                        end else begin
                            trim_bit <= trim_bit - 3'd1;
                            trim_word[trim_bit - 3'd1] <= 1'b1;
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

                // Step up after an escape. A trial that stays bounded hands its running orbit and
                // code to the tracking, and a sweep past full scale starts the search again.
                S_TRIAL: begin
                    count <= count + 16'd1;
                    if (run_next >= 5'(ESC_SEARCH)) begin
                        count <= '0;
                        if (accum >= W'(FULL)) begin
                            state <= S_PRESET;
                        end else begin
                            accum <= clip(accum + SWEEP_STEP_VALUE);
                            state <= S_TRIAL_PRE;
                        end
                    end else if (count == 16'(TRIAL_LEN - 1)) begin
                        count <= '0;
                        accum <= clip(accum + TRACK_STEP_VALUE);
                        state <= S_TRACK;
                    end
                end

                S_TRACK: begin
                    if (count != 16'hffff) count <= count + 16'd1;
                    if (run_next >= 5'(ESC_TRACK)) begin
                        count <= '0;
                        state <= S_PRESET;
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
    always_comb begin
        sum   = (target >>> (16 - FRAC)) + $signed(W'(residue));
        whole = sum >>> FRAC;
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

    // trim code in sign and magnitude, full scale at +-63
    assign trim_sign = trim_word[6];
    assign trim      = trim_word[6] ? trim_word[5:0] : (trim_word[5:0] == 6'd0 ? 6'd63 : 6'd0 - trim_word[5:0]);

    // presets and valid
    assign preset     = (state == S_PRESET) || (state == S_TRIM) || (state == S_TRIAL_PRE);
    assign preset4    = (state == S_PRESET) || (state == S_TRIAL_PRE);
    assign trim_phase = ((state == S_PRESET) && !bypass) || (state == S_TRIM);
    assign valid      = (state == S_TRACK) && (count >= 16'(VALID_DELAY));

endmodule
