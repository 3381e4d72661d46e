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

    // Delay law of the comparator from a rail, 23 ns + 120 ns mV / overdrive
    localparam real GAIN_RAIL_MV_NS = 120.0;
    localparam real FIXED_DELAY_NS = 23.0;

    // A slot outcome is predicted only where the overdrive is this far from the dead band's edge.
    localparam real DEAD_BAND_MARGIN = 0.2;

    localparam int CORNERS = 3;
    localparam string CORNER_NAMES[CORNERS] = '{"tt", "slow_cold", "fast_hot"};

    logic       clk;
    logic       rst_n = 1'b1;
    logic [3:0] period = 4'd0;
    logic       decision;
    logic       decision_forced = 1'b0;
    logic       force_enable = 1'b0;
    logic       out;
    logic [5:0] code;
    logic       cal;
    logic       done;
    logic       hold;
    logic       valid;

    // Trip point minus the threshold line, in uV, with and without the centring unit
    int trip_cal_uv[CODES];
    int trip_normal_uv[CODES];
    string curve_name;

    // Input offset of the part under test and sense minus the line, in uV
    int offset_uv = 0;
    int sense_uv = 0;
    int failures = 0;
    int cases = 0;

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

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Comparator
    // While cal is high both inputs sit on the line. decision is high when the input
    // lies above the trip point.
    function automatic int trip_uv(input logic [5:0] trial_code, input logic centring);
        return offset_uv + (centring ? trip_cal_uv[trial_code] : trip_normal_uv[trial_code]);
    endfunction

    function automatic int overdrive_uv(input logic [5:0] trial_code, input logic centring,
                                        input int sense, input int offset);
        int curve = centring ? trip_cal_uv[trial_code] : trip_normal_uv[trial_code];
        return (centring ? 0 : sense) - offset - curve;
    endfunction

    // Fixed-delay comparator for the start-up cases
    // An exact tie reads low.
    logic ideal_high;
    logic decision_ideal;

    initial decision_ideal = 1'b0;
    always_comb ideal_high = overdrive_uv(code, cal, sense_uv, offset_uv) > 0;
    always @(ideal_high) decision_ideal <= #(COMPARATOR_DELAY) ideal_high;

    // Slewing comparator for the slot cases
    // The gain node integrates the overdrive between two rails and the inverter
    // follows its sign 23 ns later, which gives the delay law from a rail. A tie
    // leaves the node where it is. The node moves on a 1 ns grid half way between
    // whole nanoseconds, so decision never changes on a clock edge.
    logic slewing = 1'b0;
    logic gain_high;
    logic decision_slewed;
    real  gain = -GAIN_RAIL_MV_NS;

    initial decision_slewed = 1'b0;
    always @(gain_high) decision_slewed <= #(FIXED_DELAY_NS) gain_high;

    initial begin
        real overdrive_mv;

        gain_high = 1'b0;
        #0.5;
        forever begin
            overdrive_mv = real'(overdrive_uv(code, cal, sense_uv, offset_uv)) / 1000.0;
            if (overdrive_mv == 0.0 || (overdrive_mv > 0.0 && gain >= GAIN_RAIL_MV_NS)
                    || (overdrive_mv < 0.0 && gain <= -GAIN_RAIL_MV_NS)) begin
                @(code, cal, sense_uv, offset_uv);
                #0.5;
            end else begin
                gain += overdrive_mv;
                if (gain > GAIN_RAIL_MV_NS) gain = GAIN_RAIL_MV_NS;
                if (gain < -GAIN_RAIL_MV_NS) gain = -GAIN_RAIL_MV_NS;
                if (gain > 0.0) gain_high = 1'b1;
                if (gain < 0.0) gain_high = 1'b0;
                #1;
            end
        end
    end

    assign decision = force_enable ? decision_forced : slewing ? decision_slewed : decision_ideal;

    // Output latch of the channel, open while hold is low
    always_latch if (!hold) out = decision;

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

    // Only the first failures are printed, since a broken slot fails on every edge.
    localparam int PRINTED_FAILURES = 100;

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL %s offset %0d uV period %0d at %0.1f ns: %s (code %0d cal %b done %b hold %b valid %b)",
                     curve_name, offset_uv, period, $realtime, what, code, cal, done, hold, valid);
    endtask

    task automatic check_reset_state(input string when);
        if (code !== 6'd32 || cal !== 1'b1 || done !== 1'b0 || hold !== 1'b0 || valid !== 1'b0)
            fail({"reset state ", when});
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
            if (hold !== 1'b0) fail($sformatf("hold high in the search at edge %0d", edge_count));
            if (valid !== done) fail($sformatf("valid differs from done at edge %0d", edge_count));
        end

        if (code !== expected) fail($sformatf("final code, expected %0d", expected));
        if (check_result) check_residual(code);

        // Hold after done, with the comparator output toggling
        force_enable = 1'b1;
        for (int cycle = 0; cycle < 20; cycle++) begin
            decision_forced = cycle[0];
            @(posedge clk);
            #1;
            if (code !== expected || cal !== 1'b0 || done !== 1'b1 || hold !== 1'b0 || valid !== 1'b1)
                fail("outputs moved after done");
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

    // Slot reference
    // It runs the slot sequence from done, one edge at a time, and the logic's
    // outputs are compared with it 1 ns after every edge. A slot's outcome is read
    // from decision as the synchroniser saw it, two edges before the decision edge.
    int         start_wait;
    int         test_wait;
    real        dead_band_uv;
    int         interval;
    int         since_slot;
    int         slot_edge;
    int         slots_seen;
    int         code_changes;
    int         dead_band_slots = 0;
    int         held_disagreements;
    logic [5:0] present;
    logic       up_next;
    logic       out_at_hold;
    logic [2:0] seen;

    always @(posedge clk) seen <= {seen[1:0], decision};

    function automatic logic [5:0] saturated(input int value);
        if (value < 0) return 6'd0;
        if (value > CODES - 1) return 6'(CODES - 1);
        return 6'(value);
    endfunction

    task automatic clear_counts();
        slots_seen = 0;
        code_changes = 0;
        held_disagreements = 0;
    endtask

    task automatic begin_reference();
        interval = period >= 4'd2 ? 1 << (int'(period) + 4) : 0;
        since_slot = 0;
        slot_edge = -1;
        present = code;
        up_next = 1'b1;
        clear_counts();
    endtask

    // Outcome of a slot's test on the slewing comparator
    // A test whose overdrive toward a change clears the dead band must change the
    // code, and one inside it must leave the code, whichever side the node started on.
    // Where the start code saturates onto the test code there is no pre-drive and
    // nothing is predicted.
    task automatic check_outcome(input logic [5:0] start_code, input logic [5:0] test_code, input logic changed);
        real toward_change;

        if (!slewing || start_code == test_code) return;
        toward_change = real'(overdrive_uv(test_code, 1'b1, 0, offset_uv)) * (up_next ? 1.0 : -1.0);
        if (toward_change > dead_band_uv * (1.0 + DEAD_BAND_MARGIN) && !changed)
            fail($sformatf("test at %0d with %0.0f uV toward a change left the code", test_code, toward_change));
        if (toward_change < dead_band_uv * (1.0 - DEAD_BAND_MARGIN) && changed)
            fail($sformatf("test at %0d with %0.0f uV toward a change moved the code", test_code, toward_change));
        if (toward_change > 0.0 && toward_change < dead_band_uv * (1.0 - DEAD_BAND_MARGIN)) dead_band_slots++;
    endtask

    task automatic step_reference();
        logic [5:0] start_code;
        logic [5:0] test_code;
        logic [5:0] expected;
        logic       expected_hold;
        logic       expected_cal;
        logic       changed;

        since_slot++;
        if (slot_edge >= 0) slot_edge++;
        if (slot_edge > start_wait + test_wait + 2) begin
            slot_edge = -1;
            slots_seen++;
        end
        if (interval != 0 && since_slot == interval) begin
            if (slot_edge >= 0) fail("slot due while one runs");
            since_slot = 0;
            slot_edge = 0;
        end

        start_code = up_next ? saturated(int'(present) + 3) : saturated(int'(present) - 2);
        test_code = up_next ? saturated(int'(present) + 1) : present;
        expected = present;
        if (slot_edge >= 0 && slot_edge < start_wait) begin
            expected = start_code;
        end else if (slot_edge >= start_wait && slot_edge < start_wait + test_wait) begin
            expected = test_code;
        end else if (slot_edge == start_wait + test_wait) begin
            if (up_next && seen[2]) expected = test_code;
            if (!up_next && !seen[2]) expected = saturated(int'(present) - 1);
            changed = expected != present;
            check_outcome(start_code, test_code, changed);
            if (out !== seen[2]) held_disagreements++;
            if (changed) code_changes++;
            present = expected;
            up_next = !up_next;
        end

        expected_hold = slot_edge >= 0 && slot_edge <= start_wait + test_wait + 1;
        expected_cal = slot_edge >= 0 && slot_edge < start_wait + test_wait;
        if (slot_edge == 0) out_at_hold = out;

        if (code !== expected) fail($sformatf("code, expected %0d at slot edge %0d", expected, slot_edge));
        if (hold !== expected_hold) fail($sformatf("hold at slot edge %0d", slot_edge));
        if (cal !== expected_cal) fail($sformatf("cal at slot edge %0d", slot_edge));
        if (valid !== (slot_edge < 0)) fail($sformatf("valid at slot edge %0d", slot_edge));
        if (done !== 1'b1) fail("done fell");
        if (hold === 1'b1 && out !== out_at_hold) fail("out moved while held");
        if (valid === 1'b1 && out !== decision) fail("out does not follow decision while valid");
    endtask

    // Follow the logic until the given number of slots has ended, or to an edge of a slot
    task automatic follow_slots(input int slots, input int stop_slot_edge);
        int limit = slots * (interval == 0 ? 1 : interval) + start_wait + test_wait + 4;

        for (int edge_count = 0; edge_count < limit; edge_count++) begin
            @(posedge clk);
            #1;
            step_reference();
            if (stop_slot_edge >= 0 && slots_seen == slots - 1 && slot_edge == stop_slot_edge) return;
            if (stop_slot_edge < 0 && slots_seen == slots) return;
        end
        fail($sformatf("%0d slots expected, %0d seen", slots, slots_seen));
    endtask

    task automatic follow_edges(input int edges);
        repeat (edges) begin
            @(posedge clk);
            #1;
            step_reference();
        end
    endtask

    // Release from a held reset and wait for done on the slewing comparator
    task automatic search(input int release_after_edge_ns);
        @(posedge clk);
        #(release_after_edge_ns);
        rst_n = 1'b1;
        for (int edge_count = 1; edge_count <= DONE_EDGE; edge_count++) begin
            @(posedge clk);
            #1;
            if (done !== (edge_count >= DONE_EDGE)) fail($sformatf("done wrong at edge %0d", edge_count));
            if (hold !== 1'b0) fail($sformatf("hold high in the search at edge %0d", edge_count));
            if (valid !== done) fail($sformatf("valid differs from done at edge %0d", edge_count));
        end
        begin_reference();
    endtask

    // Reset, a new period and offset, and a search
    task automatic restart(input logic [3:0] new_period, input int new_offset_uv, input int new_sense_uv);
        apply_reset(2);
        period = new_period;
        offset_uv = new_offset_uv;
        sense_uv = new_sense_uv;
        search(PERIOD / 2);
    endtask

    // Offset that puts the trip point at a code the given distance above the line, in uV
    function automatic int offset_at(input logic [5:0] at_code, input int above_uv);
        return above_uv - trip_cal_uv[at_code];
    endfunction

    // Steady part
    // The trip point sits `above_uv` from the line at one code, and sense is held
    // 30 mV above the line (pattern 0), below it (1), or swapped every two slots (2).
    task automatic steady_case(input int at_code, input int above_uv, input int sense_pattern);
        int slots = 8;

        restart(2, offset_at(6'(at_code), above_uv), sense_pattern == 0 ? 30000 : -30000);
        for (int slot = 0; slot < slots; slot++) begin
            if (sense_pattern == 2 && slot % 2 == 0) sense_uv = -sense_uv;
            follow_slots(1, -1);
            slots_seen = 0;
        end
        if (code_changes > 1 || (above_uv * above_uv < dead_band_uv * dead_band_uv * 0.64 && code_changes != 0))
            fail($sformatf("steady part %0d uV from code %0d, sense pattern %0d, changed code %0d times",
                           above_uv, at_code, sense_pattern, code_changes));
        cases++;
    endtask

    // Offset step after done, which twelve slots must follow one code at a time
    task automatic tracking_case(input int start_offset_uv, input int step_uv);
        int         residual;
        logic [5:0] first_code;

        restart(2, start_offset_uv, 10000);
        follow_slots(2, -1);
        offset_uv += step_uv;
        first_code = code;
        clear_counts();
        follow_slots(12, -1);
        residual = trip_uv(code, 1'b1);
        if ((code != 6'd0 && residual > dead_band_uv * (1.0 + DEAD_BAND_MARGIN))
                || (code != 6'd63 && -trip_uv(code + 6'd1, 1'b1) > dead_band_uv * (1.0 + DEAD_BAND_MARGIN)))
            fail($sformatf("tracking from code %0d ended at %0d, %0d uV off", first_code, code, residual));
        if (code == first_code) fail("tracking never moved the code");
        cases++;
    endtask

    // Dead band edge
    // Each test gets an overdrive toward a change a few uV either side of the dead
    // band, which pins the edge at which the synchroniser samples decision.
    task automatic dead_band_edge_case(input int side_uv);
        int steps[6] = '{-8, -4, -2, 2, 4, 8};
        int toward_uv;

        restart(2, offset_at(30, -300), side_uv);
        follow_slots(2, -1);
        foreach (steps[i]) begin
            for (int test = 0; test < 2; test++) begin
                toward_uv = int'(dead_band_uv) + steps[i];
                if (up_next) offset_uv = -trip_cal_uv[saturated(int'(present) + 1)] - toward_uv;
                else offset_uv = toward_uv - trip_cal_uv[present];
                clear_counts();
                follow_slots(1, -1);
                if ((code_changes != 0) != (real'(toward_uv) > dead_band_uv))
                    fail($sformatf("%0d uV toward a change, code changed %0d times", toward_uv, code_changes));
            end
        end
        cases++;
    endtask

    string curve_folder;
    int    reset_edges[8];

    initial begin
        if (!$value$plusargs("curves=%s", curve_folder)) $fatal(1, "no +curves=FOLDER given");
        start_wait = int'(dut.SLOT_START_WAIT);
        test_wait = int'(dut.SLOT_TEST_WAIT);
        dead_band_uv = 1000.0 * GAIN_RAIL_MV_NS / (real'((test_wait - 2) * PERIOD) - FIXED_DELAY_NS);
        $display("slot waits %0d and %0d cycles, dead band %0.0f uV", start_wait, test_wait, dead_band_uv);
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

        // Slots, on the slewing comparator from here on
        apply_reset(2);
        slewing = 1'b1;
        load_curve({curve_folder, "/trip_fast_hot.txt"});

        // No slot at period 0 and 1
        for (int setting = 0; setting < 2; setting++) begin
            restart(4'(setting), offset_at(27, -300), 30000);
            follow_edges(8192);
            if (code !== present || hold !== 1'b0 || valid !== 1'b1) fail("slot with slots off");
            cases++;
        end

        // Every period, a couple of intervals for the long ones
        for (int k = 2; k < 16; k++) begin
            restart(4'(k), offset_at(40, -350), k % 2 == 0 ? 30000 : -30000);
            follow_slots(k < 10 ? 4 : 2, -1);
            cases++;
        end

        // Saturation beyond both ends, and start codes that saturate
        foreach (CORNER_NAMES[i]) begin
            load_curve({curve_folder, "/trip_", CORNER_NAMES[i], ".txt"});
            restart(2, 40000, 30000);
            follow_slots(6, -1);
            if (code !== 6'd0) fail("code left 0");
            restart(2, -40000, -30000);
            follow_slots(6, -1);
            if (code !== 6'd63) fail("code left 63");
            for (int index = 0; index < 8; index++) begin
                restart(2, offset_at(6'(index < 4 ? 60 + index : index - 4), -350),
                        index % 2 == 0 ? 30000 : -30000);
                follow_slots(4, -1);
            end
            cases += 10;
        end

        // Steady parts within the dead band and just outside it, from either side
        foreach (CORNER_NAMES[i]) begin
            load_curve({curve_folder, "/trip_", CORNER_NAMES[i], ".txt"});
            for (int pattern = 0; pattern < 3; pattern++) begin
                steady_case(33, 50, pattern);
                steady_case(33, -50, pattern);
                steady_case(20, 90, pattern);
                steady_case(45, -90, pattern);
                steady_case(12, 200, pattern);
                steady_case(50, -200, pattern);
            end
        end
        if (dead_band_slots == 0) fail("no slot met the dead band");

        // Overdrive just inside and just outside the dead band, from either side
        foreach (CORNER_NAMES[i]) begin
            load_curve({curve_folder, "/trip_", CORNER_NAMES[i], ".txt"});
            dead_band_edge_case(30000);
            dead_band_edge_case(-30000);
        end

        // sense 10 mV from the line with out held, where only decision gives the right outcome
        load_curve({curve_folder, "/trip_tt.txt"});
        restart(2, offset_at(30, -300), 10000);
        follow_slots(2, -1);
        clear_counts();
        follow_slots(20, -1);
        if (code_changes != 0 || held_disagreements == 0)
            fail($sformatf("sense above: %0d code changes, held out and decision disagreed %0d times",
                           code_changes, held_disagreements));
        restart(2, offset_at(30, 300), -10000);
        follow_slots(2, -1);
        clear_counts();
        follow_slots(20, -1);
        if (code_changes != 0 || held_disagreements == 0)
            fail($sformatf("sense below: %0d code changes, held out and decision disagreed %0d times",
                           code_changes, held_disagreements));
        cases += 2;

        // Offset steps of 3 mV either way after done
        foreach (CORNER_NAMES[i]) begin
            load_curve({curve_folder, "/trip_", CORNER_NAMES[i], ".txt"});
            tracking_case(offset_at(32, -300), 3000);
            tracking_case(offset_at(32, -300), -3000);
            tracking_case(offset_at(5, -300), 3000);
            tracking_case(offset_at(58, -300), -3000);
        end

        // Reset asserted at every phase of a slot
        load_curve({curve_folder, "/trip_tt.txt"});
        reset_edges = '{0, 1, start_wait - 1, start_wait, start_wait + test_wait - 1,
                        start_wait + test_wait, start_wait + test_wait + 1, start_wait + test_wait + 2};
        foreach (reset_edges[j]) begin
            restart(2, offset_at(22, -300), 30000);
            follow_slots(j % 2 + 1, reset_edges[j]);
            if (hold !== (reset_edges[j] <= start_wait + test_wait + 1))
                fail($sformatf("not inside the slot at edge %0d", reset_edges[j]));
            #(PERIOD / 3);
            rst_n = 1'b0;
            #1;
            check_reset_state($sformatf("at assertion in slot edge %0d", reset_edges[j]));
            repeat (3) begin
                @(posedge clk);
                #1;
                check_reset_state("held after a slot");
            end
            search(PERIOD / 2);
            follow_slots(2, -1);
            cases++;
        end

        $display("cases = %0d", cases);
        $display("dead_band_slots = %0d", dead_band_slots);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
