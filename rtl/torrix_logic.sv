// Torrix logic wrapper
module torrix_logic (
    input  logic [33:0] din,
    output logic [23:0] dout
);

    torrix_hold u_hold (
        .clk             (din[0]),
        .rst_n           (din[1]),
        .cmp             (din[2]),
        .bypass          (din[3]),
        .bypass_sign     (din[4]),
        .bypass_code     (din[12:5]),
        .bypass_frac     (din[20:13]),
        .cmp4            (din[21]),
        .bypass_trim     (din[27:22]),
        .bypass_trim_sign(din[28]),
        .code            (dout[7:0]),
        .sign            (dout[8]),
        .preset          (dout[9]),
        .valid           (dout[10]),
        .trim            (dout[16:11]),
        .trim_sign       (dout[17]),
        .preset4         (dout[18]),
        .trim_phase      (dout[19])
    );

    torrix_shiftxor u_shiftxor (
        .clk  (din[0]),
        .rst_n(din[1]),
        .m_sel(din[33:32]),
        .raw  ({din[21], din[31:29]}),
        .white(dout[23:20])
    );

endmodule
