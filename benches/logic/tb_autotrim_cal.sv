// Self-checking testbench of autotrim_cal around the model's comparator

module tb_autotrim_cal;

    timeunit 1ns;
    timeprecision 1ps;

    localparam int PERIOD = 100;
    localparam int COMPARATOR_DELAY = 250;
    localparam int CAL_FALL_EDGE = 38;
    localparam int DONE_EDGE = 40;
    localparam int CODES = 64;

    // The specification's residual limit, checked wherever the offset lies inside the trim range
    localparam int RESIDUAL_LIMIT_UV = 2000;

    localparam int CORNERS = 3;
    localparam string CORNER_NAMES[CORNERS] = '{"tt", "slow_cold", "fast_hot"};

    logic       clk;
    logic       rst_n = 1'b1;
    logic       out;
    logic       out_seen;
    logic       out_forced = 1'b0;
    logic       force_enable = 1'b0;
    logic [5:0] code;
    logic       cal;
    logic       done;

    // Trip point minus the threshold line, in uV, with and without the centring unit
    int trip_cal_uv[CODES];
    int trip_normal_uv[CODES];
    string curve_name;

    // Input offset of the part under test, in uV
    int offset_uv = 0;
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

    // Comparator
    // Both inputs sit on the line, so out is high when the trip point lies below it.
    // An exact tie reads low.
    function automatic int trip_uv(input logic [5:0] trial_code, input logic centring);
        return offset_uv + (centring ? trip_cal_uv[trial_code] : trip_normal_uv[trial_code]);
    endfunction

    logic decided;
    always_comb decided = trip_uv(code, cal) < 0;

    initial out = 1'b0;
    always @(decided) out <= #(COMPARATOR_DELAY) decided;

    assign out_seen = force_enable ? out_forced : out;

    // Curves
    // A model curve has one line per code, `code trip_cal_uv trip_normal_uv`,
    // after one comment line. An unreadable file stops the bench.
    task automatic load_curve(input string path);
        int    file;
        int    fields;
        int    index;
        string header;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        if ($fgets(header, file) == 0 || header.substr(0, 0) != "#")
            $fatal(1, "%s: no comment line first", path);
        for (int expected = 0; expected < CODES; expected++) begin
            fields = $fscanf(file, "%d %d %d\n", index, trip_cal_uv[expected], trip_normal_uv[expected]);
            if (fields != 3 || index != expected) $fatal(1, "%s: line of code %0d unreadable", path, expected);
        end
        $fclose(file);
        curve_name = path;
    endtask

    // Ideal binary DAC of a given step, and the same with one group short
    // A group of weight `short_weight` carries `short_units` units instead, which
    // leaves a short code or, where it carries fewer than the groups below, a
    // non-monotonic step.
    task automatic make_curve(input string name, input int step_uv, input int short_weight, input int short_units);
        int units;

        for (int index = 0; index < CODES; index++) begin
            units = 0;
            for (int bit_weight = 1; bit_weight < CODES; bit_weight *= 2)
                if ((index & bit_weight) != 0) units += (bit_weight == short_weight) ? short_units : bit_weight;
            trip_normal_uv[index] = step_uv * (units - 32);
            trip_cal_uv[index] = trip_normal_uv[index] - step_uv / 2;
        end
        curve_name = name;
    endtask

    // Expected result, the search done again on the curve
    function automatic logic [5:0] searched_code();
        logic [5:0] result = 6'd0;
        for (int bit_index = 5; bit_index >= 0; bit_index--)
            if (trip_uv(result | (6'd1 << bit_index), 1'b1) < 0) result |= 6'd1 << bit_index;
        return result;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s offset %0d uV at %0t ns: %s (code %0d cal %b done %b)",
                 curve_name, offset_uv, $time, what, code, cal, done);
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

    // Residual after the search, where the offset can be trimmed at all
    task automatic check_residual(input logic [5:0] final_code);
        int residual;

        if (offset_uv + trip_normal_uv[0] > 0 || offset_uv + trip_normal_uv[CODES - 1] < 0) return;
        residual = trip_uv(final_code, 1'b0);
        if (residual > RESIDUAL_LIMIT_UV || residual < -RESIDUAL_LIMIT_UV)
            fail($sformatf("residual %0d uV", residual));
    endtask

    // Release, then follow the search edge by edge
    task automatic calibrate(input int release_after_edge_ns, input int stop_at_edge, input logic check_result);
        logic [5:0] previous_code;
        logic [5:0] expected;
        int         trial_bit;

        expected = searched_code();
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
        if (check_result) check_residual(code);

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

    // Offsets for one curve
    // Exact ties on the calibration curve, both range ends and beyond, then
    // fixed-seed offsets and release phases across 25 mV either side.
    task automatic run_curve(input logic check_result);
        int ties[6] = '{0, 1, 31, 32, 33, 63};

        offset_uv = 0;
        calibrate(PERIOD / 2, 0, check_result);
        apply_reset(2);

        foreach (ties[i]) begin
            offset_uv = -trip_cal_uv[ties[i]];
            calibrate(PERIOD / 2, 0, check_result);
            apply_reset(2);
            offset_uv = -trip_cal_uv[ties[i]] + 1;
            calibrate(PERIOD / 2, 0, check_result);
            apply_reset(2);
        end

        foreach (ties[i]) begin
            offset_uv = (i % 2 == 0 ? 1 : -1) * (30000 + 1000 * i);
            calibrate(PERIOD / 2, 0, check_result);
            apply_reset(2);
        end

        repeat (24) begin
            offset_uv = next_random(50001) - 25000;
            calibrate(1 + next_random(PERIOD - 2), 0, check_result);
            apply_reset(2);
        end
    endtask

    string curve_folder;

    initial begin
        if (!$value$plusargs("curves=%s", curve_folder)) $fatal(1, "no +curves=FOLDER given");
        apply_reset(4);

        // Model curves of every corner
        foreach (CORNER_NAMES[i]) begin
            load_curve({curve_folder, "/trip_", CORNER_NAMES[i], ".txt"});
            run_curve(1'b1);
        end

        // A DAC short of a unit and a non-monotonic one, where only the search itself is checked
        make_curve("ideal", 700, 1, 1);
        run_curve(1'b1);
        make_curve("group 16 short", 700, 16, 15);
        run_curve(1'b0);
        make_curve("group 32 non-monotonic", 700, 32, 29);
        run_curve(1'b0);

        // Reset in the middle of the search, then a full search
        load_curve({curve_folder, "/trip_tt.txt"});
        offset_uv = 12300;
        calibrate(PERIOD / 2, 21, 1'b1);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check_reset_state("mid-calibration");
        repeat (3) begin
            @(posedge clk);
            #1;
            check_reset_state("held mid-calibration");
        end
        offset_uv = -7700;
        calibrate(PERIOD / 2, 0, 1'b1);

        // Reset after done
        apply_reset(3);
        offset_uv = 4400;
        calibrate(PERIOD / 2, 0, 1'b1);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
