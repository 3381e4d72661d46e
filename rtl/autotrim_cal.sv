// This is the trim logic of the autotrim comparator. After reset release it runs a
// successive-approximation search of the 6-bit code with both comparator inputs on thr
// (cal high), 40 cycles in all, then raises done. With period at k = 2 to 15 it then
// re-trims in a short slot every 2^(k+4) cycles, in which hold freezes the output latch
// and one up or down test moves the code by at most one step. valid is high while out
// follows sense.

module autotrim_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    input  logic [3:0] period,
    output logic [5:0] code,
    output logic       cal,
    output logic       done,
    output logic       hold,
    output logic       valid
);

    // Slot waits in cycles, from the delay sweep of the channel at small overdrive
    // The test wait includes the two cycles of the decision synchroniser, so it leaves the
    // comparator about 595 ns, against 331 ns from a rail at 0.1 mV at fast_hot.
    localparam logic [4:0] SLOT_START_WAIT = 5'd4;
    localparam logic [4:0] SLOT_TEST_WAIT = 5'd8;

    logic [18:0] interval;
    logic [18:0] interval_mask;
    logic        slots_on;
    logic        slot_due;

    // Slot interval
    // Period values 0 and 1 turn the slots off. The counter runs on from done, through
    // the slots, and a slot is due whenever its low k + 4 bits are all ones, so slots
    // start exactly 2^(k+4) cycles apart. The shift is five bits wide, since k + 4 reaches 19.
    assign slots_on = period >= 4'd2;
    assign interval_mask = 19'((20'd1 << (5'(period) + 5'd4)) - 20'd1);
    assign slot_due = done && slots_on && (interval & interval_mask) == interval_mask;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) interval <= '0;
        else if (!done || !slots_on) interval <= '0;
        else interval <= interval + 19'd1;
    end

    autotrim_cal_channel #(
        .SLOT_START_WAIT(SLOT_START_WAIT),
        .SLOT_TEST_WAIT (SLOT_TEST_WAIT)
    ) channel (
        .clk     (clk),
        .rst_n   (rst_n),
        .decision(decision),
        .slot_due(slot_due),
        .code    (code),
        .cal     (cal),
        .done    (done),
        .hold    (hold),
        .valid   (valid)
    );

endmodule
