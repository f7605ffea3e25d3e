// Testbench that does not compile

module logic_broken;
    initial begin
        $display("summary: 1 samples, 34 bits, 0 unknown")
    end
endmodule
