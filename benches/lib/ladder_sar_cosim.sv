// Range-select logic with vector ports for d_cosim

`timescale 1ns / 1ps

module ladder_sar_cosim (
    input  logic [4:0]  in_vec,
    output logic [27:0] control_vec,
    output logic [15:0] result_vec
);

    logic [7:0] d, b, code;
    logic [3:0] vernier, fine_code;
    logic [2:0] flag;
    logic       enr, eni, selm, sell, enp, ent, selv, fine_string, done;

    // ngspice lists the first port of a vector as its most significant bit
    ladder_sar logic_core (
        .rst_n       (in_vec[4]),
        .start       (in_vec[3]),
        .fine        (in_vec[2]),
        .cmp         (in_vec[1]),
        .clk         (in_vec[0]),
        .d           (d),
        .b           (b),
        .enr         (enr),
        .eni         (eni),
        .selm        (selm),
        .sell        (sell),
        .enp         (enp),
        .ent         (ent),
        .selv        (selv),
        .vernier     (vernier),
        .fine_string (fine_string),
        .flag        (flag),
        .code        (code),
        .fine_code   (fine_code),
        .done        (done)
    );

    // d_cosim hangs on an Icarus port wider than 32 bits, so the outputs take two vectors
    assign control_vec = {d, b, enr, eni, selm, sell, enp, ent, selv, vernier, fine_string};
    assign result_vec  = {flag, code, fine_code, done};

endmodule
