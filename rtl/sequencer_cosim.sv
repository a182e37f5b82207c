`timescale 1ns/1ps

// ngspice d_cosim wrapper: in = {gain_sel, chirp_rst, rst_n, clk}, out = {gain_hi, valid, phi2, phi1, phi1a}
module sequencer_cosim (
    input  logic [3:0] in,
    output logic [4:0] out
);

    logic clk;
    logic rst_n;
    logic chirp_rst;
    logic gain_sel;

    // Unknown inputs read as low
    // An adc_bridge passes an input between its thresholds as x, and 0 to x to 1
    // would clock the flops twice.
    assign clk       = (in[0] === 1'b1);
    assign rst_n     = (in[1] === 1'b1);
    assign chirp_rst = (in[2] === 1'b1);
    assign gain_sel  = (in[3] === 1'b1);

    sequencer core (
        .clk      (clk),
        .rst_n    (rst_n),
        .chirp_rst(chirp_rst),
        .gain_sel (gain_sel),
        .phi1a    (out[0]),
        .phi1     (out[1]),
        .phi2     (out[2]),
        .valid    (out[3]),
        .gain_hi  (out[4])
    );

endmodule
