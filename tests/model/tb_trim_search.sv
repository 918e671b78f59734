// ============================================================================
// tb_trim_search.sv   Cases of the trim search on the model
// ============================================================================

`timescale 1ns/1ps

module tb_trim_search;

    import trim_search_pkg::*;

    logic       clk, ck1, ck2, rst_n;
    logic [5:0] trim_in, trim;
    logic       trim_load;
    logic [9:0] code1, code2, dout;
    logic       valid1, valid2, dch;
    wire        dvalid;

    almtic_clocks clocks  (.*);
    almtic_model  model   (.*);
    trim_search   routine (.*);

    localparam real PI       = 3.14159265358979323846;
    localparam real RATE_HZ  = 20.0e6;
    localparam int  SAMPLES  = 16384;
    localparam real TONE_BIN = 4087.0;
    localparam real TONE_HZ  = TONE_BIN / SAMPLES * RATE_HZ;

    // from the edge where ck falls to the clk edge that reads its word
    localparam real LATENCY_NS = 14 * 6.25 - 4.7;

    // first fall of ck1, and the start of one block after the end of the
    // one before when the code stays
    localparam real CK1_FALL_NS = 32.825;
    localparam real BLOCK_GAP_NS = (SAMPLES + 42) * 50.0;

    // Window bias on the held values, and the band of one block's estimate
    // on the codes, about four times its spread at the programmed tone
    localparam real BIAS_PS     = 0.1;
    localparam real ESTIMATE_PS = 3.0;

    // skew left after a search, the residual limit of the specification
    localparam real RESIDUAL_PS = 6.0;

    string case_name, params;
    real   amplitude_codes, amplitude_v;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic report(input bit passed, input string detail);
        $display("%s: %s", passed ? "pass" : "miss", detail);
    endtask

    function automatic string side(input bit late);
        if (late)
            return "late";
        return "early";
    endfunction

    // input amplitude of a tone at the given level, full scale being 512
    // codes either side of mid-scale
    function automatic real volts_at(input real level_dbfs);
        return 512.0 * 10.0 ** (level_dbfs / 20.0) / model.gain_lsb_per_v;
    endfunction

    task automatic tone(input real frequency_hz, input real phase_rad);
        model.set_tone(amplitude_v, frequency_hz, phase_rad, 0.0);
    endtask

    // skew of channel 2 at the code, in ps, late positive
    function automatic real shift_ps(input logic [5:0] code);
        return model.tau2_ps(code) + model.bench_skew_ps;
    endfunction

    // Results in flight still carry the old input, so a change of tone or
    // skew is followed by the same discard as a code change.
    task automatic measure(input logic [5:0] code, output real f_value, output real skew_ps);
        bit ok;
        routine.discard = 42;
        routine.measure(code, ok);
        if (!ok)
            $fatal(1, "tb_trim_search: the stream stalled in %s", case_name);
        f_value = routine.f_value;
        skew_ps = routine.skew_ps;
    endtask

    task automatic wait_for_channel(input logic channel);
        logic [9:0] word;
        logic       seen;
        do
            routine.next_word(word, seen);
        while (seen !== channel);
    endtask

    // tone at beats cycles a block from fs/4, below it when beats is positive
    function automatic real beat_hz(input real beats);
        return (SAMPLES / 4.0 - beats) / SAMPLES * RATE_HZ;
    endfunction

    function automatic real wrap(input real phase_rad);
        return phase_rad - 2.0 * PI * $floor(phase_rad / (2.0 * PI));
    endfunction

    // ------------------------------------------------------------------------
    // Held values of the model
    // ------------------------------------------------------------------------

    // The model's held values before quantisation, recorded while a block
    // is captured, give F of the routine on the exact tone. The record is
    // read 1 ps after the sampling edge so that the model has written it.
    bit      recording = 1'b0;
    real     held1 [$];
    real     held2 [$];
    realtime held_time1 [$];
    realtime held_time2 [$];

    always @(negedge ck1) begin
        if (recording) begin
            #0.001;
            held1.push_back(model.held_lsb1);
            held_time1.push_back($realtime - 0.001);
        end
    end

    always @(negedge ck2) begin
        if (recording) begin
            #0.001;
            held2.push_back(model.held_lsb2);
            held_time2.push_back($realtime - 0.001);
        end
    end

    task automatic start_record();
        held1.delete();
        held2.delete();
        held_time1.delete();
        held_time2.delete();
        recording = 1'b1;
    endtask

    // Replaces the codes of the latest block with the held values and forms
    // the routine's figures on them.
    task automatic figures_on_held();
        realtime start;
        int      index1, index2;

        recording = 1'b0;
        start = routine.block_time - LATENCY_NS;
        index1 = -1;
        index2 = -1;
        foreach (held_time1[k])
            if (held_time1[k] > start - 1.0 && held_time1[k] < start + 1.0)
                index1 = k;
        foreach (held_time2[k])
            if (held_time2[k] > start + 49.0 && held_time2[k] < start + 51.0)
                index2 = k;
        if (index1 < 0 || index2 < 0 || held1.size() < index1 + SAMPLES / 2
            || held2.size() < index2 + SAMPLES / 2)
            $fatal(1, "tb_trim_search: no held values for the block of %s", case_name);
        for (int k = 0; k < SAMPLES / 2; k++) begin
            routine.first[k] = held1[index1 + k];
            routine.second[k] = held2[index2 + k];
        end
        routine.figures();
    endtask

    // phase of the tone at the first sample of the latest block
    function automatic real block_phase();
        return wrap(2.0 * PI * model.tone_frequency_hz * (routine.block_time - LATENCY_NS) * 1.0e-9
                    + model.tone_phase_rad);
    endfunction

    // ------------------------------------------------------------------------
    // Zero skew over 16 start phases
    // ------------------------------------------------------------------------

    // A phase step of 1/16 cycle alone only shifts the coherent record by
    // whole pairs and repeats F, so each step adds 1/16 of 2 pi/16384 to give
    // every block its own quantisation pattern.
    task automatic zero_skew();
        real f_plus, f_minus, slope, f_value, skew_ps, bias, sum, square, worst;

        model.noise_on = 1'b0;
        tone(TONE_HZ, 0.0);
        model.bench_skew_ps = 5.0 - model.tau2_ps(6'd32);
        measure(6'd32, f_plus, skew_ps);
        model.bench_skew_ps = -5.0 - model.tau2_ps(6'd32);
        measure(6'd32, f_minus, skew_ps);
        slope = (f_plus - f_minus) / 10.0;

        model.noise_on = 1'b1;
        model.bench_skew_ps = -model.tau2_ps(6'd32);
        sum = 0.0;
        square = 0.0;
        worst = 0.0;
        for (int phase = 0; phase < 16; phase++) begin
            tone(TONE_HZ, 2.0 * PI * phase * (1.0 / 16.0 + 1.0 / (16.0 * 16384.0)));
            measure(6'd32, f_value, skew_ps);
            bias = f_value / slope;
            $display("phase %2d: F %10.4f, %7.3f ps", phase, f_value, bias);
            sum += bias;
            square += bias * bias;
            if (bias * bias > worst * worst)
                worst = bias;
        end
        bias = sum / 16.0;
        report(bias <= 0.3 && bias >= -0.3,
               $sformatf("zero_skew bias %.3f ps over 16 phases, rms %.3f ps, worst %.3f ps, slope %.4f a ps",
                         bias, $sqrt(square / 16.0), worst, slope));
    endtask

    // ------------------------------------------------------------------------
    // Sign convention
    // ------------------------------------------------------------------------

    // Channel 2 late gives a negative F, and a higher code samples later.
    task automatic sign();
        real f_value, skew_ps, expected;
        bit  passed;

        tone(TONE_HZ, 0.4);
        for (int k = 0; k < 2; k++) begin
            expected = (k == 0) ? 10.0 : -10.0;
            model.bench_skew_ps = expected - model.tau2_ps(6'd32);
            measure(6'd32, f_value, skew_ps);
            passed = (f_value < 0.0) == (expected > 0.0) && skew_ps > expected - 1.5
                     && skew_ps < expected + 1.5;
            report(passed, $sformatf("sign_skew_%s F %.4f, estimate %.3f ps for %.1f ps",
                                     side(k == 0), f_value, skew_ps, expected));
        end

        model.bench_skew_ps = -model.tau2_ps(6'd32);
        expected = shift_ps(6'd40);
        measure(6'd40, f_value, skew_ps);
        passed = f_value < 0.0 && expected > 0.0 && skew_ps > expected - 1.5 && skew_ps < expected + 1.5;
        report(passed, $sformatf("sign_code F %.4f, estimate %.3f ps for %.3f ps at code 40",
                                 f_value, skew_ps, expected));
    endtask

    // ------------------------------------------------------------------------
    // Neighbour check
    // ------------------------------------------------------------------------

    // The zero of the channel 2 skew sits a fraction of a step above a code.
    task automatic neighbour(input logic [5:0] below, input real fraction);
        trim_status_t status;
        logic [5:0]   code, expected;
        real          step;

        tone(TONE_HZ, 1.1);
        step = model.tau2_ps(below + 6'd1) - model.tau2_ps(below);
        model.bench_skew_ps = -(model.tau2_ps(below) + fraction * step);
        expected = (fraction < 0.5) ? below : below + 6'd1;
        routine.search(amplitude_codes, 6'd32, status, code);
        report(status == TRIM_OK && code == expected && trim == code,
               $sformatf("neighbour_%0.1f status %s, code %0d for %0d, skew %.3f ps, estimate %.3f ps",
                         fraction, status_name(status), code, expected, shift_ps(trim),
                         routine.residual_ps));
    endtask

    // ------------------------------------------------------------------------
    // Capture starts and code changes at both channel phases
    // ------------------------------------------------------------------------

    // With the noise off, every block of the coherent tone that starts on a
    // channel 1 word holds the same pairs, so F must repeat exactly.
    task automatic phases();
        real f_ref32, f_ref40, f_value, skew_ps, gap;
        bit  ok;

        // 15 ps late at code 32, so a block that paired the channels the
        // wrong way round would turn F over
        model.noise_on = 1'b0;
        model.bench_skew_ps = 15.0 - model.tau2_ps(6'd32);
        tone(TONE_HZ, 0.7);
        measure(6'd40, f_ref40, skew_ps);
        measure(6'd32, f_ref32, skew_ps);

        for (int k = 0; k < 2; k++) begin
            wait_for_channel(k == 1);
            routine.capture(ok);
            routine.figures();
            report(ok && f_value_close(routine.f_value, f_ref32),
                   $sformatf("capture_after_channel_%0d F %.6f against %.6f", k + 1, routine.f_value,
                             f_ref32));
        end

        for (int k = 0; k < 2; k++) begin
            wait_for_channel(k == 1);
            routine.write_code((k == 0) ? 6'd40 : 6'd32);
            routine.capture(ok);
            routine.figures();
            gap = routine.block_time - routine.load_time - LATENCY_NS;
            report(ok && trim == ((k == 0) ? 6'd40 : 6'd32) && gap >= 2000.0
                   && f_value_close(routine.f_value, (k == 0) ? f_ref40 : f_ref32),
                   $sformatf("code_change_after_channel_%0d F %.6f against %.6f, first sample %.1f ns after the change",
                             k + 1, routine.f_value, (k == 0) ? f_ref40 : f_ref32, gap));
        end
    endtask

    function automatic bit f_value_close(input real value, input real reference);
        return (value - reference) * (value - reference) <= 1.0e-6 * reference * reference + 1.0e-12;
    endfunction

    // ------------------------------------------------------------------------
    // Unequal channel gains and offsets
    // ------------------------------------------------------------------------

    task automatic gain_offset();
        real f_value, skew_ps, skew;
        bit  passed;

        tone(TONE_HZ, 0.2);
        for (int setting = 0; setting < 2; setting++) begin
            model.gain_mismatch = (setting == 0) ? 0.005 : -0.005;
            model.offset_lsb = (setting == 0) ? 0.0 : 20.0;
            model.offset_mismatch_lsb = (setting == 0) ? 20.0 : -20.0;
            for (int k = 0; k < 2; k++) begin
                skew = (k == 0) ? 3.0 : -3.0;
                model.bench_skew_ps = skew - model.tau2_ps(6'd32);
                measure(6'd32, f_value, skew_ps);
                passed = (f_value < 0.0) == (skew > 0.0);
                report(passed, $sformatf("gain_offset_%s_skew_%s gain %+.3f, offset on channel %0d: F %.4f, estimate %.3f ps for %.1f ps",
                                         (setting == 0) ? "channel2" : "channel1",
                                         side(k == 0), model.gain_mismatch,
                                         (setting == 0) ? 2 : 1, f_value, skew_ps, skew));
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Refused tones
    // ------------------------------------------------------------------------

    task automatic refuse(input trim_status_t expected);
        trim_status_t status;
        logic [5:0]   code;

        case (expected)
            TRIM_DC:           model.set_tone(0.0, 0.0, 0.0, 0.3);
            TRIM_NEAR_NYQUIST: tone(8150.0 / 16384.0 * RATE_HZ, 0.5);
            TRIM_ALIASED:      tone((SAMPLES - TONE_BIN) / SAMPLES * RATE_HZ, 0.5);
            TRIM_NO_TONE:      model.set_tone(0.0, 0.0, 0.0, 0.0);
            default:           model.set_tone(amplitude_v * 0.5, TONE_HZ, 0.5, 0.0);
        endcase

        routine.write_code(6'd40);
        routine.search(amplitude_codes, 6'd40, status, code);
        report(status == expected && code == 6'd40 && trim == 6'd40,
               $sformatf("refuse_%s status %s, code %0d, register %0d", status_name(expected),
                         status_name(status), code, trim));
    endtask

    // A trim path that does not move the instant, as when the buffer of
    // channel 2 holds one tap
    task automatic refuse_no_response();
        trim_status_t status;
        logic [5:0]   code;

        tone(TONE_HZ, 0.5);
        for (int k = 0; k < 64; k++)
            model.vctrl2_v[k] = model.vctrl2_v[32];
        routine.write_code(6'd40);
        routine.search(amplitude_codes, 6'd40, status, code);
        report(status == TRIM_NO_RESPONSE && code == 6'd40 && trim == 6'd40,
               $sformatf("refuse_no_response status %s, code %0d, register %0d, response %.3f",
                         status_name(status), code, trim, routine.response));
    endtask

    // ------------------------------------------------------------------------
    // Tones off the programmed bin
    // ------------------------------------------------------------------------

    // Four blocks of one tone with start phases a quarter of pi apart, the
    // first one where it falls. Each block runs the routine's tone check;
    // an accepted tone must keep the window's bias on the held values within
    // BIAS_PS and the estimate on the codes within ESTIMATE_PS of the skew,
    // which alternates between +6 and -6 ps. A refused tone must leave the
    // register alone.
    task automatic beat_phases(input string label, input real frequency_hz, input bit accepted);
        trim_status_t status;
        logic [5:0]   code;
        real          first_phase, phase, truth, f_value, estimate, bias;
        realtime      next_start;
        bit           passed;

        model.noise_on = 1'b0;
        routine.write_code(6'd40);
        for (int k = 0; k < 4; k++) begin
            truth = (k % 2 == 0) ? 6.0 : -6.0;
            model.bench_skew_ps = truth - model.tau2_ps(6'd40);
            if (k == 0)
                tone(frequency_hz, 0.0);
            else
                tone(frequency_hz, wrap(first_phase + k * PI / 4.0
                                        - 2.0 * PI * frequency_hz * next_start * 1.0e-9));

            // one block either way: an accepted tone is measured and
            // checked, a refused one goes through the search
            start_record();
            if (accepted) begin
                measure(6'd40, f_value, estimate);
                routine.tone_status(amplitude_codes, status);
                code = trim;
            end else
                routine.search(amplitude_codes, 6'd40, status, code);
            estimate = routine.skew_ps;
            phase = block_phase();
            next_start = routine.block_time - LATENCY_NS + BLOCK_GAP_NS;
            if (k == 0)
                first_phase = phase;
            figures_on_held();
            bias = routine.skew_ps - truth;

            if (accepted)
                passed = status == TRIM_OK && bias <= BIAS_PS && bias >= -BIAS_PS
                         && estimate - truth <= ESTIMATE_PS && estimate - truth >= -ESTIMATE_PS;
            else
                passed = status == TRIM_NEAR_QUARTER && code == 6'd40 && trim == 6'd40;
            report(passed, $sformatf("%s_phase_%0d status %s, register %0d, %.3f beats, start phase %.3f rad, skew %+.1f ps, estimate %.3f ps, bias on held values %.4f ps",
                                     label, k, status_name(status), trim, routine.beats, phase, truth,
                                     estimate, bias));
        end
    endtask

    // A tone exactly at fs/4 puts each channel on its own Nyquist. The
    // sample phases are kept off the points where one channel sees nothing.
    task automatic quarter_rate();
        trim_status_t status;
        logic [5:0]   code;
        real          phase;

        routine.write_code(6'd40);
        for (int k = 0; k < 4; k++) begin
            phase = (2 * k + 1) * PI / 8.0;
            tone(RATE_HZ / 4.0, wrap(phase - 2.0 * PI * RATE_HZ / 4.0 * CK1_FALL_NS * 1.0e-9));
            routine.search(amplitude_codes, 6'd40, status, code);
            report(status == TRIM_NEAR_QUARTER && code == 6'd40 && trim == 6'd40,
                   $sformatf("quarter_rate_phase_%0d status %s, code %0d, register %0d, sample phase %.3f rad, %.3f beats",
                             k, status_name(status), code, trim, phase, routine.beats));
        end
    endtask

    // fs - fin folds onto the programmed tone
    task automatic aliased_phases();
        trim_status_t status;
        logic [5:0]   code;

        routine.write_code(6'd40);
        model.bench_skew_ps = -model.tau2_ps(6'd32);
        for (int k = 0; k < 4; k++) begin
            tone((SAMPLES - TONE_BIN) / SAMPLES * RATE_HZ, k * PI / 4.0);
            routine.search(amplitude_codes, 6'd40, status, code);
            report(status == TRIM_ALIASED && code == 6'd40 && trim == 6'd40,
                   $sformatf("aliased_phase_%0d status %s, code %0d, register %0d, response %.3f",
                             k, status_name(status), code, trim, routine.response));
        end
    endtask

    // The programmed tone 60 ppm fast and 60 ppm slow, each with the bias
    // on the held values and a whole search whose zero sits a tenth of a
    // step above code 27.
    task automatic off_bin_60ppm();
        trim_status_t status;
        logic [5:0]   code;
        real          frequency_hz, f_value, estimate, bias, step;

        for (int k = 0; k < 2; k++) begin
            frequency_hz = TONE_HZ * ((k == 0) ? 1.0 + 60.0e-6 : 1.0 - 60.0e-6);

            model.noise_on = 1'b0;
            tone(frequency_hz, 0.9);
            model.bench_skew_ps = 6.0 - model.tau2_ps(6'd32);
            start_record();
            measure(6'd32, f_value, estimate);
            routine.tone_status(amplitude_codes, status);
            estimate = routine.skew_ps;
            figures_on_held();
            bias = routine.skew_ps - 6.0;
            report(status == TRIM_OK && bias <= BIAS_PS && bias >= -BIAS_PS
                   && estimate - 6.0 <= ESTIMATE_PS && estimate - 6.0 >= -ESTIMATE_PS,
                   $sformatf("off_bin_%s_60ppm_bias status %s, %.3f beats, skew +6.0 ps, estimate %.3f ps, bias on held values %.4f ps",
                             (k == 0) ? "fast" : "slow", status_name(status), routine.beats, estimate, bias));

            model.noise_on = 1'b1;
            step = model.tau2_ps(6'd28) - model.tau2_ps(6'd27);
            model.bench_skew_ps = -(model.tau2_ps(6'd27) + 0.1 * step);
            routine.write_code(6'd32);
            routine.search(amplitude_codes, 6'd32, status, code);
            report(status == TRIM_OK && code == 6'd27 && trim == 6'd27,
                   $sformatf("off_bin_%s_60ppm_search status %s, code %0d for 27, skew %.3f ps, estimate %.3f ps",
                             (k == 0) ? "fast" : "slow", status_name(status), code, shift_ps(trim),
                             routine.residual_ps));
        end
    endtask

    // ------------------------------------------------------------------------
    // Round tone frequency
    // ------------------------------------------------------------------------

    // A tone at p/q of the rate gives codes that repeat every q samples, so
    // its quantisation error does not average over a block. Sixteen start
    // phases are spread over one step of 2 pi/q, where the sampled phases
    // fall. Each search starts at code 32 with the given bench skew, and an
    // accepted tone must leave the model within the residual limit. Above
    // 0 dBFS the codes clip; the routine is still told the programmed level.
    task automatic round_tone(input string label, input real frequency_hz, input int period,
                              input real level_dbfs, input real skew);
        trim_status_t status;
        logic [5:0]   code;
        real          phase, left;
        bit           passed;

        for (int k = 0; k < 16; k++) begin
            phase = 2.0 * PI * k / (16.0 * period);
            model.set_tone(volts_at(level_dbfs), frequency_hz, phase, 0.0);
            model.bench_skew_ps = skew;
            routine.write_code(6'd32);
            routine.search(amplitude_codes, 6'd32, status, code);
            left = shift_ps(trim);
            if (status == TRIM_OK)
                passed = left <= RESIDUAL_PS && left >= -RESIDUAL_PS;
            else
                passed = status != TRIM_OUT_OF_RANGE && code == 6'd32 && trim == 6'd32;
            report(passed, $sformatf("%s_phase_%0d status %s, code %0d, register %0d, start phase %.5f rad, skew left %.3f ps, estimate %.3f ps, quantisation check %.3f ps",
                                     label, k, status_name(status), code, trim, phase, left,
                                     routine.residual_ps, routine.periodic_ps));
        end
    endtask

    // ------------------------------------------------------------------------
    // Stream lost during the search
    // ------------------------------------------------------------------------

    // The words stop 3 ms in, while the bits are searched, and the register
    // must go back to the code that it held.
    task automatic no_stream();
        trim_status_t status;
        logic [5:0]   code;

        tone(TONE_HZ, 0.5);
        routine.write_code(6'd40);
        fork
            #3.0e6 force dvalid = 1'b0;
        join_none
        routine.search(amplitude_codes, 6'd40, status, code);
        report(status == TRIM_NO_STREAM && code == 6'd40 && trim == 6'd40,
               $sformatf("no_stream status %s, code %0d, register %0d, after %0d blocks", status_name(status),
                         code, trim, routine.blocks));
    endtask

    // ------------------------------------------------------------------------
    // Skew beyond the trim range
    // ------------------------------------------------------------------------

    task automatic out_of_range(input real skew);
        trim_status_t status;
        logic [5:0]   code, expected;

        tone(TONE_HZ, 2.0);
        model.bench_skew_ps = skew;
        expected = (skew > 0.0) ? 6'd0 : 6'd63;
        routine.search(amplitude_codes, 6'd32, status, code);
        report(status == TRIM_OUT_OF_RANGE && code == expected && trim == expected,
               $sformatf("out_of_range_%s status %s, code %0d for %0d, skew there %.3f ps",
                         side(skew > 0.0), status_name(status), code, expected,
                         shift_ps(trim)));
    endtask

    // ------------------------------------------------------------------------
    // Case selection
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("case=%s", case_name) || !$value$plusargs("params=%s", params))
            $fatal(1, "tb_trim_search: +case=NAME and +params=FILE are needed");
        model.load_params(params);
        amplitude_codes = 512.0 * 10.0 ** (-1.0 / 20.0);
        amplitude_v = volts_at(-1.0);
        tone(TONE_HZ, 0.0);
        wait (rst_n);

        // Icarus cannot case on a string
        if (case_name == "zero_skew")                zero_skew();
        else if (case_name == "sign")                sign();
        else if (case_name == "neighbour_low")       neighbour(6'd21, 0.1);
        else if (case_name == "neighbour_high")      neighbour(6'd44, 0.9);
        else if (case_name == "phases")              phases();
        else if (case_name == "gain_offset")         gain_offset();
        else if (case_name == "refuse_dc")           refuse(TRIM_DC);
        else if (case_name == "refuse_near_nyquist") refuse(TRIM_NEAR_NYQUIST);
        else if (case_name == "refuse_aliased")      refuse(TRIM_ALIASED);
        else if (case_name == "refuse_no_tone")      refuse(TRIM_NO_TONE);
        else if (case_name == "refuse_tone_level")   refuse(TRIM_TONE_LEVEL);
        else if (case_name == "refuse_no_response")  refuse_no_response();
        else if (case_name == "beat_2_25")           beat_phases("beat_2_25", beat_hz(2.25), 1'b0);
        else if (case_name == "beat_2_75")           beat_phases("beat_2_75", beat_hz(2.75), 1'b0);
        else if (case_name == "beat_8_25")           beat_phases("beat_8_25", beat_hz(8.25), 1'b1);
        else if (case_name == "beat_8_25_above")     beat_phases("beat_8_25_above", beat_hz(-8.25), 1'b1);
        else if (case_name == "quarter_rate")        quarter_rate();
        else if (case_name == "aliased_phases")      aliased_phases();
        else if (case_name == "off_bin_60ppm")       off_bin_60ppm();
        else if (case_name == "round_4900khz")       round_tone("round_4900khz", 4.9e6, 200, -1.0, 50.0);
        else if (case_name == "round_4900khz_loud") begin
            round_tone("round_4900khz_loud_late", 4.9e6, 200, 1.9, 50.0);
            round_tone("round_4900khz_loud_early", 4.9e6, 200, 1.9, -50.0);
        end
        else if (case_name == "no_stream")           no_stream();
        else if (case_name == "out_of_range_late")   out_of_range(150.0);
        else if (case_name == "out_of_range_early")  out_of_range(-150.0);
        else $fatal(1, "tb_trim_search: unknown case %s", case_name);

        $display("done: %s", case_name);
        $finish(0);
    end

endmodule
