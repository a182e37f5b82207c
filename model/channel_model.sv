`timescale 1ns/1ps

// Real-number model of one FRAME-NULL channel, differential path only. The gain is the
// product of the block gains, A = G_m R2 D_IN D_OUT A_F with G_m = (x/(1+x))/R_S, and every
// pole is stepped every STEP_NS by its exact discrete update for an input held over the step.
// C_IN and C_OUT are storages that phi1a and phi1 drive as S_IN and S_OUT do, so a missing
// sample leaves the mixer DC and the chain's own offset at the output. gain_hi switches the
// core to its 30 dB transimpedance and poles at once, as the OTA's mode switches do.
module channel_model #(
    parameter real STEP_NS = 0.1,     // fixed time step of the pole updates
    parameter real VDD = 1.8,

    // Gain
    // Defaults are the typical corner, from the model bench at tt on the extracted core.
    parameter real X = 1.04,              // effective gm R_S, body effect included
    parameter real R_S_OHM = 204.9,
    parameter real R2_OHM = 3772.0,       // core transimpedance at 1 MHz, R2 less the loop's error
    parameter real D_IN = 0.9247,         // C_IN divider with the gate load
    parameter real D_OUT = 0.9399,        // C_OUT divider with the driver gate
    parameter real A_F = 0.9848,          // follower gain into 1 pF

    // 30 dB mode
    // Its defaults are from the model bench at tt on the schematic, because the drawn core has
    // no mode switches yet. The C_OUT divider came out the same in both modes there, so it
    // keeps the extracted value.
    parameter real R2_30_OHM = 14757.0,
    parameter real D_OUT_30 = 0.9399,

    // Poles, MHz
    // The core has one real pole and a pair, given by its natural frequency and Q (a Q under
    // 0.5 is two real poles).
    parameter real F_SOURCE_MHZ = 156.0,
    parameter real F_GM_MHZ = 689.0,
    parameter real F_CORE_MHZ = 44.19,
    parameter real F_PAIR_MHZ = 294.3,
    parameter real Q_PAIR = 0.930,
    parameter real F_DRIVER_MHZ = 577.8,
    parameter real F_CORE_30_MHZ = 40.07,
    parameter real F_PAIR_30_MHZ = 336.1,
    parameter real Q_PAIR_30 = 1.032,

    // Storage, input-referred where the unit is mV
    // The chain's own offset is one sigma of the offset row's mismatch run before auto-zero,
    // because a nominal run has none.
    parameter real TAU_IN_NS = 15.0,           // source and S_IN into C_IN
    parameter real TAU_OUT_NS = 35.0,          // R_B C_OUT
    parameter real OFFSET_PRE_MV = 1.26,       // chain offset that each sample stores
    parameter real STEP_IN_MV = -0.0022,       // S_IN's differential step on opening, at the gates
    parameter real STEP_OUT_MV = 0.00032,      // S_OUT's step on opening, through the 18 dB gain
    parameter real DROOP_MV_PER_US = -6.5e-8,  // drift of the held input

    // Noise frozen by each sample, rms
    // ngspice's devices are silent in a transient, so no block run gives it. The frame run
    // sets the estimate of kT/C and the chain's wideband noise through R_B C_OUT.
    parameter real SAMPLED_NOISE_UV = 0.0,
    parameter int SEED = 1
) (
    input  real  in_p,    // mixer output behind its 500 ohm per side, V
    input  real  in_n,
    input  logic phi1a,   // S_IN closed while high (C_IN stores the input)
    input  logic phi1,    // S_OUT closed while high (C_OUT stores the OTA output)
    input  logic gain_hi, // 30 dB mode while high
    output real  out_p,   // ADC inputs, V, common mode vdd/2
    output real  out_n
);

    localparam real PI = 3.141592653589793;
    localparam real T = STEP_NS * 1.0e-9;

    // Gain
    localparam real G_M = (X / (1.0 + X)) / R_S_OHM;
    localparam real A = G_M * R2_OHM * D_IN * D_OUT * A_F;
    localparam real A_30 = G_M * R2_30_OHM * D_IN * D_OUT_30 * A_F;

    // Pole updates, y += k (x - y)
    localparam real K_SOURCE = 1.0 - $exp(-2.0 * PI * F_SOURCE_MHZ * 1.0e6 * T);
    localparam real K_GM = 1.0 - $exp(-2.0 * PI * F_GM_MHZ * 1.0e6 * T);
    localparam real K_DRIVER = 1.0 - $exp(-2.0 * PI * F_DRIVER_MHZ * 1.0e6 * T);
    localparam real K_IN = 1.0 - $exp(-STEP_NS / TAU_IN_NS);
    localparam real K_OUT = 1.0 - $exp(-STEP_NS / TAU_OUT_NS);

    // Core of each mode, index 0 for 18 dB and 1 for 30 dB
    real transimpedance [2];
    real divider [2];
    real k_core [2];
    real p11 [2], p12 [2], p21 [2], p22 [2];

    // Pair, y'' + 2 sigma y' + w0^2 y = w0^2 x
    // Its exact update is e^(AT) about the settled state (x, 0). C and S stand for cos(wd T)
    // and sin(wd T)/wd, or cosh and sinh/wa above critical damping, so one form covers both.
    task automatic pair_update(input int mode, input real f_pair_mhz, input real q_pair);
        real w0, sigma, discriminant, wd, c, sine, decay;
        w0 = 2.0 * PI * f_pair_mhz * 1.0e6;
        sigma = w0 / (2.0 * q_pair);
        discriminant = w0 * w0 - sigma * sigma;
        wd = $sqrt(discriminant < 0.0 ? -discriminant : discriminant);
        c = discriminant >= 0.0 ? $cos(wd * T) : $cosh(wd * T);
        sine = wd * T < 1.0e-9 ? T : (discriminant >= 0.0 ? $sin(wd * T) : $sinh(wd * T)) / wd;
        decay = $exp(-sigma * T);
        p11[mode] = decay * (c + sigma * sine);
        p12[mode] = decay * sine;
        p21[mode] = -decay * w0 * w0 * sine;
        p22[mode] = decay * (c - sigma * sine);
    endtask

    initial begin
        transimpedance[0] = R2_OHM;
        transimpedance[1] = R2_30_OHM;
        divider[0] = D_OUT;
        divider[1] = D_OUT_30;
        k_core[0] = 1.0 - $exp(-2.0 * PI * F_CORE_MHZ * 1.0e6 * T);
        k_core[1] = 1.0 - $exp(-2.0 * PI * F_CORE_30_MHZ * 1.0e6 * T);
        pair_update(0, F_PAIR_MHZ, Q_PAIR);
        pair_update(1, F_PAIR_30_MHZ, Q_PAIR_30);
    end

    // Path state, differential volts
    real source = 0.0;       // mixer voltage behind the source pole
    real held_in = 0.0;      // input stored on C_IN
    real drift = 0.0;        // droop of the held input since S_IN opened
    real step_in = 0.0;      // S_IN's step on the gates
    real gate = 0.0;         // transconductor gates
    real current = 0.0;      // drain current into the summing nodes, A
    real core = 0.0;
    real pair_error = 0.0;   // pair output less its input
    real pair_slope = 0.0;   // its time derivative, V/s
    real pair = 0.0;         // OTA output, op - on
    real previous_error = 0.0;
    real held_out = 0.0;     // OTA output stored on C_OUT
    real step_out = 0.0;     // S_OUT's step on the driver gates
    real driver_gate = 0.0;
    real output_diff = 0.0;

    integer seed = SEED;
    int     mode = 0;

    logic phi1a_last = 1'b0;
    logic phi1_last = 1'b0;

    initial begin
        out_p = VDD / 2.0;
        out_n = VDD / 2.0;
    end

    always #(STEP_NS) begin
        // Source, 500 ohm into C_IN and the gates
        source = source + K_SOURCE * ((in_p - in_n) - source);

        // C_IN and S_IN
        // Opening S_IN lands its step on the gates. The step is the difference of the two
        // switches' charge, so it reaches C_OUT only while phi1 is still high.
        if (phi1a === 1'b1) begin
            held_in = held_in + K_IN * (source - held_in);
            drift = 0.0;
            step_in = 0.0;
            gate = 0.0;
        end else begin
            if (phi1a_last === 1'b1)
                step_in = STEP_IN_MV * 1.0e-3;
            drift = drift + DROOP_MV_PER_US * 1.0e-3 * STEP_NS * 1.0e-3;
            gate = D_IN * (source - held_in - drift) + step_in;
        end

        // Transconductor, its own offset referred to the gates
        current = current + K_GM * (G_M * (gate + D_IN * OFFSET_PRE_MV * 1.0e-3) - current);

        // Core, OTA in R2 feedback
        mode = gain_hi === 1'b1 ? 1 : 0;
        core = core + k_core[mode] * (transimpedance[mode] * current - core);
        previous_error = pair - core;
        pair_error = p11[mode] * previous_error + p12[mode] * pair_slope;
        pair_slope = p21[mode] * previous_error + p22[mode] * pair_slope;
        pair = core + pair_error;

        // C_OUT, S_OUT and R_B
        // While phi1 is high the driver gates sit at vref through R_B, so C_OUT takes up the OTA
        // output with R_B C_OUT. What it has not taken up when S_OUT opens stays as offset.
        // S_OUT's step lands on the driver gates whatever the mode, so it goes through the
        // 18 dB gain, while the sampled noise is input-referred in the mode of the sample.
        if (phi1 === 1'b1) begin
            held_out = held_out + K_OUT * (pair - held_out);
            step_out = 0.0;
        end else if (phi1_last === 1'b1) begin
            step_out = STEP_OUT_MV * 1.0e-3 * A / A_F
                       + SAMPLED_NOISE_UV * 1.0e-6 * $dist_normal(seed, 0, 1000000) / 1.0e6
                         * (mode == 1 ? A_30 : A) / A_F;
        end
        driver_gate = divider[mode] * (pair - held_out) + step_out;

        // Followers into 1 pF
        output_diff = output_diff + K_DRIVER * (A_F * driver_gate - output_diff);
        out_p = VDD / 2.0 + output_diff / 2.0;
        out_n = VDD / 2.0 - output_diff / 2.0;

        phi1a_last = phi1a;
        phi1_last = phi1;
    end

endmodule
