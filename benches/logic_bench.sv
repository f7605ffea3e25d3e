// Range-select logic testbench

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD_NS    = 1.0e6;
    localparam real OPEN_OHM     = 1.0e12;
    localparam int  DONE_CLOCKS  = 20;
    localparam int  WAIT_CLOCKS  = 30;
    localparam int  HOLD_CLOCKS  = 3;
    localparam int  RESET_CLOCKS = 2;
    localparam int  LIMIT_CLOCKS = 20000;

    localparam int LOW_LIMIT  = 23;
    localparam int HIGH_START = 241;
    localparam int TOP_START  = 252;
    localparam int OPEN_CODE  = 255;
    localparam int FLAG_SHORT = 7;
    localparam int FLAG_HIGH  = 5;
    localparam int FLAG_TOP   = 6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    real        rsense = OPEN_OHM;
    real        top_sensor = -1.0;   // sensor from the first top-step clock on, where not negative
    logic       cmp;
    logic [7:0] d, b, code;
    logic       enr, eni, selm, sell, enp, ent, selv, done;
    logic [2:0] flag;
    logic [6:0] switches;

    int clocks = 0;
    int cases = 0;
    int checks = 0;
    int failures = 0;

    // Every port meets the signal of its own name
    ladder_sar logic_core (.*);

    // Every port meets the signal of its own name
    oshen_ladder_model channel (.*);

    assign switches = {enr, eni, selm, sell, enp, ent, selv};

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
    endtask

    // Convert one sensor and check its result and sequencing
    task automatic convert(input string label, input real value, input int restart_clock,
                           output int done_clock);
        int   expected_flag, expected_code;
        bit   expect_low, expect_high, expect_top;
        bit   coarse_seen = 0, low_seen = 0, high_seen = 0, enr_in_high = 0, reference_in_high = 0, both_references = 0;
        bit   top_seen = 0, vt_off_in_top = 0, others_in_top = 0, both_far_ends = 0;
        bit   released = 1, held = 1;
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

        $display("summary: %0d cases, %0d checks, %0d failures, %0d clocks", cases, checks, failures, clocks);
        $finish(0);
    end

endmodule
