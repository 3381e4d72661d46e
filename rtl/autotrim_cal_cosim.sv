// One-vector wrapper of autotrim_cal for d_cosim

module autotrim_cal_cosim (
    input  logic [6:0] din,
    output logic [9:0] dout
);

    autotrim_cal core (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .decision(din[2]),
        .period  (din[6:3]),
        .code    (dout[5:0]),
        .cal     (dout[6]),
        .done    (dout[7]),
        .hold    (dout[8]),
        .valid   (dout[9])
    );

endmodule
