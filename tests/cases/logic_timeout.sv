// Testbench that runs out of clocks

module logic_timeout;
    initial begin
        $display("case short sensor: rsense 0 ohm, expected flag 7 code 0, seen flag 7 code 0, done after 16 clocks");
        $fatal(1, "TIMEOUT after 40 clocks");
    end
endmodule
