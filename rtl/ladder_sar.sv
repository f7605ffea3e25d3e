// Range-select SAR logic

`timescale 1ns / 1ps

module ladder_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       fine,
    input  logic       cmp,
    output logic [7:0] d,
    output logic [7:0] b,
    output logic       enr,
    output logic       eni,
    output logic       selm,
    output logic       sell,
    output logic       enp,
    output logic       ent,
    output logic       selv,
    output logic [3:0] vernier,
    output logic       fine_string,
    output logic [2:0] flag,
    output logic [7:0] code,
    output logic [3:0] fine_code,
    output logic       done
);

    typedef enum logic [2:0] {
        IDLE        = 3'd0,
        COARSE      = 3'd1,
        LOW         = 3'd2,
        HIGH        = 3'd3,
        TOP         = 3'd4,
        FINE_SEARCH = 3'd5
    } step_t;

    localparam logic [2:0] FLAG_SHORT  = 3'd7;
    localparam logic [2:0] FLAG_LOW    = 3'd0;
    localparam logic [2:0] FLAG_LOW_1K = 3'd1;
    localparam logic [2:0] FLAG_LOW_10K = 3'd2;
    localparam logic [2:0] FLAG_MID    = 3'd3;
    localparam logic [2:0] FLAG_UPPER  = 3'd4;
    localparam logic [2:0] FLAG_HIGH   = 3'd5;
    localparam logic [2:0] FLAG_TOP    = 3'd6;

    localparam logic [7:0] LOW_LIMIT   = 8'd23;
    localparam logic [7:0] HIGH_START  = 8'd241;
    localparam logic [7:0] TOP_START   = 8'd252;

    step_t      step;
    logic [7:0] trial;
    logic [7:0] bit_mask;
    logic       keep;
    logic [7:0] result;
    logic [3:0] fine_mask;
    logic [3:0] fine_result;
    logic [2:0] fine_flag;

    // Keep rule: the high step keeps a bit when SENSE is below VCM
    assign keep        = (step == HIGH) ? ~cmp : cmp;
    assign result      = keep ? trial : (trial & ~bit_mask);
    assign fine_result = keep ? vernier : (vernier & ~fine_mask);

    // Divider code selects the flag
    function automatic logic [2:0] low_flag(input logic [7:0] value);
        if (value == 8'd0)
            return FLAG_SHORT;
        else if (value < 8'd23)
            return FLAG_LOW;
        else if (value < 8'd128)
            return FLAG_LOW_1K;
        else
            return FLAG_LOW_10K;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_switches();
            flag      <= 3'd0;
            code      <= 8'd0;
            fine_code <= 4'd0;
            done      <= 1'b0;
        end else if (step == IDLE) begin
            if (start) begin
                step        <= COARSE;
                trial       <= 8'h80;
                bit_mask    <= 8'h80;
                enr         <= 1'b1;
                selm        <= 1'b1;
                fine_string <= fine;
                done        <= 1'b0;
            end
        end else if (step == FINE_SEARCH) begin
            if (fine_mask != 4'b0001) begin
                // Next vernier bit
                vernier   <= fine_result | (fine_mask >> 1);
                fine_mask <= fine_mask >> 1;
            end else begin
                finish(fine_flag, trial, fine_result);
            end
        end else if (bit_mask != 8'h01) begin
            // Next trial bit
            trial    <= result | (bit_mask >> 1);
            bit_mask <= bit_mask >> 1;
        end else begin
            case (step)
                COARSE: begin
                    if (result <= LOW_LIMIT) begin
                        // Swap RM for RL and search again
                        step     <= LOW;
                        trial    <= 8'h80;
                        bit_mask <= 8'h80;
                        selm     <= 1'b0;
                        sell     <= 1'b1;
                    end else if (result >= TOP_START || (fine_string && result >= HIGH_START)) begin
                        // Swap RM for RP from VT and search again
                        // Fine mode reads the high window as a divider too, so that the vernier can refine it.
                        step     <= TOP;
                        trial    <= 8'h80;
                        bit_mask <= 8'h80;
                        selm     <= 1'b0;
                        ent      <= 1'b1;
                    end else if (result >= HIGH_START) begin
                        // Ground VT before the IDAC drives SENSE
                        step     <= HIGH;
                        trial    <= 8'h80;
                        bit_mask <= 8'h80;
                        enr      <= 1'b0;
                        selm     <= 1'b0;
                        enp      <= 1'b1;
                        eni      <= 1'b1;
                        selv     <= 1'b1;
                    end else begin
                        close_divider((result < 8'd128) ? FLAG_MID : FLAG_UPPER, result);
                    end
                end

                LOW:     close_divider(low_flag(result), result);
                TOP:     close_divider(FLAG_TOP, result);
                default: finish(FLAG_HIGH, result, 4'd0);
            endcase
        end
    end

    // Return to idle with every switch open
    task automatic release_switches();
        step        <= IDLE;
        trial       <= 8'd0;
        bit_mask    <= 8'd0;
        enr         <= 1'b0;
        eni         <= 1'b0;
        selm        <= 1'b0;
        sell        <= 1'b0;
        enp         <= 1'b0;
        ent         <= 1'b0;
        selv        <= 1'b0;
        vernier     <= 4'd0;
        fine_mask   <= 4'd0;
        fine_flag   <= 3'd0;
        fine_string <= 1'b0;
    endtask

    // Hold the divider code and search the vernier, or close a standard conversion
    // The switches stay as the divider step left them.
    task automatic close_divider(input logic [2:0] value_flag, input logic [7:0] value_code);
        if (fine_string) begin
            step      <= FINE_SEARCH;
            trial     <= value_code;
            vernier   <= 4'b1000;
            fine_mask <= 4'b1000;
            fine_flag <= value_flag;
        end else begin
            finish(value_flag, value_code, 4'd0);
        end
    endtask

    // Close a conversion
    task automatic finish(input logic [2:0] value_flag, input logic [7:0] value_code,
                          input logic [3:0] value_fine);
        release_switches();
        flag      <= value_flag;
        code      <= value_code;
        fine_code <= value_fine;
        done      <= 1'b1;
    endtask

    // Trial code goes to the RDAC in divider steps and to the IDAC in the high step
    assign d = (step == HIGH) ? 8'd0 : trial;
    assign b = (step == HIGH) ? trial : 8'd0;

endmodule
