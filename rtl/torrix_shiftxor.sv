// Torrix SHIFT-XOR post-processor
module torrix_shiftxor #(
    parameter int STREAMS = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [1:0]         m_sel,    // 0: m = 2, 1: m = 6, 2 and 3: m = 8
    input  logic [STREAMS-1:0] raw,
    output logic [STREAMS-1:0] white
);

    logic [7:0] history [STREAMS];      // history[s][j] holds y[k-1-j]
    logic [2:0] tap;

    // register tap of y[k-m]
    always_comb begin
        case (m_sel)
            2'd0:    tap = 3'd1;
            2'd1:    tap = 3'd5;
            default: tap = 3'd7;
        endcase
    end

    // y[k] = b[k] xor y[k-m], registered
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int s = 0; s < STREAMS; s++) history[s] <= '0;
        end else begin
            for (int s = 0; s < STREAMS; s++)
                history[s] <= {history[s][6:0], raw[s] ^ history[s][tap]};
        end
    end

    always_comb
        for (int s = 0; s < STREAMS; s++) white[s] = history[s][0];

endmodule
