// Testbench stand-in of known counts, a case for the sequencer bench's reader
module logic_count_tb;
    initial begin
        $display("checks = 12");
        $display("failures = 3");
        $finish;
    end
endmodule
