// Reset test of autotrim_cal for Icarus, counting unknown output bits

module tb_autotrim_cal_reset;

    timeunit 1ns;
    timeprecision 1ps;

    localparam int PERIOD = 100;

    logic       clk;
    logic       rst_n;
    logic       decision;
    logic [3:0] period;
    logic       sampling;
    logic [5:0] code;
    logic       cal;
    logic       done;
    logic       hold;
    logic       valid;
    logic [9:0] outputs;
    int         unknown_outputs;
    int         samples;

    autotrim_cal dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .decision(decision),
        .period  (period),
        .code    (code),
        .cal     (cal),
        .done    (done),
        .hold    (hold),
        .valid   (valid)
    );

    assign outputs = {valid, hold, done, cal, code};

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Sample every 10 ns, so both clock phases and the reset edges are seen
    always #10 begin
        if (sampling) begin
            samples++;
            for (int i = 0; i < 10; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown_outputs++;
        end
    end

    // Comparator output stand-in once the search runs
    always @(posedge clk)
        if (rst_n === 1'b1) decision <= (code < 6'd41);

    // A slot that never comes stops the test.
    initial begin
        #100000;
        $fatal(1, "reset test stopped waiting after %0d samples", samples);
    end

    // Power-up with every flop unknown, so only the reset can clear them
    initial begin
        unknown_outputs = 0;
        samples = 0;
        sampling = 1'b0;
        rst_n = 1'b1;
        decision = 1'bx;
        period = 4'd2;

        #123 rst_n = 1'b0;
        #2 sampling = 1'b1;

        // Held reset, then a full search
        #500 rst_n = 1'b1;
        repeat (50) @(posedge clk);

        // Reset in the middle of a search, with the comparator output unknown
        #37 rst_n = 1'b0;
        decision = 1'bx;
        repeat (20) @(posedge clk);
        #41 rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #29 rst_n = 1'b0;
        decision = 1'bx;
        repeat (3) @(posedge clk);
        #13 rst_n = 1'b1;

        // A whole slot, then reset in the next one with the comparator output unknown
        @(posedge hold);
        @(negedge hold);
        @(posedge hold);
        repeat (9) @(posedge clk);
        #17 rst_n = 1'b0;
        decision = 1'bx;
        repeat (4) @(posedge clk);
        #23 rst_n = 1'b1;
        @(posedge valid);
        repeat (100) @(posedge clk);

        if (samples < 4000) $fatal(1, "reset test stopped after %0d samples", samples);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
