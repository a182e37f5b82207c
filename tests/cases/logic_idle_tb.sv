// Testbench stand-in that reports no failures because it checked nothing
module logic_idle_tb;
    initial begin
        $display("checks = 0");
        $display("failures = 0");
        $finish;
    end
endmodule
