// Self-checking testbench of autotrim_cal around a behavioural comparator

module tb_autotrim_cal;

    timeunit 1ns;
    timeprecision 1ps;

    localparam int PERIOD = 100;
    localparam int COMPARATOR_DELAY = 250;
    localparam int CAL_FALL_EDGE = 38;
    localparam int DONE_EDGE = 40;

    logic       clk;
    logic       rst_n = 1'b1;
    logic       out;
    logic       out_seen;
    logic       out_forced = 1'b0;
    logic       force_enable = 1'b0;
    logic [5:0] code;
    logic       cal;
    logic       done;

    // Hidden offset in tenths of a trim step
    int offset_tenths = 0;
    int failures = 0;
    int cases = 0;

    autotrim_cal dut (
        .clk  (clk),
        .rst_n(rst_n),
        .out  (out_seen),
        .code (code),
        .cal  (cal),
        .done (done)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Comparator model
    // The trip point sits half a step lower while cal is high, as the centring
    // unit does in silicon. An exact tie reads low.
    function automatic int trip_tenths(input logic [5:0] trial_code, input logic centring);
        return offset_tenths + 10 * (int'(trial_code) - 32) - (centring ? 5 : 0);
    endfunction

    logic decided;
    assign decided = trip_tenths(code, cal) < 0;

    initial out = 1'b0;
    always @(decided) out <= #(COMPARATOR_DELAY) decided;

    assign out_seen = force_enable ? out_forced : out;

    // Expected result
    function automatic logic [5:0] best_code();
        logic [5:0] best = 6'd0;
        for (int candidate = 0; candidate < 64; candidate++)
            if (trip_tenths(6'(candidate), 1'b1) < 0) best = 6'(candidate);
        return best;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL offset %0d tenths at %0t ns: %s (code %0d cal %b done %b)",
                 offset_tenths, $time, what, code, cal, done);
    endtask

    task automatic check_reset_state(input string when);
        if (code !== 6'd32 || cal !== 1'b1 || done !== 1'b0) fail({"reset state ", when});
    endtask

    // Reset, asserted away from the clock edges
    task automatic apply_reset(input int cycles);
        @(posedge clk);
        #(PERIOD / 3);
        rst_n = 1'b0;
        #1;
        check_reset_state("at assertion");
        repeat (cycles) begin
            @(posedge clk);
            #1;
            check_reset_state("while held");
        end
    endtask

    // Release, then follow the search edge by edge
    task automatic calibrate(input int release_after_edge_ns, input int stop_at_edge);
        logic [5:0] previous_code;
        logic [5:0] expected;
        int         trial_bit;

        expected = best_code();
        @(posedge clk);
        #(release_after_edge_ns);
        rst_n = 1'b1;
        #1;
        check_reset_state("after release");
        previous_code = code;
        trial_bit = 4;

        for (int edge_count = 1; edge_count <= DONE_EDGE; edge_count++) begin
            @(posedge clk);
            #1;
            if (edge_count == stop_at_edge) return;

            if (edge_count >= 13 && edge_count <= CAL_FALL_EDGE && (edge_count - 13) % 5 == 0) begin
                if (trial_bit >= 0) begin
                    if (code[trial_bit] !== 1'b1 || (code & ((6'd1 << trial_bit) - 6'd1)) !== 6'd0)
                        fail($sformatf("trial of bit %0d not set at edge %0d", trial_bit, edge_count));
                    if ((code >> (trial_bit + 1)) !== (expected >> (trial_bit + 1)))
                        fail($sformatf("wrong decision before bit %0d", trial_bit));
                end
                trial_bit--;
            end else if (code !== previous_code) begin
                fail($sformatf("code moved at edge %0d", edge_count));
            end
            previous_code = code;

            if (cal !== (edge_count < CAL_FALL_EDGE)) fail($sformatf("cal wrong at edge %0d", edge_count));
            if (done !== (edge_count >= DONE_EDGE)) fail($sformatf("done wrong at edge %0d", edge_count));
        end

        if (code !== expected) fail($sformatf("final code, expected %0d", expected));

        // Hold after done, with the comparator output toggling
        force_enable = 1'b1;
        for (int cycle = 0; cycle < 20; cycle++) begin
            out_forced = cycle[0];
            @(posedge clk);
            #1;
            if (code !== expected || cal !== 1'b0 || done !== 1'b1) fail("outputs moved after done");
        end
        force_enable = 1'b0;
        cases++;
    endtask

    // Fixed-seed generator, the same in every simulator
    int unsigned random_state = 32'd12345;

    function automatic int next_random(input int range);
        random_state = random_state * 32'd1103515245 + 32'd12345;
        return int'((random_state >> 8) % range);
    endfunction

    // Both range ends, exact ties and ordinary offsets
    localparam int OFFSETS[18] = '{0, 5, -5, 15, -15, 25, 90, -90, 155, -155,
                                   305, -305, 315, -315, 325, -325, 400, -400};

    initial begin
        apply_reset(4);

        foreach (OFFSETS[i]) begin
            offset_tenths = OFFSETS[i];
            calibrate(PERIOD / 2, 0);
            apply_reset(2);
        end

        // Fixed-seed random offsets and release phases
        repeat (24) begin
            offset_tenths = next_random(701) - 350;
            calibrate(1 + next_random(PERIOD - 2), 0);
            apply_reset(2);
        end

        // Reset in the middle of the search, then a full search
        offset_tenths = 123;
        calibrate(PERIOD / 2, 21);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check_reset_state("mid-calibration");
        repeat (3) begin
            @(posedge clk);
            #1;
            check_reset_state("held mid-calibration");
        end
        offset_tenths = -77;
        calibrate(PERIOD / 2, 0);

        // Reset after done
        apply_reset(3);
        offset_tenths = 44;
        calibrate(PERIOD / 2, 0);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
