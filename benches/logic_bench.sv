// Range-select logic testbench

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD_NS    = 1.0e6;
    localparam real OPEN_OHM     = 1.0e12;
    localparam int  DONE_CLOCKS  = 20;
    localparam int  STEP_CLOCKS  = 8;
    localparam int  FINE_CLOCKS  = 4;
    localparam int  WAIT_CLOCKS  = 30;
    localparam int  HOLD_CLOCKS  = 3;
    localparam int  RESET_CLOCKS = 2;
    localparam int  LIMIT_CLOCKS = 40000;

    localparam int LOW_LIMIT  = 23;
    localparam int HIGH_START = 241;
    localparam int TOP_START  = 252;
    localparam int OPEN_CODE  = 255;
    localparam int FLAG_SHORT = 7;
    localparam int FLAG_HIGH  = 5;
    localparam int FLAG_TOP   = 6;

    localparam real FINE_SEGMENTS = 256.0 + 15.0 / 16.0;
    localparam int  FINE_STEPS    = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       fine = 1'b0;
    real        rsense = OPEN_OHM;
    real        top_sensor = -1.0;   // sensor from the first top-step clock on, where not negative
    logic       cmp;
    logic [7:0] d, b, code;
    logic       enr, eni, selm, sell, enp, ent, selv, fine_string, done;
    logic [3:0] vernier, fine_code;
    logic [2:0] flag;
    logic [6:0] switches;
    logic [4:0] fine_lines;
    logic [27:0] analog_lines;

    int clocks = 0;
    int cases = 0;
    int checks = 0;
    int failures = 0;

    // Every port meets the signal of its own name
    ladder_sar logic_core (.*);

    // Every port meets the signal of its own name
    oshen_ladder_model channel (.*);

    assign switches     = {enr, eni, selm, sell, enp, ent, selv};
    assign fine_lines   = {vernier, fine_string};
    assign analog_lines = {d, b, switches, fine_lines};

    always #(PERIOD_NS / 2) clk = ~clk;

    // Stop a bench that hangs
    always @(posedge clk) begin
        clocks++;
        if (clocks > LIMIT_CLOCKS)
            $fatal(1, "TIMEOUT after %0d clocks", LIMIT_CLOCKS);
    end

    // Range map of the model's nominal parameters
    function automatic int divider_code(input real value, input real reference);
        real scaled = $floor(256.0 * value / (value + reference));
        return (scaled > 255.0) ? 255 : $rtoi(scaled);
    endfunction

    function automatic int high_code(input real value);
        real balance = channel.VCM_V * (1.0 / value + 1.0 / channel.RP_OHM) / channel.ILSB_A;
        int  result = $rtoi($ceil(balance)) - 1;
        return (result < 0) ? 0 : (result > 255) ? 255 : result;
    endfunction

    function automatic int low_flag(input int value);
        if (value == 0)
            return FLAG_SHORT;
        else if (value < LOW_LIMIT)
            return 0;
        else if (value < 128)
            return 1;
        else
            return 2;
    endfunction

    task automatic ideal(input real value, output int expected_flag, output int expected_code);
        int coarse = divider_code(value, channel.RM_OHM);
        if (coarse <= LOW_LIMIT) begin
            expected_code = divider_code(value, channel.RL_OHM);
            expected_flag = low_flag(expected_code);
        end else if (coarse >= TOP_START) begin
            expected_code = divider_code(value, channel.RPT_OHM);
            expected_flag = FLAG_TOP;
        end else if (coarse >= HIGH_START) begin
            expected_code = high_code(value);
            expected_flag = FLAG_HIGH;
        end else begin
            expected_code = coarse;
            expected_flag = (coarse < 128) ? 3 : 4;
        end
    endtask

    // Sensors in the middle of a code's span
    function automatic real divider_sensor(input int value, input real reference);
        return reference * (value + 0.5) / (255.5 - value);
    endfunction

    function automatic real high_sensor(input int value);
        return 1.0 / ((value + 0.5) * channel.ILSB_A / channel.VCM_V - 1.0 / channel.RP_OHM);
    endfunction

    // Fine-mode range map: the largest c + f/16 with (c + f/16)/(256 15/16) at or below the divider
    task automatic fine_codes(input real value, input real reference, output int value_code, output int value_fine);
        real steps = $floor(FINE_STEPS * FINE_SEGMENTS * value / (value + reference));
        int  count = (steps > 4095.0) ? 4095 : $rtoi(steps);
        value_code = count / FINE_STEPS;
        value_fine = count % FINE_STEPS;
    endtask

    // Fine mode runs the top step from coarse code 241 and has no high step
    task automatic fine_ideal(input real value, output int expected_flag, output int expected_code,
                              output int expected_fine);
        int coarse, coarse_fine;
        fine_codes(value, channel.RM_OHM, coarse, coarse_fine);
        if (coarse <= LOW_LIMIT) begin
            fine_codes(value, channel.RL_OHM, expected_code, expected_fine);
            expected_flag = low_flag(expected_code);
        end else if (coarse >= HIGH_START) begin
            fine_codes(value, channel.RPT_OHM, expected_code, expected_fine);
            expected_flag = FLAG_TOP;
        end else begin
            expected_code = coarse;
            expected_fine = coarse_fine;
            expected_flag = (coarse < 128) ? 3 : 4;
        end
    endtask

    // Sensor in the middle of a fine step
    function automatic real fine_sensor(input int value_code, input int value_fine, input real reference);
        real position = value_code + (value_fine + 0.5) / FINE_STEPS;
        return reference * position / (FINE_SEGMENTS - position);
    endfunction

    // Count one check and report a miss
    task automatic check(input string label, input string what, input bit ok,
                         input string expected, input string seen);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s, expected %s, seen %s", label, what, expected, seen);
        end
    endtask

    // Move to a quarter period after the next rising edge
    task automatic next_clock();
        @(posedge clk);
        #(PERIOD_NS / 4);
    endtask

    // Check that the logic sits idle with every switch open
    task automatic check_idle(input string label, input string when);
        check(label, {"switches open ", when}, switches === 7'd0, "0000000", $sformatf("%b", switches));
        check(label, {"DONE low ", when}, done === 1'b0, "0", $sformatf("%b", done));
        check(label, {"D, B, V and FINE low ", when}, {d, b, fine_lines} === 21'd0, "0",
              $sformatf("D %0d B %0d V %0d FINE %b", d, b, vernier, fine_string));
    endtask

    // Convert one sensor and check its result and sequencing
    task automatic convert(input string label, input real value, input int restart_clock,
                           output int done_clock);
        int   expected_flag, expected_code;
        bit   expect_low, expect_high, expect_top;
        bit   coarse_seen = 0, low_seen = 0, high_seen = 0, enr_in_high = 0, reference_in_high = 0, both_references = 0;
        bit   top_seen = 0, vt_off_in_top = 0, others_in_top = 0, both_far_ends = 0;
        bit   released = 1, held = 1, fine_lines_seen = 0;
        logic [2:0] done_flag;
        logic [7:0] done_code;
        string steps_expected, steps_seen;

        ideal(value, expected_flag, expected_code);
        if (top_sensor >= 0.0) begin
            expected_flag = FLAG_TOP;
            expected_code = divider_code(top_sensor, channel.RPT_OHM);
        end
        expect_high = (expected_flag == FLAG_HIGH);
        expect_top  = (expected_flag == FLAG_TOP);
        expect_low  = (expected_flag == FLAG_SHORT) || (expected_flag <= 2);
        rsense = value;
        cases++;
        done_clock = 0;

        // Pulse START across one rising edge
        start = 1'b1;
        next_clock();
        start = 1'b0;
        check(label, "DONE low after START", done === 1'b0, "0", $sformatf("%b", done));
        coarse_seen = selm;

        // Follow the conversion clock by clock
        for (int clock = 1; clock <= WAIT_CLOCKS && done_clock == 0; clock++) begin
            if (clock == restart_clock)
                start = 1'b1;
            next_clock();
            start = 1'b0;
            if (eni || enp || selv) begin
                high_seen = 1;
                if (enr)
                    enr_in_high = 1;
                if (selm || sell)
                    reference_in_high = 1;
            end
            if (ent) begin
                if (!top_seen && top_sensor >= 0.0)
                    rsense = top_sensor;
                top_seen = 1;
                if (!enr)
                    vt_off_in_top = 1;
                if (selm || sell || eni || selv)
                    others_in_top = 1;
            end
            if (enp && ent)
                both_far_ends = 1;
            if (sell)
                low_seen = 1;
            if (selm && sell)
                both_references = 1;
            if (fine_lines !== 5'd0)
                fine_lines_seen = 1;
            if (done === 1'b1)
                done_clock = clock;
        end

        // Result and sequencing
        check(label, "DONE within 20 clocks", done_clock > 0 && done_clock <= DONE_CLOCKS,
              $sformatf("1 to %0d", DONE_CLOCKS),
              (done_clock > 0) ? $sformatf("%0d", done_clock) : $sformatf("none in %0d", WAIT_CLOCKS));
        check(label, "flag", flag === expected_flag, $sformatf("%0d", expected_flag), $sformatf("%0d", flag));
        check(label, "code", code === expected_code, $sformatf("%0d", expected_code), $sformatf("%0d", code));
        steps_expected = {"coarse", expect_low ? " and low" : "", expect_high ? " and high" : "", expect_top ? " and top" : ""};
        steps_seen = {coarse_seen ? "coarse" : "no coarse", low_seen ? " and low" : "", high_seen ? " and high" : "",
                      top_seen ? " and top" : ""};
        check(label, "steps", steps_seen == steps_expected, steps_expected, steps_seen);
        check(label, "ENR low in the high step", !enr_in_high, "low", "high");
        check(label, "SELM and SELL low in the high step", !reference_in_high, "low", "high");
        check(label, "SELM and SELL never together", !both_references, "one at a time", "both high");
        check(label, "ENR high through the top step", !vt_off_in_top, "high", "low");
        check(label, "only ENR and ENT in the top step", !others_in_top, "low", "high");
        check(label, "ENP and ENT never together", !both_far_ends, "one at a time", "both high");
        check(label, "switches open at DONE", switches === 7'd0, "0000000", $sformatf("%b", switches));
        check(label, "V and FINE low in the standard mode", !fine_lines_seen, "low", "high");
        check(label, "fine code 0 in the standard mode", fine_code === 4'd0, "0", $sformatf("%0d", fine_code));

        // Result held and switches open until the next START
        done_flag = flag;
        done_code = code;
        repeat (HOLD_CLOCKS) begin
            next_clock();
            if (switches !== 7'd0)
                released = 0;
            if (flag !== done_flag || code !== done_code || done !== 1'b1)
                held = 0;
        end
        check(label, "switches open after DONE", released, "0000000", $sformatf("%b", switches));
        check(label, "flag, code and DONE held", held,
              $sformatf("%0d %0d 1", done_flag, done_code), $sformatf("%0d %0d %b", flag, code, done));

        $display("case %s: rsense %g ohm, expected flag %0d code %0d, seen flag %0d code %0d, done after %0d clocks",
                 label, value, expected_flag, expected_code, flag, code, done_clock);

        // Recover from a conversion that never ended
        if (done_clock == 0) begin
            rst_n = 1'b0;
            next_clock();
            rst_n = 1'b1;
        end
    endtask

    // Pull reset in the middle of a conversion
    task automatic reset_during(input string label, input real value, input int reset_clock);
        int done_clock;
        rsense = value;
        start = 1'b1;
        next_clock();
        start = 1'b0;
        repeat (reset_clock)
            next_clock();
        rst_n = 1'b0;
        #1;
        check_idle(label, "at reset");
        repeat (RESET_CLOCKS)
            next_clock();
        check_idle(label, "in reset");
        rst_n = 1'b1;
        repeat (RESET_CLOCKS)
            next_clock();
        check_idle(label, "after reset without START");
        convert({label, ", next conversion"}, value, 0, done_clock);
    endtask

    // Convert one sensor in fine mode and check its result and sequencing
    // FINE falls right after the START edge and stays low through a restart, so a mode taken at
    // any other edge shows as a missing fine search.
    task automatic convert_fine(input string label, input real value, input int restart_clock,
                                output int done_clock);
        int   expected_flag, expected_code, expected_fine, expected_clocks, search_clock;
        bit   expect_low, expect_top;
        bit   coarse_seen = 0, low_seen = 0, top_seen = 0, high_seen = 0, both_references = 0, both_far_ends = 0;
        bit   string_dropped = 0, vernier_in_divider = 0, code_moved = 0, switches_moved = 0, vernier_started = 1;
        bit   released = 1, held = 1;
        logic [6:0] divider_switches;
        logic [2:0] done_flag;
        logic [7:0] done_code;
        logic [3:0] done_fine;
        string steps_expected, steps_seen;

        fine_ideal(value, expected_flag, expected_code, expected_fine);
        expect_top      = (expected_flag == FLAG_TOP);
        expect_low      = !expect_top && ((expected_flag == FLAG_SHORT) || (expected_flag <= 2));
        expected_clocks = ((expect_low || expect_top) ? 2 : 1) * STEP_CLOCKS + FINE_CLOCKS;
        search_clock    = expected_clocks - FINE_CLOCKS;
        rsense = value;
        cases++;
        done_clock = 0;
        divider_switches = 7'd0;

        // Pulse START and FINE across one rising edge
        start = 1'b1;
        fine  = 1'b1;
        next_clock();
        start = 1'b0;
        fine  = 1'b0;
        check(label, "DONE low after START", done === 1'b0, "0", $sformatf("%b", done));
        check(label, "FINE high after START", fine_string === 1'b1, "1", $sformatf("%b", fine_string));
        check(label, "V 0 after START", vernier === 4'd0, "0", $sformatf("%0d", vernier));
        coarse_seen = selm;

        // Follow the conversion clock by clock
        for (int clock = 1; clock <= WAIT_CLOCKS && done_clock == 0; clock++) begin
            if (clock == restart_clock)
                start = 1'b1;
            next_clock();
            start = 1'b0;
            if (done === 1'b1) begin
                done_clock = clock;
                break;
            end
            if (eni || enp || selv)
                high_seen = 1;
            if (sell)
                low_seen = 1;
            if (ent)
                top_seen = 1;
            if (selm && sell)
                both_references = 1;
            if (enp && ent)
                both_far_ends = 1;
            if (fine_string !== 1'b1)
                string_dropped = 1;
            if (clock < search_clock) begin
                if (vernier !== 4'd0)
                    vernier_in_divider = 1;
                divider_switches = switches;
            end else begin
                if (clock == search_clock && vernier !== 4'b1000)
                    vernier_started = 0;
                if (d !== expected_code[7:0])
                    code_moved = 1;
                if (switches !== divider_switches)
                    switches_moved = 1;
            end
        end

        // Result and sequencing
        check(label, "DONE after 12 or 20 clocks", done_clock == expected_clocks, $sformatf("%0d", expected_clocks),
              (done_clock > 0) ? $sformatf("%0d", done_clock) : $sformatf("none in %0d", WAIT_CLOCKS));
        check(label, "flag", flag === expected_flag, $sformatf("%0d", expected_flag), $sformatf("%0d", flag));
        check(label, "code", code === expected_code, $sformatf("%0d", expected_code), $sformatf("%0d", code));
        check(label, "fine code", fine_code === expected_fine, $sformatf("%0d", expected_fine),
              $sformatf("%0d", fine_code));
        steps_expected = {"coarse", expect_low ? " and low" : "", expect_top ? " and top" : ""};
        steps_seen = {coarse_seen ? "coarse" : "no coarse", low_seen ? " and low" : "", high_seen ? " and high" : "",
                      top_seen ? " and top" : ""};
        check(label, "steps", steps_seen == steps_expected, steps_expected, steps_seen);
        check(label, "SELM and SELL never together", !both_references, "one at a time", "both high");
        check(label, "ENP and ENT never together", !both_far_ends, "one at a time", "both high");
        check(label, "FINE high through the conversion", !string_dropped, "high", "low");
        check(label, "V 0 in the divider steps", !vernier_in_divider, "0", "not 0");
        check(label, "fine search from V 8", vernier_started, "8", "another value");
        check(label, "D held at the code in the fine search", !code_moved, $sformatf("%0d", expected_code), "another code");
        check(label, "switches held in the fine search", !switches_moved, $sformatf("%b", divider_switches), "changed");
        check(label, "analog lines low at DONE", analog_lines === 28'd0, "0", $sformatf("%b", analog_lines));

        // Result held and analog lines low until the next START
        done_flag = flag;
        done_code = code;
        done_fine = fine_code;
        repeat (HOLD_CLOCKS) begin
            next_clock();
            if (analog_lines !== 28'd0)
                released = 0;
            if (flag !== done_flag || code !== done_code || fine_code !== done_fine || done !== 1'b1)
                held = 0;
        end
        check(label, "analog lines low after DONE", released, "0", $sformatf("%b", analog_lines));
        check(label, "flag, code, fine code and DONE held", held,
              $sformatf("%0d %0d %0d 1", done_flag, done_code, done_fine),
              $sformatf("%0d %0d %0d %b", flag, code, fine_code, done));

        $display("case %s: rsense %g ohm, expected flag %0d code %0d fine %0d, seen flag %0d code %0d fine %0d, done after %0d clocks",
                 label, value, expected_flag, expected_code, expected_fine, flag, code, fine_code, done_clock);

        // Recover from a conversion that never ended
        if (done_clock == 0) begin
            rst_n = 1'b0;
            next_clock();
            rst_n = 1'b1;
        end
    endtask

    // Pull reset in the middle of a fine-mode conversion
    task automatic reset_during_fine(input string label, input real value, input int reset_clock);
        int done_clock;
        rsense = value;
        start = 1'b1;
        fine  = 1'b1;
        next_clock();
        start = 1'b0;
        fine  = 1'b0;
        repeat (reset_clock)
            next_clock();
        check(label, "fine search running before reset", vernier !== 4'd0, "not 0", "0");
        rst_n = 1'b0;
        #1;
        check_idle(label, "at reset");
        repeat (RESET_CLOCKS)
            next_clock();
        check_idle(label, "in reset");
        rst_n = 1'b1;
        repeat (RESET_CLOCKS)
            next_clock();
        check_idle(label, "after reset without START");
        convert_fine({label, ", next conversion"}, value, 0, done_clock);
    endtask

    initial begin
        int done_clock, plain_clock;
        real value;

        // Power-up reset
        #10;
        rst_n = 1'b0;
        #1;
        check_idle("power-up", "at reset");
        repeat (RESET_CLOCKS)
            next_clock();
        check_idle("power-up", "in reset");
        rst_n = 1'b1;
        repeat (RESET_CLOCKS)
            next_clock();
        check_idle("power-up", "after reset without START");

        // Short and open sensor
        convert("short sensor", 0.0, 0, done_clock);
        convert("open sensor", OPEN_OHM, 0, done_clock);

        // Every low-step code that the coarse step hands over
        // Low code 232 is the last one below coarse code 24.
        for (int value_code = 0; value_code <= 232; value_code++)
            convert($sformatf("low %0d", value_code), divider_sensor(value_code, channel.RL_OHM), 0, done_clock);

        // Every coarse code from the low step's edge up
        for (int value_code = LOW_LIMIT; value_code <= OPEN_CODE; value_code++)
            convert($sformatf("coarse %0d", value_code), divider_sensor(value_code, channel.RM_OHM), 0, done_clock);

        // Both sides of the hand-over from the high to the top step
        value = channel.RM_OHM * TOP_START / (256.0 - TOP_START);
        convert("coarse 251 at the top edge", value * 0.999, 0, done_clock);
        convert("coarse 252 at the top edge", value * 1.001, 0, done_clock);

        // Every top-step code from the hand-over up
        // Top code 224 sits just below coarse code 252 at the nominal values.
        for (int value_code = 220; value_code <= OPEN_CODE; value_code++)
            convert($sformatf("top %0d", value_code), divider_sensor(value_code, channel.RPT_OHM), 0, done_clock);

        // Top code 0, with a sensor that falls once the top step has begun
        top_sensor = 100.0;
        convert("top 0", OPEN_OHM, 0, done_clock);
        top_sensor = -1.0;

        // Every high-step code that a sensor can reach
        // Codes 11 to 17 cover coarse codes 241 to 254 at the nominal values.
        for (int value_code = 11; value_code <= 17; value_code++)
            convert($sformatf("high %0d", value_code), high_sensor(value_code), 0, done_clock);

        // START again during a conversion
        value = high_sensor(14);
        convert("START reference", value, 0, plain_clock);
        convert("START in the coarse step", value, 4, done_clock);
        check("START in the coarse step", "DONE clock unchanged", done_clock == plain_clock,
              $sformatf("%0d", plain_clock), $sformatf("%0d", done_clock));
        convert("START in the high step", value, 12, done_clock);
        check("START in the high step", "DONE clock unchanged", done_clock == plain_clock,
              $sformatf("%0d", plain_clock), $sformatf("%0d", done_clock));

        value = divider_sensor(240, channel.RPT_OHM);
        convert("START top reference", value, 0, plain_clock);
        convert("START in the top step", value, 12, done_clock);
        check("START in the top step", "DONE clock unchanged", done_clock == plain_clock,
              $sformatf("%0d", plain_clock), $sformatf("%0d", done_clock));

        // Reset during a conversion
        reset_during("reset in the coarse step", divider_sensor(60, channel.RL_OHM), 4);
        reset_during("reset in the high step", high_sensor(14), 11);
        reset_during("reset in the top step", divider_sensor(240, channel.RPT_OHM), 11);

        // Fine mode: short, 20 ohm and open sensor
        convert_fine("fine short sensor", 0.0, 0, done_clock);
        convert_fine("fine 20 ohm", 20.0, 0, done_clock);
        convert_fine("fine open sensor", OPEN_OHM, 0, done_clock);

        // Every fine code at low code 0, where the vernier lifts the foot of the string
        for (int value_fine = 0; value_fine < FINE_STEPS; value_fine++)
            convert_fine($sformatf("fine low 0.%0d", value_fine), fine_sensor(0, value_fine, channel.RL_OHM), 0,
                         done_clock);

        // Every code of each divider step in fine mode, the fine code turning with the code
        // Low code 233 is the last whole one below coarse code 24, and top code 154 the first above coarse code 241.
        for (int value_code = 1; value_code <= 233; value_code++)
            convert_fine($sformatf("fine low %0d.%0d", value_code, value_code % FINE_STEPS),
                         fine_sensor(value_code, value_code % FINE_STEPS, channel.RL_OHM), 0, done_clock);
        for (int value_code = LOW_LIMIT + 1; value_code < HIGH_START; value_code++)
            convert_fine($sformatf("fine coarse %0d.%0d", value_code, (7 * value_code) % FINE_STEPS),
                         fine_sensor(value_code, (7 * value_code) % FINE_STEPS, channel.RM_OHM), 0, done_clock);
        for (int value_code = 154; value_code <= OPEN_CODE; value_code++)
            convert_fine($sformatf("fine top %0d.%0d", value_code, (3 * value_code) % FINE_STEPS),
                         fine_sensor(value_code, (3 * value_code) % FINE_STEPS, channel.RPT_OHM), 0, done_clock);

        // Every fine code in each divider step
        for (int value_fine = 0; value_fine < FINE_STEPS; value_fine++) begin
            convert_fine($sformatf("fine low 100.%0d", value_fine), fine_sensor(100, value_fine, channel.RL_OHM), 0,
                         done_clock);
            convert_fine($sformatf("fine coarse 128.%0d", value_fine), fine_sensor(128, value_fine, channel.RM_OHM),
                         0, done_clock);
            convert_fine($sformatf("fine top 200.%0d", value_fine), fine_sensor(200, value_fine, channel.RPT_OHM), 0,
                         done_clock);
        end

        // Both sides of a fine step's edge and of a code's edge
        value = channel.RM_OHM * 60.5 / (FINE_SEGMENTS - 60.5);
        convert_fine("fine coarse 60.7 at an edge", value * 0.99999, 0, done_clock);
        convert_fine("fine coarse 60.8 at an edge", value * 1.00001, 0, done_clock);
        value = channel.RM_OHM * 61.0 / (FINE_SEGMENTS - 61.0);
        convert_fine("fine coarse 60.15 at an edge", value * 0.99999, 0, done_clock);
        convert_fine("fine coarse 61.0 at an edge", value * 1.00001, 0, done_clock);

        // Both sides of the hand-over to the low step and to the top step in fine mode
        value = channel.RM_OHM * (LOW_LIMIT + 1) / (FINE_SEGMENTS - LOW_LIMIT - 1);
        convert_fine("fine low step below coarse 24", value * 0.999, 0, done_clock);
        convert_fine("fine coarse 24 at the low edge", value * 1.001, 0, done_clock);
        value = channel.RM_OHM * HIGH_START / (FINE_SEGMENTS - HIGH_START);
        convert_fine("fine coarse 240 at the top edge", value * 0.999, 0, done_clock);
        convert_fine("fine top step from coarse 241", value * 1.001, 0, done_clock);

        // The high window of the standard mode reads in the top step
        for (int value_code = 11; value_code <= 17; value_code++)
            convert_fine($sformatf("fine at high %0d", value_code), high_sensor(value_code), 0, done_clock);

        // START again during a fine-mode conversion
        value = fine_sensor(100, 9, channel.RM_OHM);
        convert_fine("fine START reference", value, 0, plain_clock);
        convert_fine("fine START in the coarse step", value, 4, done_clock);
        check("fine START in the coarse step", "DONE clock unchanged", done_clock == plain_clock,
              $sformatf("%0d", plain_clock), $sformatf("%0d", done_clock));
        convert_fine("fine START in the fine search", value, 10, done_clock);
        check("fine START in the fine search", "DONE clock unchanged", done_clock == plain_clock,
              $sformatf("%0d", plain_clock), $sformatf("%0d", done_clock));

        value = fine_sensor(200, 5, channel.RPT_OHM);
        convert_fine("fine START top reference", value, 0, plain_clock);
        convert_fine("fine START in the top step", value, 12, done_clock);
        check("fine START in the top step", "DONE clock unchanged", done_clock == plain_clock,
              $sformatf("%0d", plain_clock), $sformatf("%0d", done_clock));
        convert_fine("fine START in the fine search after the top step", value, 18, done_clock);
        check("fine START in the fine search after the top step", "DONE clock unchanged", done_clock == plain_clock,
              $sformatf("%0d", plain_clock), $sformatf("%0d", done_clock));

        // Reset during the fine search
        reset_during_fine("reset in the fine search after the coarse step", fine_sensor(100, 9, channel.RM_OHM), 9);
        reset_during_fine("reset in the fine search after the low step", fine_sensor(0, 6, channel.RL_OHM), 18);
        reset_during_fine("reset in the fine search after the top step", fine_sensor(200, 5, channel.RPT_OHM), 17);

        // A standard conversion after fine mode
        convert("standard after fine", divider_sensor(100, channel.RM_OHM), 0, done_clock);
        convert("standard high after fine", high_sensor(14), 0, done_clock);

        $display("summary: %0d cases, %0d checks, %0d failures, %0d clocks", cases, checks, failures, clocks);
        $finish(0);
    end

endmodule
