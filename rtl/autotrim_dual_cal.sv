// This is the trim logic of the two-channel macro. Both channels run autotrim_cal's
// search from one reset and each re-trims in autotrim_cal's slots. One interval counter
// places A's slot at the end of each interval and B's in its middle, so the two are
// never blanked together. With pair high each output port shows the other channel's
// latch while its own channel holds.

module autotrim_dual_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] period,
    input  logic       pair,
    input  logic       decision_a,
    input  logic       decision_b,
    output logic [5:0] code_a,
    output logic       cal_a,
    output logic       hold_a,
    output logic       sel_a,
    output logic       valid_a,
    output logic [5:0] code_b,
    output logic       cal_b,
    output logic       hold_b,
    output logic       sel_b,
    output logic       valid_b,
    output logic       done
);

    // Slot waits in cycles, the same as autotrim_cal's
    localparam logic [4:0] SLOT_START_WAIT = 5'd4;
    localparam logic [4:0] SLOT_TEST_WAIT = 5'd8;

    logic [18:0] interval;
    logic [18:0] interval_mask;
    logic        slots_on;
    logic        slot_due_a;
    logic        slot_due_b;
    logic        done_a;
    logic        done_b;
    logic        own_valid_a;
    logic        own_valid_b;

    assign done = done_a && done_b;

    // Slot interval
    // As in autotrim_cal, A's slot is due when the low k + 4 bits are all ones. B's is
    // due at half that count, so its slots start half an interval after A's, 32 cycles
    // apart at k = 2 against the 15 cycles that a slot blanks its channel.
    assign slots_on = period >= 4'd2;
    assign interval_mask = 19'((20'd1 << (5'(period) + 5'd4)) - 20'd1);
    assign slot_due_a = done && slots_on && (interval & interval_mask) == interval_mask;
    assign slot_due_b = done && slots_on && (interval & interval_mask) == interval_mask >> 1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) interval <= '0;
        else if (!done || !slots_on) interval <= '0;
        else interval <= interval + 19'd1;
    end

    // Channels
    autotrim_cal_channel #(
        .SLOT_START_WAIT(SLOT_START_WAIT),
        .SLOT_TEST_WAIT (SLOT_TEST_WAIT)
    ) channel_a (
        .clk     (clk),
        .rst_n   (rst_n),
        .decision(decision_a),
        .slot_due(slot_due_a),
        .code    (code_a),
        .cal     (cal_a),
        .done    (done_a),
        .hold    (hold_a),
        .valid   (own_valid_a)
    );

    autotrim_cal_channel #(
        .SLOT_START_WAIT(SLOT_START_WAIT),
        .SLOT_TEST_WAIT (SLOT_TEST_WAIT)
    ) channel_b (
        .clk     (clk),
        .rst_n   (rst_n),
        .decision(decision_b),
        .slot_due(slot_due_b),
        .code    (code_b),
        .cal     (cal_b),
        .done    (done_b),
        .hold    (hold_b),
        .valid   (own_valid_b)
    );

    // Output selects and valid
    // pair is tied in the tile, so each select follows its hold flop without a glitch.
    // With pair high a port is live while its own latch is open or while it shows the
    // other channel's open latch.
    assign sel_a = pair && hold_a;
    assign sel_b = pair && hold_b;
    assign valid_a = pair ? done && (!hold_a || (sel_a && !hold_b)) : own_valid_a;
    assign valid_b = pair ? done && (!hold_b || (sel_b && !hold_a)) : own_valid_b;

endmodule
