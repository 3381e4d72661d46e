// One-vector wrapper of autotrim_cal for d_cosim

module autotrim_cal_cosim (
    input  logic [2:0] din,
    output logic [7:0] dout
);

    autotrim_cal core (
        .clk  (din[0]),
        .rst_n(din[1]),
        .out  (din[2]),
        .code (dout[5:0]),
        .cal  (dout[6]),
        .done (dout[7])
    );

endmodule
