`timescale 1ns/1ps

// One frame of chirps through the sequencer and the channel model. Each chirp starts with a
// quiet 0.6 us reset, the mixer DC steps to a new value at the reset, and a 2 MHz beat tone
// runs through the rest of the chirp. gain_sel changes in the middle of every MODE_CHIRPS-th
// chirp, so the mode changes at the next reset. The differential output and gain_hi are written
// every RECORD_NS over whole tone periods of each chirp, for measure.model_frame to take the
// residual DC and the tone gain from.
module frame_tb #(
    parameter int  CHIRPS = 64,
    parameter real CHIRP_NS = 100000.0,
    parameter real RESET_NS = 600.0,
    parameter real FIRST_RESET_NS = 1003.71,  // off the clock and step grids
    parameter real STEP_NS = 1.0,
    parameter real SAMPLED_NOISE_UV = 20.0,   // estimate: kT/C and wideband noise frozen by the sample
    parameter real TONE_HZ = 2.0e6,
    parameter real TONE_MV = 10.0,            // differential amplitude at the mixer
    parameter real TONE_DELAY_NS = 200.0,     // after the reset ends, once phi1 has opened
    parameter real DC_MV = 10.0,              // differential mixer DC of the first chirp
    parameter real DC_STEP_MV = 2.0,          // added each chirp, back to DC_MV every eighth
    parameter real CM_V = 0.9,
    parameter real CM_STEP_MV = 5.0,
    parameter int  MODE_CHIRPS = 4,           // chirps in each mode, 18 dB first
    parameter real RECORD_START_NS = 10000.0, // after the reset ends
    parameter real RECORD_NS = 20.0,
    parameter int  RECORD_PERIODS = 160,
    parameter string RECORD_FILE = "frame.txt"
);

    localparam real PI = 3.141592653589793;
    localparam real PERIOD_NS = 1.0e9 / TONE_HZ;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic chirp_rst = 1'b0;
    logic gain_sel = 1'b0;
    logic phi1a, phi1, phi2, valid, gain_hi;
    real in_p, in_n, out_p, out_n;

    real dc = 0.0;
    real cm = 0.9;
    real tone = 0.0;
    real chirp_start = 0.0;   // end of this chirp's reset, ns
    logic tone_on = 1'b0;
    logic recording = 1'b0;
    integer chirp = -1;
    integer file;

    sequencer sequencer (.clk(clk), .rst_n(rst_n), .chirp_rst(chirp_rst), .gain_sel(gain_sel),
                         .phi1a(phi1a), .phi1(phi1), .phi2(phi2), .valid(valid), .gain_hi(gain_hi));

    channel_model #(.STEP_NS(STEP_NS), .SAMPLED_NOISE_UV(SAMPLED_NOISE_UV)) channel (
        .in_p(in_p), .in_n(in_n), .phi1a(phi1a), .phi1(phi1), .gain_hi(gain_hi), .out_p(out_p), .out_n(out_n));

    // 50 MHz clock
    // Its edges, the tone's updates and the record sit off the model's step grid, so that
    // no value is read in the same time step as it is written.
    initial begin
        #0.037;
        forever #10.0 clk = !clk;
    end

    // Mixer
    always @* begin
        in_p = cm + (dc + tone) / 2.0;
        in_n = cm - (dc + tone) / 2.0;
    end

    initial begin
        #(STEP_NS / 2.0);
        forever begin
            if (tone_on)
                tone = TONE_MV * 1.0e-3 * $sin(2.0 * PI * TONE_HZ * ($realtime - chirp_start - TONE_DELAY_NS) * 1.0e-9);
            else
                tone = 0.0;
            #(STEP_NS);
        end
    end

    // Chirps
    initial begin
        file = $fopen(RECORD_FILE, "w");
        $fdisplay(file, "# frame: chirps %0d, tone %g Hz, tone amplitude %g V, record step %g ns, periods %0d",
                  CHIRPS, TONE_HZ, TONE_MV * 1.0e-3, RECORD_NS, RECORD_PERIODS);
        #100.0 rst_n = 1'b1;
        #(FIRST_RESET_NS - 100.0);
        for (int k = 0; k < CHIRPS; k++) begin
            chirp = k;
            dc = (DC_MV + DC_STEP_MV * (k % 8)) * 1.0e-3;
            cm = CM_V + CM_STEP_MV * 1.0e-3 * (k % 8);
            chirp_rst = 1'b1;
            $fdisplay(file, "chirp %0d %.4f %.9e %0d", k, $realtime, dc, gain_sel);
            #(RESET_NS) chirp_rst = 1'b0;
            chirp_start = $realtime;
            #(TONE_DELAY_NS) tone_on = 1'b1;
            #(CHIRP_NS / 2.0 - RESET_NS - TONE_DELAY_NS);
            if ((k + 1) % MODE_CHIRPS == 0)
                gain_sel = !gain_sel;
            #(CHIRP_NS / 2.0) tone_on = 1'b0;
        end
        $fclose(file);
        $finish;
    end

    // Valid edges
    always @(posedge valid) $fdisplay(file, "valid %0d %.4f", chirp, $realtime);
    always @(negedge valid) if (chirp >= 0) $fdisplay(file, "invalid %0d %.4f", chirp, $realtime);

    // Record over whole tone periods
    always begin
        wait (chirp >= 0);
        #(RESET_NS + RECORD_START_NS);
        for (int n = 0; n < RECORD_PERIODS * PERIOD_NS / RECORD_NS; n++) begin
            $fdisplay(file, "out %0d %.4f %.9e %0d", chirp, $realtime, out_p - out_n, gain_hi);
            #(RECORD_NS);
        end
        wait (chirp_rst);
    end

endmodule
