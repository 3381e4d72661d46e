// One-vector wrapper of autotrim_dual_cal for d_cosim

module autotrim_dual_cal_cosim (
    input  logic [8:0]  din,
    output logic [20:0] dout
);

    autotrim_dual_cal core (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .decision_a(din[2]),
        .decision_b(din[3]),
        .period    (din[7:4]),
        .pair      (din[8]),
        .code_a    (dout[5:0]),
        .cal_a     (dout[6]),
        .hold_a    (dout[7]),
        .sel_a     (dout[8]),
        .valid_a   (dout[9]),
        .code_b    (dout[15:10]),
        .cal_b     (dout[16]),
        .hold_b    (dout[17]),
        .sel_b     (dout[18]),
        .valid_b   (dout[19]),
        .done      (dout[20])
    );

endmodule
