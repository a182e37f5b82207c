`timescale 1ns/1ps

// Auto-zero sequencer for one channel. The chirp reset passes a two-flop synchroniser, and
// while it is high the channel samples with phi1a and phi1 high. When it falls phi1a opens
// first, phi1 three clocks later and phi2 one clock after that, and valid follows 16 clocks
// after phi2 once a complete reset has been seen since rst_n. gain_hi takes gain_sel only on
// the clock on which phi1a rises, because C_OUT holds the chain's offset times the gain.
module sequencer #(
    parameter int PHI1_DELAY  = 3,
    parameter int PHI2_DELAY  = 4,
    parameter int VALID_DELAY = 20
) (
    input  logic clk,
    input  logic rst_n,
    input  logic chirp_rst,
    input  logic gain_sel,
    output logic phi1a,
    output logic phi1,
    output logic phi2,
    output logic valid,
    output logic gain_hi
);

    localparam int COUNT_WIDTH = $clog2(VALID_DELAY + 1);

    logic                   sync_first;
    logic                   reset_sync;
    logic [COUNT_WIDTH-1:0] count;
    logic                   reset_seen_low;
    logic                   sample_taken;
    logic                   gain_first;
    logic                   gain_sync;

    // Synchroniser
    // Both flops preset high, so leaving rst_n runs one full release.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= 1'b1;
            reset_sync <= 1'b1;
        end else begin
            sync_first <= chirp_rst;
            reset_sync <= sync_first;
        end
    end

    // Clocks since the synchronised reset fell
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (reset_sync)
            count <= '0;
        else if (count != COUNT_WIDTH'(VALID_DELAY))
            count <= count + 1'b1;
    end

    // First complete reset since rst_n
    // The synchroniser comes out of rst_n high, so a reset counts only once it
    // has been seen low and has then held the sample state (phi1a and phi1 high).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_seen_low <= 1'b0;
            sample_taken   <= 1'b0;
        end else begin
            if (!reset_sync)
                reset_seen_low <= 1'b1;
            if (reset_sync && reset_seen_low && phi1a && phi1)
                sample_taken <= 1'b1;
        end
    end

    // Phases
    // Each phase is a flop, and phi1a and phi1 wait for phi2 to be low in the
    // register, so the phases never overlap. A pulse seen for one clock drops
    // phi2 and valid without a sample, which the next reset makes good.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phi1a <= 1'b1;
            phi1  <= 1'b1;
            phi2  <= 1'b0;
            valid <= 1'b0;
        end else if (reset_sync) begin
            phi1a <= !phi2;
            phi1  <= phi1 || !phi2;
            phi2  <= 1'b0;
            valid <= 1'b0;
        end else begin
            phi1a <= 1'b0;
            phi1  <= phi1 && (count < COUNT_WIDTH'(PHI1_DELAY));
            phi2  <= phi2 || (!phi1 && !phi1a && count >= COUNT_WIDTH'(PHI2_DELAY));
            valid <= phi2 && sample_taken && (count >= COUNT_WIDTH'(VALID_DELAY));
        end
    end

    // Gain mode
    // rst_n selects the 18 dB mode. gain_sel has a synchroniser of its own, so it must be
    // stable three clocks before chirp_rst rises to be sure of being taken at that reset.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_first <= 1'b0;
            gain_sync  <= 1'b0;
        end else begin
            gain_first <= gain_sel;
            gain_sync  <= gain_first;
        end
    end

    // Mode register, loaded with the rise of phi1a and held through the release and the chirp
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gain_hi <= 1'b0;
        else if (reset_sync && !phi2 && !phi1a)
            gain_hi <= gain_sync;
    end

endmodule
