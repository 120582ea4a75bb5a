// Torrix logic wrapper
module torrix_logic (
    input  logic [20:0] din,
    output logic [10:0] dout
);

    torrix_hold u_hold (
        .clk        (din[0]),
        .rst_n      (din[1]),
        .cmp        (din[2]),
        .bypass     (din[3]),
        .bypass_sign(din[4]),
        .bypass_code(din[12:5]),
        .bypass_frac(din[20:13]),
        .code       (dout[7:0]),
        .sign       (dout[8]),
        .preset     (dout[9]),
        .valid      (dout[10])
    );

endmodule
