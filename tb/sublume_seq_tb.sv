// DC test sequencer testbench

`timescale 1ps / 1ps

module sublume_seq_tb;

    localparam int PERIOD    = 20000;
    localparam int FIRST     = 10000;
    localparam int EVENTS    = 600;
    localparam int SETTLE    = 1000;

    localparam logic [2:0] NORMAL      = 3'b000;
    localparam logic [2:0] BIAS_ONLY   = 3'b101;
    localparam logic [2:0] FORCED_ONE  = 3'b110;
    localparam logic [2:0] FORCED_ZERO = 3'b100;

    // Channel currents, from the pin table
    localparam real BIAS_STEP   = 0.183e-3;
    localparam real MOD_STEP    = 0.434e-3;
    localparam real SENSE_RATIO = 20.0;
    localparam int  PAIRS       = 7;
    localparam int  DWELL       = 32;

    // Hold both currents within the 5% window of the sense rows. Below one bias step the window stays at 5% of
    // that step, because 5% of a zero current would demand an exact zero.
    localparam real TOLERANCE = 0.05;
    localparam real FLOOR     = TOLERANCE * BIAS_STEP;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    logic step = 1'b0;
    wire  force_out, force_data, bias_only, sense_valid;

    sublume_seq dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .step(step),
        .\force (force_out), .force_data(force_data), .bias_only(bias_only),
        .sense_valid(sense_valid)
    );

    // Channel model on the sequencer's DC test outputs
    logic       data = 1'b0;
    logic [3:0] bias_code = 4'd10;
    logic [3:0] mod_code = 4'd10;
    real        junction_current, light, out_voltage, sense_current;

    // Step the model at 100 ps instead of 0.5 ps. Only settled levels are checked here, and the
    // fine step would stretch this run from half a minute to over an hour.
    sublume_model #(.TIME_STEP(100e-12)) channel (
        .data(data), .bias_code(bias_code), .mod_code(mod_code),
        .\force (force_out), .force_data(force_data), .bias_only(bias_only),
        .junction(junction_current), .light(light), .out(out_voltage), .sense(sense_current)
    );

    integer seed = 42;
    integer failures = 0;
    integer checks = 0;
    integer edge_index = -1;
    time    last_edge_time = 0;
    time    last_reset_time = 0;

    // Expected transitions, each with the window of edges it may land on
    logic [2:0] pending_mode [$];
    integer     pending_first [$];
    integer     pending_last [$];

    logic [2:0] model_mode = NORMAL;
    logic [2:0] current_mode = NORMAL;
    integer     entered_edge = 0;
    logic       in_reset = 1'b1;

    // Coverage counters
    integer entered [0:7];
    integer valid_seen = 0;
    integer on_edge = 0;
    integer near_edge = 0;
    integer late_window = 0;

    // Channel state, with its own seed so that the tester events stay as they were
    integer code_seed = 7;
    integer pair_index = 0;
    integer window_start = 0;
    logic   valid_before = 1'b0;
    integer channel_checks [0:4][0:PAIRS-1];
    real    worst_current = 0.0;
    real    worst_sense = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    function automatic integer random_range(input integer low, input integer high);
        random_range = low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic logic [2:0] advance(input logic [2:0] mode);
        case (mode)
            BIAS_ONLY:   advance = FORCED_ONE;
            FORCED_ONE:  advance = FORCED_ZERO;
            FORCED_ZERO: advance = BIAS_ONLY;
            default:     advance = mode;
        endcase
    endfunction

    // Code pairs, bias code in the high nibble
    function automatic logic [7:0] code_pair(input integer index);
        case (index)
            0:       code_pair = {4'd0, 4'd0};
            1:       code_pair = {4'd15, 4'd15};
            2:       code_pair = {4'd0, 4'd15};
            3:       code_pair = {4'd15, 4'd0};
            4:       code_pair = {4'd10, 4'd10};
            5:       code_pair = {4'd1, 4'd1};
            default: code_pair = {4'd5, 4'd12};
        endcase
    endfunction

    function automatic string mode_name(input logic [2:0] mode);
        case (mode)
            NORMAL:      mode_name = "normal";
            BIAS_ONLY:   mode_name = "bias only";
            FORCED_ONE:  mode_name = "forced one";
            FORCED_ZERO: mode_name = "forced zero";
            default:     mode_name = "illegal";
        endcase
    endfunction

    // First clock edge at or after a time, and whether the time falls on it
    function automatic integer edge_at_or_after(input time at);
        if (at <= FIRST) edge_at_or_after = 0;
        else edge_at_or_after = (at - FIRST + PERIOD - 1) / PERIOD;
    endfunction

    function automatic bit on_clock_edge(input time at);
        on_clock_edge = at >= FIRST && (at - FIRST) % PERIOD == 0;
    endfunction

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 20) $display("FAIL at %0t ps, edge %0d: %s", $time, edge_index, message);
    endtask

    function automatic real magnitude(input real value);
        magnitude = value < 0.0 ? -value : value;
    endfunction

    function automatic integer channel_state(input logic [2:0] mode, input logic one);
        case (mode)
            BIAS_ONLY:   channel_state = 0;
            FORCED_ONE:  channel_state = 1;
            FORCED_ZERO: channel_state = 2;
            default:     channel_state = one ? 4 : 3;
        endcase
    endfunction

    function automatic string state_name(input integer state);
        case (state)
            0:       state_name = "bias only";
            1:       state_name = "forced one";
            2:       state_name = "forced zero";
            3:       state_name = "normal, zero";
            default: state_name = "normal, one";
        endcase
    endfunction

    // Check the model's laser and sense currents against the codes
    task automatic check_channel(input logic [2:0] mode);
        logic  one;
        real   expected;
        real   window;
        string state;
        one = mode == FORCED_ONE || (mode == NORMAL && data);
        expected = bias_code * BIAS_STEP + (one ? mod_code * MOD_STEP : 0.0);
        window = TOLERANCE * expected > FLOOR ? TOLERANCE * expected : FLOOR;
        state = mode_name(mode);
        if (mode == NORMAL) state = {state, data ? " with a one" : " with a zero"};
        state = $sformatf("%s, codes %0d and %0d", state, bias_code, mod_code);
        channel_checks[channel_state(mode, one)][pair_index] += 1;
        if (magnitude(junction_current - expected) / window > worst_current)
            worst_current = magnitude(junction_current - expected) / window;
        if (magnitude(sense_current * SENSE_RATIO - expected) / window > worst_sense)
            worst_sense = magnitude(sense_current * SENSE_RATIO - expected) / window;

        checks = checks + 1;
        if (magnitude(junction_current - expected) > window)
            fail($sformatf("%s: laser current %.4f mA, expected %.4f mA within %.4f mA",
                           state, junction_current * 1e3, expected * 1e3, window * 1e3));
        checks = checks + 1;
        if (magnitude(sense_current - expected / SENSE_RATIO) > window / SENSE_RATIO)
            fail($sformatf("%s: SENSE %.2f uA, expected %.2f uA within %.2f uA",
                           state, sense_current * 1e6, expected / SENSE_RATIO * 1e6,
                           window / SENSE_RATIO * 1e6));
    endtask

    // Apply new codes and data when a state is entered
    task automatic start_window();
        logic [7:0] pair;
        pair_index = $unsigned($random(code_seed)) % PAIRS;
        pair = code_pair(pair_index);
        bias_code = pair[7:4];
        mod_code = pair[3:0];
        data = $random(code_seed);
        window_start = edge_index;
    endtask

    // Check the test states once sense_valid rises and normal after each dwell. Data takes a new
    // random value on every edge of a test state, so a model that followed it there would fail.
    task automatic update_channel();
        if (current_mode == NORMAL) begin
            if (edge_index - window_start >= DWELL) begin
                check_channel(NORMAL);
                start_window();
            end
        end else begin
            if (sense_valid && !valid_before) check_channel(current_mode);
            data = $random(code_seed);
        end
        valid_before = sense_valid;
    endtask

    // Queue a transition that the synchronisers delay by a number of edges
    task automatic expect_transition(input logic [2:0] target, input time at, input integer delay);
        integer first_edge;
        first_edge = edge_at_or_after(at) + delay;
        pending_mode.push_back(target);
        pending_first.push_back(first_edge);
        pending_last.push_back(on_clock_edge(at) ? first_edge + 1 : first_edge);
        model_mode = target;
    endtask

    // Check the outputs just after every clock edge
    always @(posedge clk) begin
        edge_index = edge_index + 1;
        last_edge_time = $time;
        #(SETTLE) check_edge();
    end

    task automatic check_edge();
        logic [2:0] actual;
        logic       expected_valid;
        actual = {force_out, force_data, bias_only};
        checks = checks + 1;
        if ((^{actual, sense_valid}) === 1'bx) begin
            fail($sformatf("unknown output %b %b", actual, sense_valid));
            return;
        end
        if (in_reset) begin
            if (actual != NORMAL || sense_valid) fail("outputs not cleared in reset");
            current_mode = NORMAL;
            start_window();
            valid_before = 1'b0;
            return;
        end
        if (pending_mode.size() > 0 && edge_index >= pending_first[0]) begin
            if (actual == pending_mode[0]) begin
                current_mode = pending_mode[0];
                entered_edge = edge_index;
                entered[current_mode] = entered[current_mode] + 1;
                start_window();
                if (edge_index > pending_first[0]) late_window = late_window + 1;
                void'(pending_mode.pop_front());
                void'(pending_first.pop_front());
                void'(pending_last.pop_front());
            end else if (edge_index >= pending_last[0]) begin
                fail($sformatf("%s not entered by edge %0d", mode_name(pending_mode[0]), pending_last[0]));
                current_mode = pending_mode[0];
                entered_edge = edge_index;
                start_window();
                void'(pending_mode.pop_front());
                void'(pending_first.pop_front());
                void'(pending_last.pop_front());
            end
        end
        if (actual != current_mode)
            fail($sformatf("outputs %b, expected %s", actual, mode_name(current_mode)));
        expected_valid = current_mode != NORMAL && edge_index - entered_edge >= 32;
        checks = checks + 1;
        if (sense_valid !== expected_valid)
            fail($sformatf("sense_valid %b, expected %b, %0d edges into %s",
                           sense_valid, expected_valid, edge_index - entered_edge,
                           mode_name(current_mode)));
        if (sense_valid && edge_index == entered_edge + 32) valid_seen = valid_seen + 1;
        update_channel();
    endtask

    // Outputs may change only on a clock edge or when reset is asserted
    always @(force_out or force_data or bias_only or sense_valid) begin
        if ($time != last_edge_time && $time != last_reset_time && $time != 0)
            fail("output changed between clock edges");
    end

    always @(negedge rst_n) last_reset_time = $time;

    // Pick a time near a chosen clock edge, often right on it
    function automatic time event_time(input integer edges_ahead);
        integer target_edge;
        integer choice;
        time    base;
        target_edge = edge_at_or_after($time) + edges_ahead;
        base = FIRST + target_edge * PERIOD;
        choice = random_range(0, 99);
        if (choice < 30) begin
            event_time = base;
        end else if (choice < 45) begin
            event_time = random_range(0, 1) ? base + random_range(1, 20) : base - random_range(1, 20);
        end else begin
            event_time = base + random_range(1, PERIOD - 1);
        end
    endfunction

    task automatic wait_until(input time at);
        if (at > $time) #(at - $time);
        if (on_clock_edge($time)) on_edge = on_edge + 1;
        else if ((($time - FIRST) % PERIOD) <= 20 || (($time - FIRST) % PERIOD) >= PERIOD - 20)
            near_edge = near_edge + 1;
    endtask

    task automatic release_reset(input time at);
        wait_until(at);
        rst_n = 1'b1;
        in_reset = 1'b0;
        current_mode = NORMAL;
        model_mode = NORMAL;
        if (test_en) expect_transition(BIAS_ONLY, at, 4);
    endtask

    task automatic pulse_reset(input time at);
        wait_until(at);
        rst_n = 1'b0;
        in_reset = 1'b1;
        pending_mode.delete();
        pending_first.delete();
        pending_last.delete();
        model_mode = NORMAL;
        #1;
        checks = checks + 1;
        if ({force_out, force_data, bias_only, sense_valid} !== 4'b0000)
            fail("reset did not clear the outputs at once");
        release_reset(event_time(random_range(1, 4)));
    endtask

    task automatic toggle_test_en(input time at);
        wait_until(at);
        test_en = ~test_en;
        expect_transition(test_en ? BIAS_ONLY : NORMAL, at, 2);
    endtask

    task automatic pulse_step(input time at);
        wait_until(at);
        step = 1'b1;
        if (test_en) expect_transition(advance(model_mode), at, 2);
        wait_until(event_time(random_range(2, 8)));
        step = 1'b0;
    endtask

    initial begin
        integer index;
        integer pair;
        integer choice;
        time    at;
        string  line;
        $timeformat(-12, 0, "", 0);
        for (index = 0; index < 8; index = index + 1) entered[index] = 0;
        for (index = 0; index < 5; index = index + 1)
            for (pair = 0; pair < PAIRS; pair = pair + 1) channel_checks[index][pair] = 0;
        $display("sequencer bench: %0d random events, seed %0d", EVENTS, seed);

        // Release the power-on reset
        release_reset(event_time(3));

        // Drive random events with a gap of 5 to 80 cycles
        for (index = 0; index < EVENTS; index = index + 1) begin
            at = event_time(random_range(5, 80));
            choice = random_range(0, 99);
            if (choice < 6) pulse_reset(at);
            else if (choice < (test_en ? 20 : 55)) toggle_test_en(at);
            else pulse_step(at);
            if ((index + 1) % 100 == 0)
                $display("  %0d events, %0d checks, %0d failures", index + 1, checks, failures);
        end

        // Let the last transition and sense_valid settle
        #(100 * PERIOD);
        if (pending_mode.size() > 0) fail("transitions still pending at the end");

        $display("entered: bias only %0d, forced one %0d, forced zero %0d, normal %0d",
                 entered[BIAS_ONLY], entered[FORCED_ONE], entered[FORCED_ZERO], entered[NORMAL]);
        $display("sense_valid asserted on time %0d times", valid_seen);

        // Report the model readings of each state and code pair, and fail on any left out
        $display("model readings by state and code pair (bias/mod):");
        line = "                ";
        for (pair = 0; pair < PAIRS; pair = pair + 1)
            line = {line, $sformatf("%6s", $sformatf("%0d/%0d", code_pair(pair) >> 4, code_pair(pair) & 8'hf))};
        $display("%s", line);
        for (index = 0; index < 5; index = index + 1) begin
            line = $sformatf("  %-14s", state_name(index));
            for (pair = 0; pair < PAIRS; pair = pair + 1) begin
                line = {line, $sformatf("%6d", channel_checks[index][pair])};
                if (channel_checks[index][pair] == 0)
                    fail($sformatf("no model check in %s at codes %0d and %0d", state_name(index),
                                   code_pair(pair) >> 4, code_pair(pair) & 8'hf));
            end
            $display("%s", line);
        end
        $display("largest model error as a share of its window: laser current %.4f, SENSE %.4f",
                 worst_current, worst_sense);
        $display("input edges on a clock edge %0d, within 20 ps of one %0d, transitions on the later edge %0d",
                 on_edge, near_edge, late_window);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
