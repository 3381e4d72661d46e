// Reset test of autotrim_cal for Icarus, counting unknown output bits

module tb_autotrim_cal_reset;

    timeunit 1ns;
    timeprecision 1ps;

    localparam int PERIOD = 100;

    logic       clk;
    logic       rst_n;
    logic       out;
    logic       sampling;
    logic [5:0] code;
    logic       cal;
    logic       done;
    logic [7:0] outputs;
    int         unknown_outputs;
    int         samples;

    autotrim_cal dut (
        .clk  (clk),
        .rst_n(rst_n),
        .out  (out),
        .code (code),
        .cal  (cal),
        .done (done)
    );

    assign outputs = {done, cal, code};

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Sample every 10 ns, so both clock phases and the reset edges are seen
    always #10 begin
        if (sampling) begin
            samples++;
            for (int i = 0; i < 8; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown_outputs++;
        end
    end

    // Comparator output stand-in once the search runs
    always @(posedge clk)
        if (rst_n === 1'b1) out <= (code < 6'd41);

    // Power-up with every flop unknown, so only the reset can clear them
    initial begin
        unknown_outputs = 0;
        samples = 0;
        sampling = 1'b0;
        rst_n = 1'b1;
        out = 1'bx;

        #123 rst_n = 1'b0;
        #2 sampling = 1'b1;

        // Held reset, then a full search
        #500 rst_n = 1'b1;
        repeat (50) @(posedge clk);

        // Reset in the middle of a search, with the comparator output unknown
        #37 rst_n = 1'b0;
        out = 1'bx;
        repeat (20) @(posedge clk);
        #41 rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #29 rst_n = 1'b0;
        out = 1'bx;
        repeat (3) @(posedge clk);
        #13 rst_n = 1'b1;
        repeat (50) @(posedge clk);

        if (samples < 1400) $fatal(1, "reset test stopped after %0d samples", samples);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
