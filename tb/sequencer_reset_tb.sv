`timescale 1ns/1ps

// Reset test: unknown inputs until rst_n is asserted, then no unknown output
module sequencer_reset_tb;

    localparam real CLOCK_NS = 20.0;
    localparam int  SEED = 20261219;
    localparam int  PULSES = 200;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic chirp_rst = 1'bx;
    logic gain_sel = 1'bx;
    wire  phi1a, phi1, phi2, valid, gain_hi;

    sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .chirp_rst(chirp_rst),
        .gain_sel (gain_sel),
        .phi1a    (phi1a),
        .phi1     (phi1),
        .phi2     (phi2),
        .valid    (valid),
        .gain_hi  (gain_hi)
    );

    always #(CLOCK_NS / 2.0) clk = !clk;

    // Output samples
    // Every output is sampled at both clock edges and 5 ns after every input change, from
    // 5 ns after rst_n is first asserted. The 5 ns cover a routed netlist's unit delays.
    bit monitoring = 1'b0;
    int samples = 0;
    int unknowns = 0;

    task automatic sample(input string where);
        logic [4:0] outputs;
        if (!monitoring)
            return;
        outputs = {phi1a, phi1, phi2, valid, gain_hi};
        samples++;
        for (int index = 0; index < 5; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknowns++;
                if (unknowns <= 10)
                    $display("UNKNOWN %0.1f ns %s: phi1a phi1 phi2 valid gain_hi = %b", $realtime, where, outputs);
            end
    endtask

    always @(clk) sample("clock edge");
    always @(rst_n, chirp_rst, gain_sel) begin
        #5.0;
        sample("input change");
    end

    int seed = SEED;

    initial begin
        // Unknown inputs with the clock running
        #95.0;

        // rst_n asserted while chirp_rst and gain_sel are still unknown
        rst_n = 1'b0;
        #5.0;
        monitoring = 1'b1;
        sample("rst_n asserted");
        #46.0;
        chirp_rst = 1'b0;
        #31.0;
        gain_sel = 1'b1;
        #66.3;
        rst_n = 1'b1;

        // Chirp resets and gaps of up to 40 clocks, at random phases, and gain_sel moved at
        // random phases of them, inside and outside its setup time
        repeat (PULSES) begin
            #($unsigned($random(seed)) % 40 * CLOCK_NS + $unsigned($random(seed)) % 20 + 0.5);
            chirp_rst = 1'b1;
            #($unsigned($random(seed)) % 40 * CLOCK_NS + $unsigned($random(seed)) % 20 + 0.5);
            chirp_rst = 1'b0;
            if ($unsigned($random(seed)) % 2)
                fork
                    #($unsigned($random(seed)) % 200 + 0.3) gain_sel = !gain_sel;
                join_none
        end

        // rst_n again, during a reset and during a release
        chirp_rst = 1'b1;
        #213.7;
        rst_n = 1'b0;
        #40.0;
        rst_n = 1'b1;
        #100.0;
        chirp_rst = 1'b0;
        #45.0;
        rst_n = 1'b0;
        #20.0;
        rst_n = 1'b1;
        #(40 * CLOCK_NS);

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
