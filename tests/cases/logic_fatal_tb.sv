// Testbench stand-in that prints its counts and then stops on an error
module logic_fatal_tb;
    initial begin
        $display("checks = 12");
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule
