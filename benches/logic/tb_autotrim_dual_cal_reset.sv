// Reset test of autotrim_dual_cal for Icarus, counting unknown output bits

module tb_autotrim_dual_cal_reset;

    timeunit 1ns;
    timeprecision 1ps;

    localparam int PERIOD = 100;
    localparam int OUTPUTS = 21;

    logic       clk;
    logic       rst_n;
    logic       decision_a;
    logic       decision_b;
    logic [3:0] period;
    logic       pair;
    logic       sampling;
    logic [5:0] code_a;
    logic       cal_a;
    logic       hold_a;
    logic       sel_a;
    logic       valid_a;
    logic [5:0] code_b;
    logic       cal_b;
    logic       hold_b;
    logic       sel_b;
    logic       valid_b;
    logic       done;
    logic [OUTPUTS - 1:0] outputs;
    int         unknown_outputs;
    int         samples;

    autotrim_dual_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .period    (period),
        .pair      (pair),
        .decision_a(decision_a),
        .decision_b(decision_b),
        .code_a    (code_a),
        .cal_a     (cal_a),
        .hold_a    (hold_a),
        .sel_a     (sel_a),
        .valid_a   (valid_a),
        .code_b    (code_b),
        .cal_b     (cal_b),
        .hold_b    (hold_b),
        .sel_b     (sel_b),
        .valid_b   (valid_b),
        .done      (done)
    );

    assign outputs = {done, valid_b, sel_b, hold_b, cal_b, code_b, valid_a, sel_a, hold_a, cal_a, code_a};

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Sample every 10 ns, so both clock phases and the reset edges are seen
    always #10 begin
        if (sampling) begin
            samples++;
            for (int i = 0; i < OUTPUTS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown_outputs++;
        end
    end

    // Comparator output stand-ins once the search runs, with different trip codes
    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            decision_a <= (code_a < 6'd41);
            decision_b <= (code_b < 6'd17);
        end
    end

    // A slot that never comes stops the test.
    initial begin
        #200000;
        $fatal(1, "reset test stopped waiting after %0d samples", samples);
    end

    // Power-up with every flop unknown, so only the reset can clear them
    initial begin
        unknown_outputs = 0;
        samples = 0;
        sampling = 1'b0;
        rst_n = 1'b1;
        decision_a = 1'bx;
        decision_b = 1'bx;
        period = 4'd2;
        pair = 1'b1;

        #123 rst_n = 1'b0;
        #2 sampling = 1'b1;

        // Held reset, then both searches
        #500 rst_n = 1'b1;
        repeat (50) @(posedge clk);

        // Reset in the middle of the searches, with the comparator outputs unknown
        #37 rst_n = 1'b0;
        decision_a = 1'bx;
        decision_b = 1'bx;
        repeat (20) @(posedge clk);
        #41 rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #29 rst_n = 1'b0;
        decision_a = 1'bx;
        decision_b = 1'bx;
        repeat (3) @(posedge clk);
        #13 rst_n = 1'b1;

        // B's slot and A's, then reset in B's next slot with the comparator outputs
        // unknown, and pair set low while reset is held
        @(posedge hold_b);
        @(negedge hold_b);
        @(posedge hold_a);
        @(negedge hold_a);
        @(posedge hold_b);
        repeat (9) @(posedge clk);
        #17 rst_n = 1'b0;
        decision_a = 1'bx;
        decision_b = 1'bx;
        repeat (4) @(posedge clk);
        pair = 1'b0;
        #23 rst_n = 1'b1;

        // B's slot, then reset in A's
        @(posedge hold_b);
        @(negedge hold_b);
        @(posedge hold_a);
        repeat (5) @(posedge clk);
        #31 rst_n = 1'b0;
        decision_a = 1'bx;
        decision_b = 1'bx;
        repeat (2) @(posedge clk);
        #19 rst_n = 1'b1;
        @(posedge done);
        repeat (100) @(posedge clk);

        if (samples < 4500) $fatal(1, "reset test stopped after %0d samples", samples);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
