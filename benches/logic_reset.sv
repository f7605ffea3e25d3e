// Reset test of the range-select logic

`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD_NS   = 1.0e6;
    localparam int  RESET_CLOCKS = 2;
    localparam int  IDLE_CLOCKS  = 2;
    localparam int  AFTER_CLOCKS = 3;
    localparam int  LIMIT_CLOCKS = 40;

    // Comparator decisions of one two-step conversion: coarse code 245, then high code 14.
    // The high step keeps a bit on a low CMP, so its pattern is the code inverted.
    localparam logic [15:0] DECISIONS = {8'd245, ~8'd14};

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic       fine = 1'b0;
    logic [7:0] d, b, code;
    logic [3:0] vernier, fine_code;
    logic       enr, eni, selm, sell, enp, ent, selv, fine_string, done;
    logic [2:0] flag;

    int samples = 0;
    int bits = 0;
    int unknowns = 0;
    int clocks = 0;
    int decision = 0;

    // Every port meets the signal of its own name
    ladder_sar logic_core (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // Stop a run that never finishes
    always @(posedge clk) begin
        clocks++;
        if (clocks > LIMIT_CLOCKS)
            $fatal(1, "TIMEOUT after %0d clocks", LIMIT_CLOCKS);
    end

    // Count unknown bits in one named output
    function automatic int count_unknown(input logic [7:0] value, input int width);
        int count = 0;
        for (int i = 0; i < width; i++)
            if ($isunknown(value[i]))
                count++;
        return count;
    endfunction

    task automatic report(input string name, input logic [7:0] value, input int width, inout int seen);
        int count = count_unknown(value, width);
        string text = "";
        bits += width;
        if (count > 0) begin
            for (int i = width - 1; i >= 0; i--)
                text = {text, $sformatf("%b", value[i])};
            $display("UNKNOWN %s: %s", name, text);
            seen += count;
        end
    endtask

    // Sample every output of the logic
    task automatic sample(input string label);
        int seen = 0;
        report("d", d, 8, seen);
        report("b", b, 8, seen);
        report("enr", {7'd0, enr}, 1, seen);
        report("eni", {7'd0, eni}, 1, seen);
        report("selm", {7'd0, selm}, 1, seen);
        report("sell", {7'd0, sell}, 1, seen);
        report("enp", {7'd0, enp}, 1, seen);
        report("ent", {7'd0, ent}, 1, seen);
        report("selv", {7'd0, selv}, 1, seen);
        report("vernier", {4'd0, vernier}, 4, seen);
        report("fine_string", {7'd0, fine_string}, 1, seen);
        report("flag", {5'd0, flag}, 3, seen);
        report("code", code, 8, seen);
        report("fine_code", {4'd0, fine_code}, 4, seen);
        report("done", {7'd0, done}, 1, seen);
        samples++;
        unknowns += seen;
        $display("sample %0d %s: %0d unknown bits", samples, label, seen);
    endtask

    // Give the comparator's decision on each falling edge
    always @(negedge clk) begin
        if ((eni || sell || selm) && decision < 16) begin
            cmp <= DECISIONS[15 - decision];
            decision++;
        end else begin
            cmp <= 1'b0;
        end
    end

    initial begin
        // Assert reset before the first clock edge
        // Reset falls after time 0, so that it cannot race the logic's first wait for an edge.
        #10;
        rst_n = 1'b0;
        #1;
        sample("reset asserted");
        repeat (RESET_CLOCKS) begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            sample($sformatf("reset clock %0d", clocks));
        end

        // Release reset between clock edges
        @(negedge clk);
        rst_n = 1'b1;
        #1;
        sample("reset released");
        repeat (IDLE_CLOCKS) begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            sample($sformatf("idle clock %0d", clocks));
        end

        // Run one whole conversion
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #(PERIOD_NS / 4);
        start = 1'b0;
        sample($sformatf("start clock %0d", clocks));
        do begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            sample($sformatf("conversion clock %0d", clocks));
        end while (done !== 1'b1);

        $display("result: flag %0d code %0d", flag, code);

        // Sample the held result
        repeat (AFTER_CLOCKS) begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            sample($sformatf("done clock %0d", clocks));
        end

        $display("summary: %0d samples, %0d bits, %0d unknown", samples, bits, unknowns);
        $finish(0);
    end

endmodule
