// ============================================================================
// trim_search.sv   Tester-side skew trim search of Almtic
// ============================================================================

`timescale 1ns/1ps

package trim_search_pkg;

    typedef enum int {
        TRIM_OK           = 0,
        TRIM_OUT_OF_RANGE = 1,
        TRIM_NO_TONE      = 2,
        TRIM_TONE_LEVEL   = 3,
        TRIM_DC           = 4,
        TRIM_NEAR_NYQUIST = 5,
        TRIM_ALIASED      = 6,
        TRIM_NO_STREAM    = 7,
        TRIM_NEAR_QUARTER = 8,
        TRIM_NO_RESPONSE  = 9,
        TRIM_PERIODIC     = 10
    } trim_status_t;

    function automatic string status_name(input trim_status_t status);
        case (status)
            TRIM_OK:           return "ok";
            TRIM_OUT_OF_RANGE: return "out_of_range";
            TRIM_NO_TONE:      return "no_tone";
            TRIM_TONE_LEVEL:   return "tone_level";
            TRIM_DC:           return "dc";
            TRIM_NEAR_NYQUIST: return "near_nyquist";
            TRIM_ALIASED:      return "aliased";
            TRIM_NO_STREAM:    return "no_stream";
            TRIM_NEAR_QUARTER: return "near_quarter";
            TRIM_NO_RESPONSE:  return "no_response";
            TRIM_PERIODIC:     return "periodic";
            default:           return "unknown";
        endcase
    endfunction

endpackage

module trim_search
    import trim_search_pkg::*;
(
    input  logic       clk,
    input  logic [9:0] dout,
    input  logic       dvalid,
    input  logic       dch,
    output logic [5:0] trim_in   = 6'd32,
    output logic       trim_load = 1'b0
);

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real PI            = 3.14159265358979323846;
    localparam int  SAMPLES       = 16384;
    localparam int  PAIRS         = SAMPLES / 2;
    localparam int  HALF          = PAIRS / 2;
    localparam int  TONE_BIN      = 4087;
    localparam real RATE_HZ       = 20.0e6;
    localparam real LEVEL_DB      = 3.0;
    localparam real LAG_WINDOW    = 0.05;
    localparam real NO_TONE_RATIO = 0.1;
    localparam real STALL_NS      = 10000.0;

    // The window's sidelobes leave a bias of at most 0.056 ps from 8 beat
    // cycles a block on, but 0.11 ps at 7.25. The programmed tone sits one
    // beat above the limit, so a tone source up to 240 ppm slow is still
    // taken. Bin 4087 is odd: at 4088 the codes repeat every 2048 samples
    // and the estimate noise rose from 0.48 to 0.69 ps rms.
    localparam real BEATS_MIN     = 8.0;

    // Nominal trim step. Between code 32 and a rail a real tone moves F by
    // 0.7 to 1.1 times the change predicted with it, because the trim curve
    // bends over the corners, a folded tone by about -3 times, and a dead
    // trim path not at all.
    localparam real STEP_PS       = 2.9;
    localparam real RESPONSE_MIN  = 0.25;

    // A tone whose sampled phases repeat within the block, such as one at
    // a round frequency, leaves a quantisation error that does not average
    // out of F, and the zero it gives can sit several steps off. The tone is
    // measured, quantised ideally at 16 phases and offsets, and refused where
    // F reads 2 ps or more on one of them. The programmed tone reads below
    // 0.8 ps and tones 60 ppm off it below 1.6 ps at every corner.
    localparam int  TRIALS        = 16;
    localparam real PERIODIC_PS   = 2.0;

    // The lag-one value weighs every component of the codes by its power,
    // so the folded harmonics of a tone that clips pull it: up to 29.5 bins
    // of the block (1/8192 cycle a pair each) on an ideally quantised
    // clipped sine that the level check takes. The phase advance between
    // the block's halves corrects at most one bin, so the peak of channel
    // 1's windowed spectrum is first looked for within 40 bins of it, on a
    // grid of 4 bins and then of 1.
    localparam int  PEAK_SPAN     = 40;
    localparam int  PEAK_COARSE   = 4;

    // four-term Blackman-Harris
    localparam real WINDOW_A0     = 0.35875;
    localparam real WINDOW_A1     = 0.48829;
    localparam real WINDOW_A2     = 0.14128;
    localparam real WINDOW_A3     = 0.01168;

    // 2 us of samples after a code change, plus the two results in flight
    // when the register takes the code
    localparam int  DISCARD_WORDS = 42;

    localparam real TONE_STEP_RAD = 2.0 * PI * TONE_BIN / SAMPLES;

    // ------------------------------------------------------------------------
    // State of the latest block
    // ------------------------------------------------------------------------

    real     first  [PAIRS];
    real     second [PAIRS];
    real     mean1, mean2, rms1, rms2;
    real     lag_one;
    real     tone_rad;
    real     beats;
    real     f_value;
    real     skew_ps;
    real     response;
    real     residual_ps;
    real     weight [PAIRS];
    real     weight_sum;
    real     half_weight [HALF];
    real     tone_cycles;
    real     periodic_ps;
    real     trial1 [PAIRS];
    real     trial2 [PAIRS];

    logic [5:0] code_now = 6'd32;
    int         discard  = 0;
    int         blocks   = 0;
    realtime    load_time = 0;
    realtime    block_time = 0;
    realtime    word_time = 0;
    bit         stalled = 1'b0;

    // ------------------------------------------------------------------------
    // Pair window
    // ------------------------------------------------------------------------

    function automatic real window_at(input real x);
        return WINDOW_A0 - WINDOW_A1 * $cos(x) + WINDOW_A2 * $cos(2.0 * x) - WINDOW_A3 * $cos(3.0 * x);
    endfunction

    initial begin
        weight_sum = 0.0;
        for (int k = 0; k < PAIRS; k++) begin
            weight[k] = window_at(2.0 * PI * k / PAIRS);
            weight_sum += weight[k];
        end
        for (int k = 0; k < HALF; k++)
            half_weight[k] = window_at(2.0 * PI * k / HALF);
    end

    // ------------------------------------------------------------------------
    // Stream watch
    // ------------------------------------------------------------------------

    // A stream that stops would leave a capture waiting for ever, so a slow
    // watch flags a wait of over 10 us and the capture gives up.
    always #(STALL_NS) begin
        if ($realtime - word_time > STALL_NS)
            stalled = 1'b1;
    end

    // The word is read on the clk edge that ends its dvalid cycle.
    task automatic next_word(output logic [9:0] word, output logic channel);
        stalled = 1'b0;
        word_time = $realtime;
        do begin
            wait (dvalid || stalled);
            @(posedge clk);
        end while (!dvalid && !stalled);
        word = dout;
        channel = dch;
        word_time = $realtime;
    endtask

    // ------------------------------------------------------------------------
    // Code write
    // ------------------------------------------------------------------------

    // returns half a clk period after the register has taken the code
    task automatic write_code(input logic [5:0] code);
        @(posedge clk);
        trim_in   <= code;
        trim_load <= 1'b1;
        @(posedge clk);
        trim_load <= 1'b0;
        load_time = $realtime;
        code_now  = code;
        discard   = DISCARD_WORDS;
        @(negedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Block capture
    // ------------------------------------------------------------------------

    // Every block starts on a channel 1 word and pairs it with the channel 2
    // word after it. Returns 0 when the stream stalls or loses a word.
    task automatic capture(output bit ok);
        logic [9:0] word;
        logic       channel;

        ok = 1'b0;

        for (int k = 0; k < discard; k++) begin
            next_word(word, channel);
            if (stalled)
                return;
        end
        discard = 0;

        do begin
            next_word(word, channel);
            if (stalled)
                return;
        end while (channel);
        block_time = $realtime;

        for (int k = 0; k < PAIRS; k++) begin
            if (k > 0)
                next_word(word, channel);
            if (stalled || channel)
                return;
            first[k] = word;
            next_word(word, channel);
            if (stalled || !channel)
                return;
            second[k] = word;
        end
        blocks++;
        ok = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Block figures
    // ------------------------------------------------------------------------

    // F = E{y1(k-1) y2(k-1) - y1(k) y2(k-1)} with circular products, each
    // pair weighted by the window. For a sine, F = -2 rms1 rms2 sin(w Ts)
    // sin(w skew), so F is negative when channel 2 samples late. The tone
    // frequency comes from the lag-one correlation, cos(w Ts), and beats
    // counts the cycles a block between the tone and fs/4, positive below.
    // The sums run on the captured block or on the ideally quantised trial.
    task automatic block_sums(input bit trial, output real mean_a, output real mean_b,
                              output real power_a, output real power_b,
                              output real lag_sum, output real f_sum);
        real sum_a, sum_b;
        real a, b, a_next, w;

        sum_a = 0.0;
        sum_b = 0.0;
        for (int k = 0; k < PAIRS; k++) begin
            sum_a += weight[k] * (trial ? trial1[k] : first[k]);
            sum_b += weight[k] * (trial ? trial2[k] : second[k]);
        end
        mean_a = sum_a / weight_sum;
        mean_b = sum_b / weight_sum;

        power_a = 0.0;
        power_b = 0.0;
        lag_sum = 0.0;
        f_sum = 0.0;
        for (int k = 0; k < PAIRS; k++) begin
            w = weight[k];
            if (trial) begin
                a = trial1[k] - mean_a;
                b = trial2[k] - mean_b;
                a_next = trial1[(k + 1) % PAIRS] - mean_a;
            end else begin
                a = first[k] - mean_a;
                b = second[k] - mean_b;
                a_next = first[(k + 1) % PAIRS] - mean_a;
            end
            power_a += w * a * a;
            power_b += w * b * b;
            lag_sum += w * (a + a_next) * b;
            f_sum += w * (a - a_next) * b;
        end
    endtask

    function automatic real skew_from(input real f, input real rms_a, input real rms_b,
                                      input real radians);
        if (rms_a > 0.0 && rms_b > 0.0 && radians > 0.0 && radians < PI)
            return -f / (2.0 * rms_a * rms_b * $sin(radians) * radians * RATE_HZ * 1.0e-12);
        return 0.0;
    endfunction

    task automatic figures();
        real power1, power2, lag_sum, f_sum;

        block_sums(1'b0, mean1, mean2, power1, power2, lag_sum, f_sum);
        rms1 = $sqrt(power1 / weight_sum);
        rms2 = $sqrt(power2 / weight_sum);
        lag_one = (power1 + power2 > 0.0) ? lag_sum / (power1 + power2) : 0.0;
        if (lag_one > 1.0)
            lag_one = 1.0;
        if (lag_one < -1.0)
            lag_one = -1.0;
        tone_rad = $acos(lag_one);
        beats = SAMPLES / (2.0 * PI) * $asin(lag_one);
        f_value = f_sum / weight_sum;
        skew_ps = skew_from(f_value, rms1, rms2, tone_rad);
    endtask

    // change of F that a move of the given number of nominal steps makes on
    // the tone of the latest block
    function automatic real predicted_change(input int codes);
        return -2.0 * rms1 * rms2 * $sin(tone_rad) * tone_rad * RATE_HZ * 1.0e-12 * codes * STEP_PS;
    endfunction

    // F and the skew estimate at one code
    task automatic measure(input logic [5:0] code, output bit ok);
        if (code != code_now)
            write_code(code);
        capture(ok);
        if (ok)
            figures();
    endtask

    // ------------------------------------------------------------------------
    // Tone check
    // ------------------------------------------------------------------------

    // Windowed transform of channel 1 at the given cycles a pair, over the
    // whole block or over the half from start, with the phase counted from
    // the block's first pair
    task automatic channel1_sum(input bit whole, input int start, input real cycles,
                                output real re, output real im);
        real a, phase;
        re = 0.0;
        im = 0.0;
        for (int k = 0; k < (whole ? PAIRS : HALF); k++) begin
            a = (whole ? weight[k] : half_weight[k]) * (first[start + k] - mean1);
            phase = 2.0 * PI * cycle_fraction(cycles * (start + k));
            re += a * $cos(phase);
            im -= a * $sin(phase);
        end
    endtask

    // keeps the candidate where channel 1's power is the highest yet, on the
    // side of half a cycle a pair where the lag-one value lies
    task automatic try_peak(input real lag_cycles, input real candidate, inout real best);
        real re, im;
        if ((lag_cycles < 0.5) != (candidate < 0.5))
            return;
        channel1_sum(1'b1, 0, candidate, re, im);
        if (re * re + im * im > best) begin
            best = re * re + im * im;
            tone_cycles = candidate;
        end
    endtask

    // Channel 1 alone cannot tell a tone from its image about half a cycle a
    // pair (fs/4), which the interleaved lag-one value can, so the peak is
    // looked for on the lag-one value's side of it. Then channel 1's phase
    // advance between the two halves of the block refines the peak; on the
    // model it came within 1.3e-8 cycles a pair of the tone from -4 to +6.5
    // dBFS.
    task automatic measure_cycles();
        real re1, im1, re2, im2, lag_cycles, coarse, best;

        // 21 points 4 bins apart, then 2 bins either side of the best, which
        // is within 2 bins of the peak, leave the peak within half a bin
        lag_cycles = tone_rad / PI;
        tone_cycles = lag_cycles;
        best = -1.0;
        for (int m = -PEAK_SPAN; m <= PEAK_SPAN; m += PEAK_COARSE)
            try_peak(lag_cycles, lag_cycles + m / real'(PAIRS), best);
        coarse = tone_cycles;
        for (int m = -PEAK_COARSE / 2; m <= PEAK_COARSE / 2; m++)
            if (m != 0)
                try_peak(lag_cycles, coarse + m / real'(PAIRS), best);

        repeat (2) begin
            channel1_sum(1'b0, 0, tone_cycles, re1, im1);
            channel1_sum(1'b0, HALF, tone_cycles, re2, im2);
            tone_cycles += $atan2(im2 * re1 - re2 * im1, re2 * re1 + im2 * im1) / (2.0 * PI * HALF);
        end
    endtask

    function automatic real cycle_fraction(input real cycles);
        return cycles - $floor(cycles);
    endfunction

    function automatic real ideal_code(input real held);
        if (held < 0.0)
            return 0.0;
        if (held >= 1023.0)
            return 1023.0;
        return $floor(held);
    endfunction

    // Each trial takes its own phase and its own offset of each channel
    // within one LSB, from the fractional parts of multiples of three
    // irrational numbers, so the codes differ from trial to trial. A code
    // truncates, so the held level sits half an LSB above the code mean.
    task automatic quantisation_check();
        real amplitude1, amplitude2, phase, shift1, shift2, ramp;
        real mean_a, mean_b, power_a, power_b, lag_sum, f_sum, skew;

        measure_cycles();
        amplitude1 = $sqrt(2.0) * rms1;
        amplitude2 = $sqrt(2.0) * rms2;
        periodic_ps = 0.0;
        for (int trial = 0; trial < TRIALS; trial++) begin
            phase = 2.0 * PI * cycle_fraction(trial * 0.6180339887498949);
            shift1 = cycle_fraction(trial * 0.4142135623730950) - 0.5;
            shift2 = cycle_fraction(trial * 0.7320508075688772) - 0.5;
            for (int k = 0; k < PAIRS; k++) begin
                ramp = 2.0 * PI * cycle_fraction(tone_cycles * k) + phase;
                trial1[k] = ideal_code(mean1 + 0.5 + shift1 + amplitude1 * $sin(ramp));

                // channel 2 half a pair later
                ramp = 2.0 * PI * cycle_fraction(tone_cycles * (k + 0.5)) + phase;
                trial2[k] = ideal_code(mean2 + 0.5 + shift2 + amplitude2 * $sin(ramp));
            end
            block_sums(1'b1, mean_a, mean_b, power_a, power_b, lag_sum, f_sum);
            skew = skew_from(f_sum / weight_sum, $sqrt(power_a / weight_sum),
                             $sqrt(power_b / weight_sum), tone_rad);
            if (skew * skew > periodic_ps * periodic_ps)
                periodic_ps = skew < 0.0 ? -skew : skew;
        end
    endtask

    task automatic tone_status(input real amplitude_codes, output trim_status_t status);
        real tone_rms, level1_db, level2_db, centre;
        tone_rms = amplitude_codes / $sqrt(2.0);
        centre = 511.5;
        periodic_ps = 0.0;

        if (rms1 < NO_TONE_RATIO * tone_rms || rms2 < NO_TONE_RATIO * tone_rms) begin
            if ((mean1 - centre) ** 2 > (NO_TONE_RATIO * amplitude_codes) ** 2
                || (mean2 - centre) ** 2 > (NO_TONE_RATIO * amplitude_codes) ** 2)
                status = TRIM_DC;
            else
                status = TRIM_NO_TONE;
            return;
        end

        if (lag_one > $cos(TONE_STEP_RAD) + LAG_WINDOW) begin
            status = TRIM_DC;
            return;
        end
        if (lag_one < $cos(TONE_STEP_RAD) - LAG_WINDOW) begin
            status = TRIM_NEAR_NYQUIST;
            return;
        end

        // Near fs/4 the product term at twice the tone beats slowly enough to
        // pass the window. At fs/4 itself each channel is at its own Nyquist
        // and F no longer follows the skew.
        if (beats < BEATS_MIN && beats > -BEATS_MIN) begin
            status = TRIM_NEAR_QUARTER;
            return;
        end

        level1_db = 20.0 * $log10(rms1 / tone_rms);
        level2_db = 20.0 * $log10(rms2 / tone_rms);
        if (level1_db > LEVEL_DB || level1_db < -LEVEL_DB
            || level2_db > LEVEL_DB || level2_db < -LEVEL_DB) begin
            status = TRIM_TONE_LEVEL;
            return;
        end

        quantisation_check();
        status = (periodic_ps >= PERIODIC_PS) ? TRIM_PERIODIC : TRIM_OK;
    endtask

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    task automatic give_up(input trim_status_t reason, input logic [5:0] present_code,
                           output trim_status_t status, output logic [5:0] code);
        if (code_now != present_code)
            write_code(present_code);
        status = reason;
        code = present_code;
    endtask

    // present_code is the code in the trim register when the search starts,
    // 32 after reset. The trim tone is 4087/16384 of the 20 MS/s rate, of
    // amplitude_codes. Every status but ok and out_of_range leaves
    // present_code in the register.
    task automatic search(input real amplitude_codes, input logic [5:0] present_code,
                          output trim_status_t status, output logic [5:0] code);
        bit         ok;
        real        f_present, expected;
        real        f_low, f_high, skew_low;
        logic [5:0] far, trial;

        code_now = present_code;
        discard = DISCARD_WORDS;
        code = present_code;
        response = 0.0;
        residual_ps = 0.0;

        // tone at the present code
        measure(present_code, ok);
        if (!ok) begin
            give_up(TRIM_NO_STREAM, present_code, status, code);
            return;
        end
        tone_status(amplitude_codes, status);
        if (status != TRIM_OK)
            return;

        // A tone that folds from fs - fin gives the same codes, but the skew
        // moves its phase (fs - fin)/fin times as far the other way, so F
        // must follow a far code by about the change expected of this tone.
        f_present = f_value;
        far = (present_code >= 6'd32) ? 6'd0 : 6'd63;
        expected = predicted_change(int'(far) - int'(present_code));
        measure(far, ok);
        if (!ok) begin
            give_up(TRIM_NO_STREAM, present_code, status, code);
            return;
        end
        response = (f_value - f_present) / expected;
        if (response <= -RESPONSE_MIN) begin
            give_up(TRIM_ALIASED, present_code, status, code);
            return;
        end
        if (response < RESPONSE_MIN) begin
            give_up(TRIM_NO_RESPONSE, present_code, status, code);
            return;
        end

        // bits MSB first: a positive F means channel 2 is early, so the bit stays
        code = 6'd0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            trial = code | (6'd1 << bit_index);
            measure(trial, ok);
            if (!ok) begin
                give_up(TRIM_NO_STREAM, present_code, status, code);
                return;
            end
            if (f_value > 0.0)
                code = trial;
        end

        // the sign search ends just below the zero, so the neighbour above
        // is measured too
        if (code < 6'd63) begin
            measure(code, ok);
            f_low = f_value;
            skew_low = skew_ps;
            if (ok)
                measure(code + 6'd1, ok);
            f_high = f_value;
            if (!ok) begin
                give_up(TRIM_NO_STREAM, present_code, status, code);
                return;
            end
            if (f_high * f_high < f_low * f_low) begin
                code = code + 6'd1;
                residual_ps = skew_ps;
            end else begin
                residual_ps = skew_low;
                write_code(code);
            end
        end else
            residual_ps = skew_ps;

        if (code == 6'd0 || code == 6'd63)
            status = TRIM_OUT_OF_RANGE;
        else
            status = TRIM_OK;
    endtask

endmodule
