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
        TRIM_NO_STREAM    = 7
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
            default:           return "no_stream";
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
    localparam int  TONE_BIN      = 4093;
    localparam real RATE_HZ       = 20.0e6;
    localparam real LEVEL_DB      = 3.0;
    localparam real LAG_WINDOW    = 0.05;
    localparam real NO_TONE_RATIO = 0.1;
    localparam real ALIAS_PS      = 10.0;
    localparam real STALL_NS      = 10000.0;

    // 2 us of samples after a code change, plus the two results in flight
    // when the register takes the code
    localparam int  DISCARD_WORDS = 42;

    localparam real TONE_STEP_RAD = 2.0 * PI * TONE_BIN / SAMPLES;
    localparam real TONE_RAD_PS   = TONE_STEP_RAD * RATE_HZ * 1.0e-12;

    // ------------------------------------------------------------------------
    // State of the latest block
    // ------------------------------------------------------------------------

    real     first  [PAIRS];
    real     second [PAIRS];
    real     mean1, mean2, rms1, rms2;
    real     lag_one;
    real     f_value;
    real     skew_ps;
    real     residual_ps;

    logic [5:0] code_now = 6'd32;
    int         discard  = 0;
    int         blocks   = 0;
    realtime    load_time = 0;
    realtime    block_time = 0;
    realtime    word_time = 0;
    bit         stalled = 1'b0;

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

    // F = E{y1(k-1) y2(k-1) - y1(k) y2(k-1)} with circular products. For a
    // sine, F = -2 rms1 rms2 sin(w Ts) sin(w skew), so F is negative when
    // channel 2 samples late, and skew_ps inverts that.
    task automatic figures();
        real sum1, sum2, power1, power2, lag_sum, f_sum;
        real a, b, a_next;

        sum1 = 0.0;
        sum2 = 0.0;
        for (int k = 0; k < PAIRS; k++) begin
            sum1 += first[k];
            sum2 += second[k];
        end
        mean1 = sum1 / PAIRS;
        mean2 = sum2 / PAIRS;

        power1 = 0.0;
        power2 = 0.0;
        lag_sum = 0.0;
        f_sum = 0.0;
        for (int k = 0; k < PAIRS; k++) begin
            a = first[k] - mean1;
            b = second[k] - mean2;
            a_next = first[(k + 1) % PAIRS] - mean1;
            power1 += a * a;
            power2 += b * b;
            lag_sum += a * b + b * a_next;
            f_sum += a * b - a_next * b;
        end
        rms1 = $sqrt(power1 / PAIRS);
        rms2 = $sqrt(power2 / PAIRS);
        lag_one = (power1 + power2 > 0.0) ? lag_sum / (power1 + power2) : 0.0;
        f_value = f_sum / PAIRS;
        if (rms1 > 0.0 && rms2 > 0.0)
            skew_ps = -f_value / (2.0 * rms1 * rms2 * $sin(TONE_STEP_RAD) * TONE_RAD_PS);
        else
            skew_ps = 0.0;
    endtask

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

    function automatic trim_status_t tone_status(input real amplitude_codes);
        real tone_rms, level1_db, level2_db, centre;
        tone_rms = amplitude_codes / $sqrt(2.0);
        centre = 511.5;

        if (rms1 < NO_TONE_RATIO * tone_rms || rms2 < NO_TONE_RATIO * tone_rms) begin
            if ((mean1 - centre) ** 2 > (NO_TONE_RATIO * amplitude_codes) ** 2
                || (mean2 - centre) ** 2 > (NO_TONE_RATIO * amplitude_codes) ** 2)
                return TRIM_DC;
            return TRIM_NO_TONE;
        end

        level1_db = 20.0 * $log10(rms1 / tone_rms);
        level2_db = 20.0 * $log10(rms2 / tone_rms);
        if (level1_db > LEVEL_DB || level1_db < -LEVEL_DB
            || level2_db > LEVEL_DB || level2_db < -LEVEL_DB)
            return TRIM_TONE_LEVEL;

        if (lag_one > $cos(TONE_STEP_RAD) + LAG_WINDOW)
            return TRIM_DC;
        if (lag_one < $cos(TONE_STEP_RAD) - LAG_WINDOW)
            return TRIM_NEAR_NYQUIST;
        return TRIM_OK;
    endfunction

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
    // 32 after reset. The trim tone is 4093/16384 of the 20 MS/s rate, of
    // amplitude_codes. Every status but ok and out_of_range leaves
    // present_code in the register.
    task automatic search(input real amplitude_codes, input logic [5:0] present_code,
                          output trim_status_t status, output logic [5:0] code);
        bit         ok;
        real        skew_present, moved;
        real        f_low, f_high, skew_low;
        logic [5:0] far, trial;

        code_now = present_code;
        discard = DISCARD_WORDS;
        code = present_code;
        residual_ps = 0.0;

        // tone at the present code
        measure(present_code, ok);
        if (!ok) begin
            give_up(TRIM_NO_STREAM, present_code, status, code);
            return;
        end
        status = tone_status(amplitude_codes);
        if (status != TRIM_OK)
            return;

        // A tone that folds from fs - fin gives the same codes but turns the
        // skew round, so the code must move the estimate the right way.
        skew_present = skew_ps;
        far = (present_code >= 6'd32) ? 6'd0 : 6'd63;
        measure(far, ok);
        if (!ok) begin
            give_up(TRIM_NO_STREAM, present_code, status, code);
            return;
        end
        moved = (far > present_code) ? skew_ps - skew_present : skew_present - skew_ps;
        if (moved < -ALIAS_PS) begin
            give_up(TRIM_ALIASED, present_code, status, code);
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
