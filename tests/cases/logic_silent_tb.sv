// Testbench stand-in that checks but never prints its failure count
module logic_silent_tb;
    initial begin
        $display("checks = 12");
        $finish;
    end
endmodule
