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
    localparam real TONE_HZ  = 4093.0 / 16384.0 * RATE_HZ;

    // from the edge where ck falls to the clk edge that reads its word
    localparam real LATENCY_NS = 14 * 6.25 - 4.7;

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
            TRIM_ALIASED:      tone((16384.0 - 4093.0) / 16384.0 * RATE_HZ, 0.5);
            TRIM_NO_TONE:      model.set_tone(0.0, 0.0, 0.0, 0.0);
            default:           model.set_tone(amplitude_v * 0.5, TONE_HZ, 0.5, 0.0);
        endcase

        routine.write_code(6'd40);
        routine.search(amplitude_codes, 6'd40, status, code);
        report(status == expected && code == 6'd40 && trim == 6'd40,
               $sformatf("refuse_%s status %s, code %0d, register %0d", status_name(expected),
                         status_name(status), code, trim));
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
        amplitude_v = amplitude_codes / model.gain_lsb_per_v;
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
        else if (case_name == "no_stream")           no_stream();
        else if (case_name == "out_of_range_late")   out_of_range(150.0);
        else if (case_name == "out_of_range_early")  out_of_range(-150.0);
        else $fatal(1, "tb_trim_search: unknown case %s", case_name);

        $display("done: %s", case_name);
        $finish(0);
    end

endmodule
