// This is the calibration engine of one comparator channel. After reset release it runs
// the successive-approximation search of the 6-bit code with both comparator inputs on
// thr (cal high), 40 cycles in all, then raises done. From then on every slot_due starts
// a slot, in which hold freezes the output latch and one up or down test moves the code
// by at most one step.

module autotrim_cal_channel #(
    parameter logic [4:0] SLOT_START_WAIT,
    parameter logic [4:0] SLOT_TEST_WAIT
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    input  logic       slot_due,
    output logic [5:0] code,
    output logic       cal,
    output logic       done,
    output logic       hold,
    output logic       valid
);

    // The first decision lands on the 13th edge after release: two edges in the
    // release synchroniser, ten counted down here, then the decision edge.
    localparam logic [4:0] FIRST_WAIT = 5'd10;
    localparam logic [4:0] TRIAL_WAIT = 5'd4;
    localparam logic [4:0] FINISH_WAIT = 5'd1;

    typedef enum logic [1:0] {
        SLOT_IDLE,
        SLOT_START,
        SLOT_TEST,
        SLOT_RELEASE
    } slot_phase_t;

    logic [1:0]  release_sync;
    logic [1:0]  decision_sync;
    logic [5:0]  trial;
    logic [4:0]  timer;
    logic        running;
    logic        decide;

    logic [5:0]  present;
    logic        test_high;
    logic [2:0]  step;
    logic [5:0]  slot_code;
    slot_phase_t phase;
    logic        up_test;

    // Reset release synchroniser
    // The search flops hold their reset values until release_sync[1] rises. A release
    // close to a clock edge then cannot leave them half updated.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1] && !done;

    // Comparator decision synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) decision_sync <= 2'b00;
        else decision_sync <= {decision_sync[0], decision};
    end

    assign decide = running && timer == 5'd0;

    // Slot codes
    // One adder gives the start code (+3 or -2), the test code (+1 or 0) and the new
    // code (+1, -1 or 0) from the present code, each in the edge that ends a phase.
    assign test_high = decision_sync[1];

    always_comb begin
        step = 3'd0;
        case (phase)
            // Start code two steps past the test code, on the side where the test
            // keeps the code, so every slot starts from the same side.
            SLOT_IDLE: step = up_test ? 3'd3 : -3'd2;
            SLOT_START: step = up_test ? 3'd1 : 3'd0;
            SLOT_TEST: begin
                if (up_test && test_high) step = 3'd1;
                if (!up_test && !test_high) step = -3'd1;
            end
            default: step = 3'd0;
        endcase
    end

    assign slot_code = saturate(8'(present) + {{5{step[2]}}, step});

    // Search and slots
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= 6'b100000;
            trial      <= 6'b100000;
            timer      <= FIRST_WAIT;
            cal        <= 1'b1;
            done       <= 1'b0;
            present    <= 6'b100000;
            phase      <= SLOT_IDLE;
            up_test    <= 1'b1;
            hold       <= 1'b0;
            valid      <= 1'b0;
        end else if (running) begin
            if (!decide) begin
                timer <= timer - 5'd1;
            end else if (cal) begin
                code  <= (decision_sync[1] ? code : code & ~trial) | (trial >> 1);
                trial <= trial >> 1;
                if (trial[0]) begin
                    cal   <= 1'b0;
                    timer <= FINISH_WAIT;
                end else begin
                    timer <= TRIAL_WAIT;
                end
            end else begin
                done    <= 1'b1;
                valid   <= 1'b1;
                present <= code;
            end
        end else if (done) begin
            // The search's timer counts the slot waits once done is high.
            case (phase)
                SLOT_IDLE: begin
                    if (slot_due) begin
                        hold       <= 1'b1;
                        cal        <= 1'b1;
                        valid      <= 1'b0;
                        code       <= slot_code;
                        timer      <= SLOT_START_WAIT - 5'd1;
                        phase      <= SLOT_START;
                    end else begin
                        valid <= !hold;
                    end
                end
                SLOT_START: begin
                    if (timer != 5'd0) begin
                        timer <= timer - 5'd1;
                    end else begin
                        code  <= slot_code;
                        timer <= SLOT_TEST_WAIT - 5'd1;
                        phase <= SLOT_TEST;
                    end
                end
                SLOT_TEST: begin
                    if (timer != 5'd0) begin
                        timer <= timer - 5'd1;
                    end else begin
                        present <= slot_code;
                        code    <= slot_code;
                        cal     <= 1'b0;
                        up_test <= !up_test;
                        timer   <= 5'd1;
                        phase   <= SLOT_RELEASE;
                    end
                end
                SLOT_RELEASE: begin
                    if (timer != 5'd0) begin
                        timer <= timer - 5'd1;
                    end else begin
                        hold  <= 1'b0;
                        phase <= SLOT_IDLE;
                    end
                end
                default: phase <= SLOT_IDLE;
            endcase
        end
    end

    // Codes past either end of the range stay at the end
    function automatic logic [5:0] saturate(input logic [7:0] value);
        if (value[7]) return 6'd0;
        if (value > 8'd63) return 6'd63;
        return value[5:0];
    endfunction

endmodule
