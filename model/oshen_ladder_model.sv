// Real-number model of the oshen-ladder channel
// Defaults are the nominal range map with every error term zero. Corner values come from
// benches/model.py as defparam lines, and its two tables as files named by OFFSET_TABLE and INL_TABLE.

`timescale 1ns / 1ps

module oshen_ladder_model #(
    parameter real   VDD_V        = 1.8,
    parameter real   RTOP_OHM     = 0.0,        // top switch, VDD to VT
    parameter real   RSTRING_OHM  = 1.0e6,      // RDAC string, VT to ground
    parameter real   RM_OHM       = 1.0011e6,   // RM with its select switch
    parameter real   RL_OHM       = 10.078e3,   // RL with its select switch
    parameter real   RP_OHM       = 10.243e6,   // RP with its ground switch
    parameter real   RPT_OHM      = 10.243e6,   // RP with its VT switch
    parameter real   ILSB_A       = 7.9999e-9,
    parameter real   VCM_V        = 0.9,
    parameter real   LEAK_A       = 0.0,        // off-switch leakage into SENSE
    parameter real   LEAK_TOP_A   = 0.0,        // the same with RM off and RP's VT switch on
    parameter real   OFFSET_V     = 0.0,        // comparator offset where no table is given
    parameter real   HYSTERESIS_V = 0.0,        // half the band in which the latch repeats its last decision
    parameter string OFFSET_TABLE = "",         // lines of "level_v offset_v hysteresis_v", levels rising
    parameter string INL_TABLE    = ""          // 256 lines of tap error in LSB, code 0 first
) (
    input  real        rsense,
    input  logic       clk,
    input  logic [7:0] d,
    input  logic [7:0] b,
    input  logic       enr,
    input  logic       eni,
    input  logic       selm,
    input  logic       sell,
    input  logic       enp,
    input  logic       ent,
    input  logic       selv,
    input  logic [3:0] vernier,
    input  logic       fine_string,
    output logic       cmp
);

    localparam int  MAX_LEVELS = 64;
    localparam real OPEN_OHM   = 1.0e12;
    localparam real SHORT_OHM  = 1.0e-3;    // a shorted sensor keeps a finite conductance, so no 1/0 reaches SENSE
    localparam real FINE_SEGMENTS = 256.0 + 15.0 / 16.0;

    real offset_level [0:MAX_LEVELS-1];
    real offset_value [0:MAX_LEVELS-1];
    real hysteresis_value [0:MAX_LEVELS-1];
    int  offset_count;
    real inl [0:255];

    // Load the tables
    initial begin
        string line;
        int    file, index;
        real   level, value, hysteresis;

        offset_count = 0;
        for (index = 0; index < 256; index++)
            inl[index] = 0.0;

        if (OFFSET_TABLE != "") begin
            file = $fopen(OFFSET_TABLE, "r");
            if (file == 0)
                $fatal(1, "cannot open the offset table %s", OFFSET_TABLE);
            while ($fgets(line, file)) begin
                if ($sscanf(line, "%f %f %f", level, value, hysteresis) != 3)
                    $fatal(1, "unreadable line in %s: %s", OFFSET_TABLE, line);
                if (offset_count == MAX_LEVELS)
                    $fatal(1, "more than %0d levels in %s", MAX_LEVELS, OFFSET_TABLE);
                if (offset_count > 0 && level <= offset_level[offset_count-1])
                    $fatal(1, "levels of %s do not rise", OFFSET_TABLE);
                offset_level[offset_count]     = level;
                offset_value[offset_count]     = value;
                hysteresis_value[offset_count] = hysteresis;
                offset_count++;
            end
            $fclose(file);
            if (offset_count < 2)
                $fatal(1, "fewer than two levels in %s", OFFSET_TABLE);
        end

        if (INL_TABLE != "") begin
            file = $fopen(INL_TABLE, "r");
            if (file == 0)
                $fatal(1, "cannot open the INL table %s", INL_TABLE);
            index = 0;
            while ($fgets(line, file)) begin
                if ($sscanf(line, "%f", value) != 1)
                    $fatal(1, "unreadable line in %s: %s", INL_TABLE, line);
                if (index == 256)
                    $fatal(1, "more than 256 taps in %s", INL_TABLE);
                inl[index] = value;
                index++;
            end
            $fclose(file);
            if (index != 256)
                $fatal(1, "%s holds %0d taps, not 256", INL_TABLE, index);
        end
    end

    function automatic real conductance(input real ohm);
        return (ohm >= OPEN_OHM) ? 0.0 : 1.0 / ((ohm > SHORT_OHM) ? ohm : SHORT_OHM);
    endfunction

    // Table value at an input level, linear between table levels and held beyond them
    function automatic real table_at(input real level, input logic hysteresis);
        int  index;
        real share;
        if (level <= offset_level[0])
            return hysteresis ? hysteresis_value[0] : offset_value[0];
        for (index = 1; index < offset_count; index++)
            if (level <= offset_level[index]) begin
                share = (level - offset_level[index-1]) / (offset_level[index] - offset_level[index-1]);
                return hysteresis
                    ? hysteresis_value[index-1] + share * (hysteresis_value[index] - hysteresis_value[index-1])
                    : offset_value[index-1] + share * (offset_value[index] - offset_value[index-1]);
            end
        return hysteresis ? hysteresis_value[offset_count-1] : offset_value[offset_count-1];
    endfunction

    // Threshold of SENSE against the reference, moved towards the last decision
    function automatic real threshold(input real level, input logic last);
        real offset, hysteresis;
        offset     = (offset_count == 0) ? OFFSET_V : table_at(level, 1'b0);
        hysteresis = (offset_count == 0) ? HYSTERESIS_V : table_at(level, 1'b1);
        return last ? offset - hysteresis : offset + hysteresis;
    endfunction

    // Series conductance of two branches
    function automatic real series(input real first, input real second);
        return (first + second > 0.0) ? first * second / (first + second) : 0.0;
    endfunction

    function automatic real tap_error(input logic [7:0] code);
        return inl[code];
    endfunction

    real g_ref, g_ground, i_dac, leak, segments, tap_raise, load, vt, sense, vdac, reference;

    // Divider and IDAC into SENSE
    always @* begin
        g_ref    = (selm ? 1.0 / RM_OHM : 0.0) + (sell ? 1.0 / RL_OHM : 0.0) + (ent ? 1.0 / RPT_OHM : 0.0);
        g_ground = conductance(rsense) + (enp ? 1.0 / RP_OHM : 0.0);
        i_dac    = eni ? b * ILSB_A : 0.0;
        leak     = ent ? LEAK_TOP_A : LEAK_A;

        // Fine mode holds 15/16 of a segment more in the string and raises every tap by v/16
        segments  = fine_string ? FINE_SEGMENTS : 256.0;
        tap_raise = fine_string ? vernier / 16.0 : 0.0;

        load = 1.0 / (1.0 / (RSTRING_OHM * segments / 256.0) + series(g_ref, g_ground));
        vt   = enr ? VDD_V * load / (load + RTOP_OHM) : 0.0;

        if (g_ref + g_ground > 0.0)
            sense = (g_ref * vt + i_dac + leak) / (g_ref + g_ground);
        else
            sense = VDD_V;

        vdac      = vt * (d + tap_error(d) + tap_raise) / segments;
        reference = selv ? VCM_V : vdac;
    end

    // StrongARM decision on the falling edge, held by the SR latch
    // The SR latch loads the StrongARM outputs unequally, so within the hysteresis band the
    // comparator repeats its last decision. The threshold therefore depends on CMP itself.
    initial cmp = 1'b0;

    always @(negedge clk)
        cmp <= (sense - reference) > threshold(reference, cmp);

endmodule
