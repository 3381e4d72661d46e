// Self-checking testbench of autotrim_dual_cal around two of the model's comparators

module tb_autotrim_dual_cal;

    timeunit 1ns;
    timeprecision 1ps;

    localparam int PERIOD = 100;
    localparam int COMPARATOR_DELAY = 250;
    localparam int CAL_FALL_EDGE = 38;
    localparam int DONE_EDGE = 40;
    localparam int CODES = 64;
    localparam int CHANNELS = 2;

    localparam int CORNERS = 3;
    localparam string CORNER_NAMES[CORNERS] = '{"tt", "slow_cold", "fast_hot"};

    logic       clk;
    logic       rst_n = 1'b1;
    logic [3:0] period = 4'd0;
    logic       pair = 1'b0;
    logic       decision_a;
    logic       decision_b;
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

    // One-channel logic on channel A's comparator, whose slots fall where A's do
    logic [5:0] single_code;
    logic       single_cal;
    logic       single_done;
    logic       single_hold;
    logic       single_valid;

    // Both channels share the corner's curve, each with its own offset and sense
    int trip_cal_uv[CODES];
    int trip_normal_uv[CODES];
    string curve_name;
    int offset_uv[CHANNELS] = '{0, 0};
    int sense_uv[CHANNELS] = '{0, 0};
    int failures = 0;
    int cases = 0;
    int both_blanked_cycles = 0;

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

    autotrim_cal single (
        .clk     (clk),
        .rst_n   (rst_n),
        .decision(decision_a),
        .period  (period),
        .code    (single_code),
        .cal     (single_cal),
        .done    (single_done),
        .hold    (single_hold),
        .valid   (single_valid)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Channel views
    logic [5:0] code[CHANNELS];
    logic       cal[CHANNELS];
    logic       hold[CHANNELS];
    logic       sel[CHANNELS];
    logic       valid[CHANNELS];
    logic       decision[CHANNELS];

    assign code = '{code_a, code_b};
    assign cal = '{cal_a, cal_b};
    assign hold = '{hold_a, hold_b};
    assign sel = '{sel_a, sel_b};
    assign valid = '{valid_a, valid_b};
    assign decision = '{decision_a, decision_b};

    // Comparators
    // While cal is high both inputs sit on the line. decision is high when the input
    // lies above the trip point, and follows it after a fixed delay. An exact tie reads low.
    function automatic int overdrive_uv(input logic [5:0] trial_code, input logic centring,
                                        input int sense, input int offset);
        int curve = centring ? trip_cal_uv[trial_code] : trip_normal_uv[trial_code];
        return (centring ? 0 : sense) - offset - curve;
    endfunction

    for (genvar channel = 0; channel < CHANNELS; channel++) begin : comparator
        logic high;
        logic delayed;

        initial delayed = 1'b0;
        always_comb high = overdrive_uv(code[channel], cal[channel], sense_uv[channel], offset_uv[channel]) > 0;
        always @(high) delayed <= #(COMPARATOR_DELAY) high;
    end

    assign decision_a = comparator[0].delayed;
    assign decision_b = comparator[1].delayed;

    // Output latches and multiplexers of the macro
    logic latch_a;
    logic latch_b;
    logic out_a;
    logic out_b;

    always_latch if (!hold_a) latch_a = decision_a;
    always_latch if (!hold_b) latch_b = decision_b;
    assign out_a = sel_a ? latch_b : latch_a;
    assign out_b = sel_b ? latch_a : latch_b;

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

    function automatic string channel_name(input int channel);
        return channel == 0 ? "A" : "B";
    endfunction

    // Expected result of a search, done again on the curve
    function automatic logic [5:0] searched_code(input int offset);
        logic [5:0] result = 6'd0;
        for (int bit_index = 5; bit_index >= 0; bit_index--)
            if (offset + trip_cal_uv[result | (6'd1 << bit_index)] < 0) result |= 6'd1 << bit_index;
        return result;
    endfunction

    // Offset that puts a channel's trip point at a code the given distance above the line, in uV
    function automatic int offset_at(input logic [5:0] at_code, input int above_uv);
        return above_uv - trip_cal_uv[at_code];
    endfunction

    // Only the first failures are printed, since a broken slot fails on every edge.
    localparam int PRINTED_FAILURES = 100;

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL %s offsets %0d %0d uV period %0d pair %b at %0.1f ns: %s (codes %0d %0d cal %b%b hold %b%b sel %b%b valid %b%b done %b)",
                     curve_name, offset_uv[0], offset_uv[1], period, pair, $realtime, what, code_a, code_b,
                     cal_a, cal_b, hold_a, hold_b, sel_a, sel_b, valid_a, valid_b, done);
    endtask

    task automatic check_reset_state(input string when);
        for (int channel = 0; channel < CHANNELS; channel++)
            if (code[channel] !== 6'd32 || cal[channel] !== 1'b1 || hold[channel] !== 1'b0
                    || sel[channel] !== 1'b0 || valid[channel] !== 1'b0)
                fail($sformatf("reset state of %s %s", channel_name(channel), when));
        if (done !== 1'b0) fail({"done in reset ", when});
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

    // Release, then follow both searches edge by edge
    task automatic calibrate(input int release_after_edge_ns, input int stop_at_edge);
        logic [5:0] previous_code[CHANNELS];
        logic [5:0] expected[CHANNELS];
        int         trial_bit;

        for (int channel = 0; channel < CHANNELS; channel++) expected[channel] = searched_code(offset_uv[channel]);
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
            for (int channel = 0; channel < CHANNELS; channel++) begin
                if (edge_count >= 13 && edge_count <= CAL_FALL_EDGE && (edge_count - 13) % 5 == 0) begin
                    if (trial_bit >= 0) begin
                        if (code[channel][trial_bit] !== 1'b1 || (code[channel] & ((6'd1 << trial_bit) - 6'd1)) !== 6'd0)
                            fail($sformatf("%s trial of bit %0d not set at edge %0d", channel_name(channel),
                                           trial_bit, edge_count));
                        if ((code[channel] >> (trial_bit + 1)) !== (expected[channel] >> (trial_bit + 1)))
                            fail($sformatf("%s wrong decision before bit %0d", channel_name(channel), trial_bit));
                    end
                end else if (code[channel] !== previous_code[channel]) begin
                    fail($sformatf("%s code moved at edge %0d", channel_name(channel), edge_count));
                end

                if (cal[channel] !== (edge_count < CAL_FALL_EDGE))
                    fail($sformatf("%s cal wrong at edge %0d", channel_name(channel), edge_count));
                if (hold[channel] !== 1'b0 || sel[channel] !== 1'b0)
                    fail($sformatf("%s hold or sel high in the search at edge %0d", channel_name(channel), edge_count));
                if (valid[channel] !== done)
                    fail($sformatf("%s valid differs from done at edge %0d", channel_name(channel), edge_count));
            end
            if (edge_count >= 13 && edge_count <= CAL_FALL_EDGE && (edge_count - 13) % 5 == 0) trial_bit--;
            previous_code = code;
            if (done !== (edge_count >= DONE_EDGE)) fail($sformatf("done wrong at edge %0d", edge_count));
            if (single_code !== code_a || single_cal !== cal_a || single_done !== done)
                fail($sformatf("A differs from autotrim_cal at edge %0d", edge_count));
        end

        for (int channel = 0; channel < CHANNELS; channel++)
            if (code[channel] !== expected[channel])
                fail($sformatf("%s final code, expected %0d", channel_name(channel), expected[channel]));
    endtask

    // Fixed-seed generator, the same in every simulator
    int unsigned random_state = 32'd24680;

    function automatic int next_random(input int range);
        random_state = random_state * 32'd1103515245 + 32'd12345;
        return int'((random_state >> 8) % range);
    endfunction

    // Searches on one curve
    // Each channel in turn takes the ties on the calibration curve and both range
    // ends, while the other takes a fixed-seed offset. Then both take fixed-seed
    // offsets and release phases across 25 mV either side, and each one of the pair is
    // driven beyond the range. Outputs stay put after done with slots off.
    task automatic run_curve();
        int ties[6] = '{0, 1, 31, 32, 33, 63};

        period = 4'd0;
        for (int channel = 0; channel < CHANNELS; channel++) begin
            foreach (ties[i]) begin
                for (int nudge = 0; nudge < 2; nudge++) begin
                    offset_uv[channel] = -trip_cal_uv[ties[i]] + nudge;
                    offset_uv[1 - channel] = next_random(50001) - 25000;
                    pair = nudge[0];
                    calibrate(PERIOD / 2, 0);
                    apply_reset(2);
                    cases++;
                end
            end
        end

        offset_uv = '{31000, -33000};
        calibrate(PERIOD / 2, 0);
        apply_reset(2);
        offset_uv = '{-32000, 34000};
        calibrate(PERIOD / 2, 0);
        apply_reset(2);
        cases += 2;

        repeat (16) begin
            offset_uv[0] = next_random(50001) - 25000;
            offset_uv[1] = next_random(50001) - 25000;
            pair = next_random(2) == 1;
            calibrate(1 + next_random(PERIOD - 2), 0);
            hold_after_done();
            apply_reset(2);
            cases++;
        end
    endtask

    task automatic hold_after_done();
        logic [5:0] final_code[CHANNELS];

        final_code = code;
        repeat (200) begin
            @(posedge clk);
            #1;
            for (int channel = 0; channel < CHANNELS; channel++)
                if (code[channel] !== final_code[channel] || cal[channel] !== 1'b0 || hold[channel] !== 1'b0
                        || sel[channel] !== 1'b0 || valid[channel] !== 1'b1 || done !== 1'b1)
                    fail($sformatf("%s outputs moved after done with slots off", channel_name(channel)));
        end
    endtask

    // Slot reference
    // It runs both channels' slot sequences from done, one edge at a time, and the
    // logic's outputs are compared with it 1 ns after every edge. A's slot starts every
    // interval from done, B's half an interval earlier. A slot's outcome is read from
    // decision as the synchroniser saw it, two edges before the decision edge.
    int         start_wait;
    int         test_wait;
    int         slot_length;
    int         interval;
    int         since_done;
    int         slot_edge[CHANNELS];
    int         slots_seen[CHANNELS];
    int         code_changes[CHANNELS];
    logic [5:0] present[CHANNELS];
    logic       up_next[CHANNELS];
    logic [2:0] seen[CHANNELS];

    always @(posedge clk) begin
        seen[0] <= {seen[0][1:0], decision_a};
        seen[1] <= {seen[1][1:0], decision_b};
    end

    function automatic logic [5:0] saturated(input int value);
        if (value < 0) return 6'd0;
        if (value > CODES - 1) return 6'(CODES - 1);
        return 6'(value);
    endfunction

    task automatic begin_reference();
        interval = period >= 4'd2 ? 1 << (int'(period) + 4) : 0;
        since_done = 0;
        for (int channel = 0; channel < CHANNELS; channel++) begin
            slot_edge[channel] = -1;
            slots_seen[channel] = 0;
            code_changes[channel] = 0;
            present[channel] = code[channel];
            up_next[channel] = 1'b1;
        end
    endtask

    function automatic logic slot_starts(input int channel);
        if (interval == 0) return 1'b0;
        if (channel == 0) return since_done % interval == 0;
        return since_done % interval == interval / 2;
    endfunction

    task automatic step_channel(input int channel, output logic expected_hold, output logic expected_own_valid);
        logic [5:0] start_code;
        logic [5:0] test_code;
        logic [5:0] expected;
        logic       expected_cal;
        string      name = channel_name(channel);

        if (slot_edge[channel] >= 0) slot_edge[channel]++;
        if (slot_edge[channel] > slot_length) begin
            slot_edge[channel] = -1;
            slots_seen[channel]++;
        end
        if (slot_starts(channel)) begin
            if (slot_edge[channel] >= 0) fail($sformatf("%s slot due while one runs", name));
            slot_edge[channel] = 0;
        end

        start_code = up_next[channel] ? saturated(int'(present[channel]) + 3) : saturated(int'(present[channel]) - 2);
        test_code = up_next[channel] ? saturated(int'(present[channel]) + 1) : present[channel];
        expected = present[channel];
        if (slot_edge[channel] >= 0 && slot_edge[channel] < start_wait) begin
            expected = start_code;
        end else if (slot_edge[channel] >= start_wait && slot_edge[channel] < start_wait + test_wait) begin
            expected = test_code;
        end else if (slot_edge[channel] == start_wait + test_wait) begin
            if (up_next[channel] && seen[channel][2]) expected = test_code;
            if (!up_next[channel] && !seen[channel][2]) expected = saturated(int'(present[channel]) - 1);
            if (expected != present[channel]) code_changes[channel]++;
            present[channel] = expected;
            up_next[channel] = !up_next[channel];
        end

        expected_hold = slot_edge[channel] >= 0 && slot_edge[channel] <= start_wait + test_wait + 1;
        expected_cal = slot_edge[channel] >= 0 && slot_edge[channel] < start_wait + test_wait;
        expected_own_valid = slot_edge[channel] < 0;

        if (code[channel] !== expected)
            fail($sformatf("%s code, expected %0d at slot edge %0d", name, expected, slot_edge[channel]));
        if (hold[channel] !== expected_hold) fail($sformatf("%s hold at slot edge %0d", name, slot_edge[channel]));
        if (cal[channel] !== expected_cal) fail($sformatf("%s cal at slot edge %0d", name, slot_edge[channel]));
        if (sel[channel] !== (pair && expected_hold))
            fail($sformatf("%s sel at slot edge %0d", name, slot_edge[channel]));
    endtask

    // Both channels, the ports, the one-channel logic and the blanked count
    // With pair high the ports no longer show each channel's own valid, so there hold
    // alone marks a channel as blanked.
    task automatic step_reference();
        logic expected_hold[CHANNELS];
        logic expected_own_valid[CHANNELS];
        logic blanked[CHANNELS];
        logic expected_valid;
        logic shown_open;
        logic shown_decision;

        since_done++;
        for (int channel = 0; channel < CHANNELS; channel++)
            step_channel(channel, expected_hold[channel], expected_own_valid[channel]);

        for (int channel = 0; channel < CHANNELS; channel++) begin
            expected_valid = pair ? !expected_hold[0] || !expected_hold[1] : expected_own_valid[channel];
            if (valid[channel] !== expected_valid)
                fail($sformatf("%s valid at slot edge %0d", channel_name(channel), slot_edge[channel]));

            // A valid port shows an open latch, its own or the other channel's.
            shown_open = sel[channel] ? !hold[1 - channel] : !hold[channel];
            shown_decision = sel[channel] ? decision[1 - channel] : decision[channel];
            if (valid[channel] === 1'b1 && (!shown_open
                    || (channel == 0 ? out_a : out_b) !== shown_decision))
                fail($sformatf("%s port not live while valid", channel_name(channel)));

            blanked[channel] = hold[channel] !== 1'b0 || (!pair && valid[channel] !== 1'b1);
        end
        if (blanked[0] && blanked[1]) both_blanked_cycles++;
        if (done !== 1'b1) fail("done fell");

        if (single_code !== code_a || single_cal !== cal_a || single_hold !== hold_a || single_done !== done
                || (!pair && single_valid !== valid_a))
            fail("A differs from autotrim_cal");
    endtask

    task automatic follow_edges(input int edges);
        repeat (edges) begin
            @(posedge clk);
            #1;
            step_reference();
        end
    endtask

    // Follow until both channels have ended the given number of slots
    task automatic follow_slots(input int slots);
        int limit = slots * interval + slot_length + 4;

        for (int edge_count = 0; edge_count < limit; edge_count++) begin
            @(posedge clk);
            #1;
            step_reference();
            if (slots_seen[0] == slots && slots_seen[1] == slots) return;
        end
        fail($sformatf("%0d slots expected, %0d and %0d seen", slots, slots_seen[0], slots_seen[1]));
    endtask

    // Follow to the given edge of a channel's first slot
    task automatic follow_to_slot_edge(input int channel, input int stop_slot_edge);
        for (int edge_count = 0; edge_count < interval + slot_length + 4; edge_count++) begin
            @(posedge clk);
            #1;
            step_reference();
            if (slots_seen[channel] == 0 && slot_edge[channel] == stop_slot_edge) return;
        end
        fail($sformatf("%s never reached slot edge %0d", channel_name(channel), stop_slot_edge));
    endtask

    // Release from a held reset and wait for done
    task automatic search(input int release_after_edge_ns);
        @(posedge clk);
        #(release_after_edge_ns);
        rst_n = 1'b1;
        for (int edge_count = 1; edge_count <= DONE_EDGE; edge_count++) begin
            @(posedge clk);
            #1;
            if (done !== (edge_count >= DONE_EDGE)) fail($sformatf("done wrong at edge %0d", edge_count));
            if (hold_a !== 1'b0 || hold_b !== 1'b0) fail($sformatf("hold high in the search at edge %0d", edge_count));
            if (valid_a !== done || valid_b !== done) fail($sformatf("valid differs from done at edge %0d", edge_count));
        end
        begin_reference();
    endtask

    // Reset, a new period, pair setting and parts, and a search
    task automatic restart(input logic [3:0] new_period, input logic new_pair, input int new_offset_a_uv,
                           input int new_offset_b_uv, input int new_sense_uv);
        apply_reset(2);
        period = new_period;
        pair = new_pair;
        offset_uv = '{new_offset_a_uv, new_offset_b_uv};
        sense_uv = '{new_sense_uv, new_pair ? new_sense_uv : -new_sense_uv};
        search(PERIOD / 2);
    endtask

    string curve_folder;
    int    reset_edges[6];

    initial begin
        if (!$value$plusargs("curves=%s", curve_folder)) $fatal(1, "no +curves=FOLDER given");
        start_wait = int'(dut.SLOT_START_WAIT);
        test_wait = int'(dut.SLOT_TEST_WAIT);
        slot_length = start_wait + test_wait + 2;
        $display("slot waits %0d and %0d cycles", start_wait, test_wait);
        apply_reset(4);

        // Both searches on the model curves of every corner
        foreach (CORNER_NAMES[i]) begin
            load_curve({curve_folder, "/trip_", CORNER_NAMES[i], ".txt"});
            run_curve();
        end

        // Reset in the middle of both searches, then a full search
        load_curve({curve_folder, "/trip_tt.txt"});
        offset_uv = '{12300, -8800};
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
        offset_uv = '{-7700, 5100};
        calibrate(PERIOD / 2, 0);
        apply_reset(2);
        cases++;

        // No slot at period 0 and 1, either pair setting
        for (int setting = 0; setting < 4; setting++) begin
            restart(4'(setting % 2), setting >= 2, offset_at(27, -300), offset_at(35, 300), 30000);
            follow_edges(4096);
            if (slot_edge[0] >= 0 || slot_edge[1] >= 0 || hold_a !== 1'b0 || hold_b !== 1'b0) fail("slot with slots off");
            cases++;
        end

        // Every period, pair low, two intervals or more, counting the cycles in which
        // both channels are blanked
        for (int k = 2; k < 16; k++) begin
            restart(4'(k), 1'b0, offset_at(40, -350), offset_at(22, 350), k % 2 == 0 ? 30000 : -30000);
            follow_slots(k < 10 ? 4 : 2);
            cases++;
        end

        // pair high, with the selects and valid followed on every edge
        for (int k = 2; k < 8; k++) begin
            restart(4'(k), 1'b1, offset_at(40, -350), offset_at(22, 350), k % 2 == 0 ? 10000 : -10000);
            follow_slots(4);
            cases++;
        end

        // Codes that saturate at both ends, in both channels
        foreach (CORNER_NAMES[i]) begin
            load_curve({curve_folder, "/trip_", CORNER_NAMES[i], ".txt"});
            restart(2, 1'(i % 2), 40000, -40000, 30000);
            follow_slots(6);
            if (code_a !== 6'd0 || code_b !== 6'd63) fail("codes left 0 and 63");
            restart(2, 1'(1 - i % 2), -40000, 40000, -30000);
            follow_slots(6);
            if (code_a !== 6'd63 || code_b !== 6'd0) fail("codes left 63 and 0");
            cases += 2;
        end

        // Reset asserted at every phase of each channel's slot, either pair setting
        load_curve({curve_folder, "/trip_tt.txt"});
        reset_edges = '{0, start_wait - 1, start_wait + test_wait - 1, start_wait + test_wait,
                        start_wait + test_wait + 1, start_wait + test_wait + 2};
        for (int channel = 0; channel < CHANNELS; channel++) begin
            foreach (reset_edges[j]) begin
                restart(2, 1'(j % 2), offset_at(22, -300), offset_at(41, 300), 30000);
                follow_to_slot_edge(channel, reset_edges[j]);
                if (hold[channel] !== (reset_edges[j] <= start_wait + test_wait + 1))
                    fail($sformatf("%s not inside the slot at edge %0d", channel_name(channel), reset_edges[j]));
                #(PERIOD / 3);
                rst_n = 1'b0;
                #1;
                check_reset_state($sformatf("at assertion in %s slot edge %0d", channel_name(channel), reset_edges[j]));
                repeat (3) begin
                    @(posedge clk);
                    #1;
                    check_reset_state("held after a slot");
                end
                search(PERIOD / 2);
                follow_slots(2);
                cases++;
            end
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("both_blanked_cycles = %0d", both_blanked_cycles);
        $finish;
    end

endmodule
