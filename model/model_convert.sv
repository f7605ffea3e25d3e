// Model conversion testbench

`timescale 1ns / 1ps

module model_convert;

    localparam real PERIOD_NS  = 1.0e6;
    localparam int  MAX_CLOCKS = 20;

    real        rsense;
    logic       clk, rst_n, start, cmp, enr, eni, selm, sell, enp, ent, selv, fine_string, done;
    logic [7:0] d, b, code;
    logic [3:0] vernier, fine_code;
    logic [2:0] flag;

    // Standard mode
    logic       fine = 1'b0;

    // Every port meets the signal of its own name
    oshen_ladder_model dut (.*);

    // Corner parameters, written by benches/model.py into the folder given with -I
`ifdef MODEL_PARAMS
    `include "model_params.svh"
`endif

    // Every port meets the signal of its own name
    ladder_sar logic_core (.*);

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    string values;
    int    file, status, clocks, count;
    real   value;

    // Convert each sensor of +values=FILE (ohm, one a line) and print its flag, code and clocks
    initial begin
        if (!$value$plusargs("values=%s", values))
            $fatal(1, "no +values=FILE given");
        file = $fopen(values, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", values);

        // Reset between rising edges
        rsense = 1.0e12;
        rst_n  = 1'b0;
        start  = 1'b0;
        #(PERIOD_NS * 1.25);
        rst_n = 1'b1;

        count = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%f\n", value);
            if (status == -1)
                break;
            if (status != 1)
                $fatal(1, "unreadable sensor value in %s", values);

            // Start on the next rising edge
            rsense = value;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;

            // Count clocks to DONE
            clocks = 0;
            while (done !== 1'b1) begin
                if (clocks > MAX_CLOCKS)
                    $fatal(1, "no DONE within %0d clocks at %g ohm", MAX_CLOCKS, value);
                @(negedge clk);
                clocks++;
            end
            $display("result %e %0d %0d %0d", value, flag, code, clocks);
            count++;
        end
        $fclose(file);

        if (count == 0)
            $fatal(1, "no sensor value in %s", values);
        $finish;
    end

endmodule
