`timescale 1ns/1ps

// Self-checking testbench of the sequencer around the channel model, one case after another
module sequencer_tb;

    localparam real PI = 3.141592653589793;
    localparam real CLOCK_NS = 20.0;
    localparam real INPUT_STEP_NS = 0.5;

    // Release timing, in clocks
    localparam int PHI1_CLOCKS = 3;      // phi1a falling to phi1 falling
    localparam int PHI2_CLOCKS = 1;      // phi1 falling to phi2 rising
    localparam int VALID_CLOCKS = 16;    // phi2 rising to valid rising
    localparam int SETTLED_CLOCKS = 26;  // chirp_rst falling to the end of the release, with margin
    localparam int SETUP_CLOCKS = 3;     // gain_sel stable before chirp_rst rises

    // Mixer
    localparam real VCM_IN = 0.9;
    localparam real DC_V = 10.0e-3;      // differential
    localparam real TONE_V = 23.8e-3;    // per side
    localparam real TONE_HZ = 2.0e6;
    localparam real QUIET_NS = 160.0;    // chirp_rst falling to the tone, past the opening of S_OUT

    // Output checks, gain of each mode
    localparam real GAIN_DB = 18.0;
    localparam real GAIN_30_DB = 30.0;
    localparam real GAIN_TOLERANCE_DB = 1.5;
    localparam real NULL_LIMIT_MV = 1.0;
    localparam real WINDOW_DELAY_NS = 100.0;  // valid rising to the start of the window
    localparam real SAMPLE_NS = 2.0;
    localparam int WINDOW_SAMPLES = 500;      // two tone periods

    logic clk = 1'b0;
    logic rst_n;
    logic chirp_rst = 1'b0;
    logic gain_sel = 1'b0;
    wire  phi1a, phi1, phi2, valid, gain_hi;
    real  in_p = VCM_IN, in_n = VCM_IN;
    real  out_p, out_n;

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

    // The chain's offset is set to the 3.8 mV of the plan's offset budget before auto-zero, so
    // that a mode change in the hold moves the output by far more than the null limit.
    channel_model #(.OFFSET_PRE_MV(3.8)) channel (
        .in_p   (in_p),
        .in_n   (in_n),
        .phi1a  (phi1a),
        .phi1   (phi1),
        .gain_hi(gain_hi),
        .out_p  (out_p),
        .out_n  (out_n)
    );

    always #(CLOCK_NS / 2.0) clk = !clk;

    // Bookkeeping
    string case_name = "power_up";
    int    failures = 0;
    int    checks = 0;
    int    windows = 0;
    int    case_windows = 0;

    // A check that fails on every clock is printed once for each case, with its count at the end.
    string failed_checks [$];
    int    failed_counts [$];

    task automatic fail(input string message);
        string key;
        failures++;
        key = {case_name, ": ", message};
        foreach (failed_checks[index])
            if (failed_checks[index] == key) begin
                failed_counts[index]++;
                return;
            end
        failed_checks.push_back(key);
        failed_counts.push_back(1);
        $display("FAIL %0.1f ns %s", $realtime, key);
    endtask

    // Mixer DC and tone
    // The tone stops for each reset and starts again at zero phase QUIET_NS after chirp_rst
    // falls. S_OUT opens five or six clocks after that fall, and a tone that starts earlier
    // is stored with the sample.
    real dc_v = DC_V;
    bit  tone_on = 1'b0;
    real tone_start = 0.0;

    always #(INPUT_STEP_NS) begin
        real tone;
        tone = tone_on ? TONE_V * $sin(2.0 * PI * TONE_HZ * 1.0e-9 * ($realtime - tone_start)) : 0.0;
        in_p = VCM_IN + dc_v / 2.0 + tone;
        in_n = VCM_IN - dc_v / 2.0 - tone;
    end

    // Stimulus events
    real chirp_rise_time = -1.0e9;
    real chirp_fall_time = -1.0e9;
    real rst_assert_time = 0.0;
    real rst_release_time = -1.0e9;
    bit  complete_reset = 1'b0;   // a full chirp reset since rst_n was last released

    always @(posedge chirp_rst) chirp_rise_time = $realtime;

    // A reset counts as complete when it starts well after rst_n's release and lasts
    // four clocks, which every clock phase passes through the synchroniser.
    always @(negedge chirp_rst) begin
        chirp_fall_time = $realtime;
        if (rst_n === 1'b1 && chirp_rise_time >= rst_release_time + 3.0 * CLOCK_NS
                && chirp_fall_time - chirp_rise_time >= 4.0 * CLOCK_NS)
            complete_reset = 1'b1;
    end

    always @(negedge rst_n) begin
        rst_assert_time = $realtime;
        complete_reset = 1'b0;
    end

    always @(posedge rst_n) rst_release_time = $realtime;

    // gain_sel's history, and the mode that the channel should be in
    // A change inside the setup time may be taken at this reset or the next, so the mode that
    // the sequencer chose is then accepted and printed, and the next reset must take the change.
    real gain_times [$] = '{0.0};
    bit  gain_values [$] = '{1'b0};
    bit  expected_mode = 1'b0;

    always @(gain_sel) begin
        gain_times.push_back($realtime);
        gain_values.push_back(gain_sel);
    end

    always @(negedge rst_n) expected_mode = 1'b0;

    function automatic bit gain_sel_at(input real at);
        bit value = gain_values[0];
        foreach (gain_times[index])
            if (gain_times[index] <= at)
                value = gain_values[index];
        return value;
    endfunction

    function automatic bit gain_sel_moved(input real from, input real to);
        foreach (gain_times[index])
            if (gain_times[index] > from && gain_times[index] <= to)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic check_mode_taken();
        real setup_time;
        bit  settled;
        setup_time = chirp_rise_time - SETUP_CLOCKS * CLOCK_NS;
        settled = gain_sel_at(setup_time);
        if (gain_hi !== 1'b0 && gain_hi !== 1'b1) begin
            fail("gain_hi unknown at the rise of phi1a");
        end else if (!gain_sel_moved(setup_time, $realtime)) begin
            if (gain_hi !== settled)
                fail($sformatf("gain_hi took %b where gain_sel was %b", gain_hi, settled));
            expected_mode = settled;
        end else begin
            expected_mode = gain_hi;
            $display("mode %0.1f ns %s: gain_sel moved inside the setup time, gain_hi took %b",
                     $realtime, case_name, gain_hi);
        end
    endtask

    function automatic bit since(input real event_time, input real low_clocks, input real high_clocks);
        real elapsed;
        elapsed = $realtime - event_time;
        return elapsed >= low_clocks * CLOCK_NS - 0.01 && elapsed <= high_clocks * CLOCK_NS + 0.01;
    endfunction

    // Phase checks
    // The phases move on rising edges, so they are sampled half a clock later, on the
    // falling edge, where each sample is one register state and a transition is counted
    // in clocks. Windows after a stimulus event are in clocks from the event to the sample.
    int   cycle = 0;
    logic last_phi1a = 1'b1, last_phi1 = 1'b1, last_phi2 = 1'b0, last_valid = 1'b0, last_gain_hi = 1'b0;
    int   phi1a_fall_cycle = -1000;
    int   phi1_fall_cycle = -1000;
    int   phi2_rise_cycle = -1000;
    int   phi2_fall_cycle = -1000;

    task automatic check_order();
        if (phi2 === 1'b1 && (phi1a !== 1'b0 || phi1 !== 1'b0))
            fail("phi2 overlaps phi1a or phi1");
        if (phi1a === 1'b1 && phi1 !== 1'b1)
            fail("phi1a high with phi1 low");
        if (valid === 1'b1 && phi2 !== 1'b1)
            fail("valid high without phi2");
    endtask

    always @(posedge clk) begin
        checks++;
        check_order();
    end

    always @(negedge clk) begin
        real newest_release;
        cycle++;
        checks++;
        newest_release = chirp_fall_time > rst_release_time ? chirp_fall_time : rst_release_time;

        if (^{phi1a, phi1, phi2, valid, gain_hi} === 1'bx) begin
            fail("a phase or gain_hi is unknown");
        end else if (rst_n !== 1'b1) begin
            if ({phi1a, phi1, phi2, valid} !== 4'b1100)
                fail("rst_n does not hold the sample state");
            if (gain_hi !== 1'b0)
                fail("rst_n does not select the 18 dB mode");
        end else begin
            check_order();
            if (valid && !complete_reset)
                fail("valid high before a complete reset since rst_n");

            // Sample state entered and left
            if (phi1a && !last_phi1a && !since(chirp_rise_time, 2.5, 4.5))
                fail("phi1a rose without a chirp reset");
            if (phi1 && !last_phi1 && !(phi1a && !last_phi1a))
                fail("phi1 rose apart from phi1a");
            if (!phi2 && last_phi2 && !since(chirp_rise_time, 2.5, 3.5))
                fail("phi2 fell without a chirp reset");
            if (!valid && last_valid && !(!phi2 && last_phi2))
                fail("valid fell apart from phi2");
            if (!phi1a && last_phi1a && !since(newest_release, 2.5, 3.5))
                fail("phi1a fell without the end of a reset");

            // Gain mode, loaded only as phi1a rises
            if (phi1a && !last_phi1a)
                check_mode_taken();
            else if (gain_hi !== last_gain_hi)
                fail("gain_hi changed apart from the rise of phi1a");

            // Release sequence
            if (!phi1a && last_phi1a)
                phi1a_fall_cycle = cycle;
            if (!phi1 && last_phi1) begin
                if (cycle - phi1a_fall_cycle != PHI1_CLOCKS)
                    fail($sformatf("phi1 fell %0d clocks after phi1a", cycle - phi1a_fall_cycle));
                phi1_fall_cycle = cycle;
            end
            if (phi2 && !last_phi2) begin
                if (last_phi1 || last_phi1a)
                    fail("phi2 rose with phi1a or phi1 still high");
                if (phi1_fall_cycle > phi2_fall_cycle && cycle - phi1_fall_cycle != PHI2_CLOCKS)
                    fail($sformatf("phi2 rose %0d clocks after phi1", cycle - phi1_fall_cycle));
                phi2_rise_cycle = cycle;
            end
            if (!phi2 && last_phi2)
                phi2_fall_cycle = cycle;
            if (valid && !last_valid && cycle - phi2_rise_cycle != VALID_CLOCKS)
                fail($sformatf("valid rose %0d clocks after phi2", cycle - phi2_rise_cycle));

            // Settled states
            if (chirp_rst === 1'b1 && since(chirp_rise_time, 5.0, 1.0e9)
                    && {phi1a, phi1, phi2, valid} !== 4'b1100)
                fail("chirp_rst high but the channel is not sampling");
            if (chirp_rst === 1'b0 && since(newest_release, SETTLED_CLOCKS, 1.0e9)
                    && {phi1a, phi1, phi2, valid} !== {3'b001, complete_reset})
                fail($sformatf("release not finished (phi1a phi1 phi2 valid = %b, a complete reset %s)",
                               {phi1a, phi1, phi2, valid}, complete_reset ? "seen" : "not seen"));
        end

        {last_phi1a, last_phi1, last_phi2, last_valid, last_gain_hi} = {phi1a, phi1, phi2, valid, gain_hi};
    end

    // Overlap between edges, which a netlist with delays could show
    always @(phi1a, phi1, phi2) begin
        #0.001;
        if (rst_n === 1'b1 && phi2 === 1'b1 && (phi1a !== 1'b0 || phi1 !== 1'b0))
            fail("phi2 overlaps phi1a or phi1 between clock edges");
    end

    // Glitches
    // Every output is a register, so any pulse is a clock long at least. Changes that
    // rst_n makes on its own are asynchronous and exempt.
    real change_time [5] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9, -1.0e9};

    task automatic note_change(input int index, input string name);
        if (rst_n === 1'b1 && $realtime - rst_assert_time > CLOCK_NS
                && $realtime - change_time[index] < CLOCK_NS - 1.0)
            fail($sformatf("%s pulse of %0.2f ns", name, $realtime - change_time[index]));
        change_time[index] = $realtime;
    endtask

    always @(phi1a) note_change(0, "phi1a");
    always @(phi1)  note_change(1, "phi1");
    always @(phi2)  note_change(2, "phi2");
    always @(valid) note_change(3, "valid");
    always @(gain_hi) note_change(4, "gain_hi");

    // Output window after each rise of valid
    // Two whole tone periods give the output's DC and the tone at 2 MHz by a one-bin
    // DFT, so the null is read with the tone running. A reset or rst_n ends the window.
    real valid_rise_time = 0.0;
    bit  window_open = 1'b0;
    bit  window_done = 1'b0;
    int  window_count = 0;
    real sum_out, sine_out, cosine_out, sine_in, cosine_in;

    always @(posedge valid) begin
        valid_rise_time = $realtime;
        window_done = 1'b0;
    end

    task automatic window_start();
        window_open = 1'b1;
        window_count = 0;
        sum_out = 0.0;
        sine_out = 0.0;
        cosine_out = 0.0;
        sine_in = 0.0;
        cosine_in = 0.0;
    endtask

    task automatic window_add();
        real phase, output_diff, input_diff;
        phase = 2.0 * PI * TONE_HZ * 1.0e-9 * $realtime;
        output_diff = out_p - out_n;
        input_diff = in_p - in_n;
        sum_out += output_diff;
        sine_out += output_diff * $sin(phase);
        cosine_out += output_diff * $cos(phase);
        sine_in += input_diff * $sin(phase);
        cosine_in += input_diff * $cos(phase);
        window_count++;
    endtask

    function automatic real tone_amplitude(input real sine, input real cosine);
        return 2.0 / WINDOW_SAMPLES * $sqrt(sine * sine + cosine * cosine);
    endfunction

    always #(SAMPLE_NS) begin
        if (valid !== 1'b1 || rst_n !== 1'b1 || chirp_rst !== 1'b0) begin
            window_open = 1'b0;
        end else if (!window_done) begin
            if (!window_open && $realtime - valid_rise_time >= WINDOW_DELAY_NS)
                window_start();
            if (window_open) begin
                window_add();
                if (window_count == WINDOW_SAMPLES)
                    window_check();
            end
        end
    end

    task automatic window_check();
        real null_mv, input_tone, output_tone, gain_db, mode_db;
        window_open = 1'b0;
        window_done = 1'b1;
        windows++;
        case_windows++;
        checks++;
        mode_db = expected_mode ? GAIN_30_DB : GAIN_DB;
        if (gain_hi !== expected_mode)
            fail($sformatf("gain_hi %b in the window, mode %b expected", gain_hi, expected_mode));
        null_mv = 1.0e3 * sum_out / WINDOW_SAMPLES / $pow(10.0, mode_db / 20.0);
        input_tone = tone_amplitude(sine_in, cosine_in);
        output_tone = tone_amplitude(sine_out, cosine_out);
        if (null_mv > NULL_LIMIT_MV || null_mv < -NULL_LIMIT_MV)
            fail($sformatf("output not nulled, %0.3f mV input-referred", null_mv));
        if (input_tone < 0.5 * TONE_V) begin
            fail("no tone at the input in the window");
        end else begin
            gain_db = 20.0 * $log10(output_tone / input_tone);
            if (gain_db > mode_db + GAIN_TOLERANCE_DB || gain_db < mode_db - GAIN_TOLERANCE_DB)
                fail($sformatf("tone gain %0.2f dB in the %0.0f dB mode", gain_db, mode_db));
            $display("window %0.1f ns %s: %0.0f dB mode, null %0.4f mV input-referred, tone gain %0.3f dB",
                     $realtime, case_name, mode_db, null_mv, gain_db);
        end
    endtask

    // Held offset after rst_n, printed only
    // Measured as the output window above, but without valid, to show what a release
    // of rst_n alone leaves on the storage.
    task automatic held_offset(input real delay_ns);
        real sum;
        sum = 0.0;
        #(delay_ns);
        repeat (WINDOW_SAMPLES) begin
            sum += out_p - out_n;
            #(SAMPLE_NS);
        end
        $display("held offset %0.1f ns %s: %0.3f mV input-referred, valid %b, gain_hi %b", $realtime, case_name,
                 1.0e3 * sum / WINDOW_SAMPLES / $pow(10.0, (gain_hi === 1'b1 ? GAIN_30_DB : GAIN_DB) / 20.0),
                 valid, gain_hi);
    endtask

    // Cases
    task automatic start_case(input string name);
        case_name = name;
        case_windows = 0;
        $display("case %0.1f ns %s", $realtime, name);
    endtask

    task automatic expect_windows(input int count);
        if (case_windows < count)
            fail($sformatf("%0d output windows measured, %0d expected", case_windows, count));
    endtask

    // A reset with the tone off; a new mixer DC can come with it.
    task automatic chirp_reset(input real length_ns, input bit new_dc);
        tone_on = 1'b0;
        if (new_dc)
            dc_v = -dc_v;
        chirp_rst = 1'b1;
        #(length_ns);
        chirp_rst = 1'b0;
        fork
            begin
                #(QUIET_NS);
                if (chirp_rst === 1'b0) begin
                    tone_start = $realtime;
                    tone_on = 1'b1;
                end
            end
        join_none
    endtask

    task automatic chirp(input real length_ns);
        #(length_ns);
    endtask

    task automatic expect_mode(input bit mode);
        checks++;
        if (expected_mode !== mode || gain_hi !== mode)
            fail($sformatf("gain_hi %b in mode %b, mode %b expected", gain_hi, expected_mode, mode));
    endtask

    // gain_sel moves a whole number of clocks before chirp_rst rises, 3.3 ns after a clock edge
    task automatic select_ahead(input bit mode, input int clocks, input bit new_dc);
        @(posedge clk);
        #3.3;
        gain_sel = mode;
        #(clocks * CLOCK_NS);
        chirp_reset(600.0, new_dc);
    endtask

    initial begin
        // Sequencer ports and registers for the timing diagram
        if ($test$plusargs("vcd")) begin
            $dumpfile("sequencer_tb.vcd");
            $dumpvars(1, sequencer_tb.dut);
        end

        // rst_n released with no reset to follow, the tone running
        // rst_n falls after time 0, so that the flops are already waiting for its edge.
        start_case("power_up");
        #1.0;
        rst_n = 1'b0;
        #202.3;
        rst_n = 1'b1;
        tone_start = $realtime;
        tone_on = 1'b1;
        chirp(1500.0);
        expect_windows(0);

        start_case("nominal");
        #7.1;
        chirp_reset(600.0, 1'b1);
        chirp(2000.0);
        expect_windows(1);

        start_case("one_clock");
        chirp_reset(20.0, 1'b0);
        chirp(2000.0);
        expect_windows(1);

        start_case("two_clocks");
        #3.9;
        chirp_reset(40.0, 1'b0);
        chirp(2000.0);
        expect_windows(1);

        start_case("long");
        chirp_reset(5000.0, 1'b1);
        chirp(2000.0);
        expect_windows(1);

        // A new reset 50 ns after the last ends (phi1 still high) and 110 ns after (phi2 up)
        start_case("during_release");
        chirp_reset(600.0, 1'b0);
        chirp(50.0);
        chirp_reset(600.0, 1'b1);
        chirp(2000.0);
        expect_windows(1);

        start_case("during_release_late");
        chirp_reset(600.0, 1'b0);
        chirp(110.0);
        chirp_reset(600.0, 1'b1);
        chirp(2000.0);
        expect_windows(1);

        start_case("back_to_back");
        repeat (3) begin
            chirp_reset(600.0, 1'b1);
            chirp(200.0);
        end
        chirp(1800.0);
        expect_windows(1);

        start_case("clock_edge");
        @(posedge clk);
        chirp_reset(30 * CLOCK_NS, 1'b1);
        chirp(2000.0);
        expect_windows(1);

        // rst_n low for 0.1 us mid-chirp, timed so that the sample closes near a tone peak;
        // valid must wait for the next complete reset, which must null the output again.
        // rst_n moves 3.3 ns after a rising edge, clear of both clock edges.
        start_case("rst_n_mid_chirp");
        chirp_reset(600.0, 1'b1);
        chirp(1700.0);
        begin
            real peak, release_time;
            peak = tone_start + 125.0 + 500.0 * $ceil(($realtime + 200.0 - tone_start - 125.0) / 500.0);
            release_time = peak - 45.0;
            release_time = CLOCK_NS * $floor((release_time - CLOCK_NS / 2.0) / CLOCK_NS) + CLOCK_NS / 2.0 + 3.3;
            #(release_time - 100.0 - $realtime);
            rst_n = 1'b0;
            #100.0;
            rst_n = 1'b1;
            $display("rst_n %0.1f ns %s: low for 100 ns, tone peak at %0.1f ns", $realtime, case_name, peak);
        end
        held_offset(700.0);
        chirp(1300.0);
        chirp_reset(600.0, 1'b0);
        chirp(2000.0);
        expect_windows(2);

        // gain_sel one clock either side of its setup time
        // Four clocks ahead it must be taken at this reset. Two clocks ahead it may be taken
        // at this reset or the next, and the next must have it.
        start_case("mode_setup_met");
        select_ahead(1'b1, SETUP_CLOCKS + 1, 1'b1);
        chirp(2000.0);
        expect_windows(1);
        expect_mode(1'b1);

        start_case("mode_setup_missed");
        select_ahead(1'b0, SETUP_CLOCKS - 1, 1'b1);
        chirp(2000.0);
        expect_windows(1);

        start_case("mode_after_setup_missed");
        chirp_reset(600.0, 1'b0);
        chirp(2000.0);
        expect_windows(1);
        expect_mode(1'b0);

        // gain_sel mid-chirp, before the output window, and taken at the next reset only
        start_case("mode_mid_chirp");
        chirp_reset(600.0, 1'b1);
        chirp(300.0);
        gain_sel = 1'b1;
        chirp(1700.0);
        expect_windows(1);
        expect_mode(1'b0);

        start_case("mode_next_reset");
        chirp_reset(600.0, 1'b0);
        chirp(2000.0);
        expect_windows(1);
        expect_mode(1'b1);

        // gain_sel in the middle of a reset, then 40 ns into the release
        start_case("mode_during_reset");
        fork
            chirp_reset(600.0, 1'b1);
            #300.0 gain_sel = 1'b0;
        join
        chirp(2000.0);
        expect_windows(1);
        expect_mode(1'b1);

        start_case("mode_during_release");
        chirp_reset(600.0, 1'b0);
        chirp(40.0);
        gain_sel = 1'b1;
        chirp(1960.0);
        expect_windows(1);
        expect_mode(1'b0);

        // rst_n in the 30 dB mode, with gain_sel moved while it is low
        start_case("mode_rst_n");
        chirp_reset(600.0, 1'b1);
        chirp(2000.0);
        expect_mode(1'b1);
        @(posedge clk);
        #3.3;
        rst_n = 1'b0;
        #50.0;
        gain_sel = 1'b0;
        #50.0;
        rst_n = 1'b1;
        chirp(1500.0);
        expect_mode(1'b0);
        gain_sel = 1'b1;
        chirp(200.0);
        chirp_reset(600.0, 1'b0);
        chirp(2000.0);
        expect_windows(2);
        expect_mode(1'b1);

        // A new mode at every reset, chosen after each output window
        start_case("mode_every_reset");
        repeat (6) begin
            gain_sel = !gain_sel;
            chirp(200.0);
            chirp_reset(600.0, 1'b1);
            chirp(1800.0);
            expect_mode(gain_sel);
        end
        expect_windows(6);

        foreach (failed_checks[index])
            if (failed_counts[index] > 1)
                $display("FAIL %s (%0d times)", failed_checks[index], failed_counts[index]);
        $display("checks = %0d", checks);
        $display("windows = %0d", windows);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
