// ============================================================================
// tb_model.sv   Self-checking bench of the Almtic model
// ============================================================================

`timescale 1ns/1ps

module tb_model;

    logic       clk, ck1, ck2, rst_n;
    logic [5:0] trim_in = 6'd0, trim;
    logic       trim_load = 1'b0;
    logic [9:0] code1, code2, dout;
    logic       valid1, valid2, dvalid, dch;

    almtic_clocks clocks (.*);
    almtic_model  model  (.*);

    localparam real PI = 3.14159265358979323846;

    string  params;
    integer failures = 0;
    integer words = 0;

    task automatic fail(input string message);
        failures++;
        $display("failure at %.3f ns: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // Reference of every result
    // ------------------------------------------------------------------------

    // Each sampling edge queues its expected code and the time of the clk
    // edge that must register it, 12 rising edges after the fall.
    logic [9:0] expected1 [$], expected2 [$];
    realtime    due1 [$], due2 [$];
    logic [9:0] stream_code [$];
    logic       stream_channel [$];

    function automatic logic [9:0] floor_code(input real held);
        if (held < 0.0)
            return 10'd0;
        if (held >= 1023.0)
            return 10'd1023;
        return 10'($rtoi(held));
    endfunction

    // clk rises at 3.125 ns + k 6.25 ns
    function automatic realtime twelfth_edge(input realtime fall);
        return 3.125 + 6.25 * ($floor((fall - 3.125) / 6.25) + 12.0);
    endfunction

    always @(negedge ck1) begin
        #0.001;
        expected1.push_back(floor_code(model.held_lsb1));
        due1.push_back(twelfth_edge($realtime - 0.001));
    end

    always @(negedge ck2) begin
        #0.001;
        expected2.push_back(floor_code(model.held_lsb2));
        due2.push_back(twelfth_edge($realtime - 0.001));
    end

    // the result of each channel appears on its strobe, on time, exactly once
    task automatic check_result(input int channel, input logic [9:0] code, input logic [9:0] expected,
                                input realtime due);
        if ($realtime - 6.25 != due)
            fail($sformatf("channel %0d result registered at %.3f ns, expected %.3f ns", channel,
                           $realtime - 6.25, due));
        if (code !== expected)
            fail($sformatf("channel %0d code %0d, expected %0d", channel, code, expected));
        stream_code.push_back(code);
        stream_channel.push_back(channel == 2);
    endtask

    always @(posedge clk) begin
        if (rst_n && valid1) begin
            if (expected1.size() == 0)
                fail("channel 1 strobe with no sample");
            else
                check_result(1, code1, expected1.pop_front(), due1.pop_front());
        end
        if (rst_n && valid2) begin
            if (expected2.size() == 0)
                fail("channel 2 strobe with no sample");
            else
                check_result(2, code2, expected2.pop_front(), due2.pop_front());
        end
    end

    // each strobe lasts one clk cycle, and the word follows one edge later
    always @(posedge clk) begin
        if (rst_n && valid1 && valid2)
            fail("both strobes in one cycle");
        if (rst_n && dvalid) begin
            words++;
            if (stream_code.size() == 0)
                fail("stream word with no result");
            else begin
                if (dout !== stream_code[0] || dch !== stream_channel[0])
                    fail($sformatf("stream word %0d of channel %0d, expected %0d of channel %0d",
                                   dout, dch + 1, stream_code[0], stream_channel[0] + 1));
                void'(stream_code.pop_front());
                void'(stream_channel.pop_front());
            end
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic settle(input int conversions);
        repeat (conversions) @(posedge valid2);
        @(negedge clk);
    endtask

    task automatic check_reset();
        if ({code1, code2, valid1, valid2, dout, dvalid, dch} !== '0 || trim !== 6'd32)
            fail($sformatf("outputs after reset: code %0d %0d, valid %b %b, word %0d %b %b, trim %0d",
                           code1, code2, valid1, valid2, dout, dvalid, dch, trim));
    endtask

    // DC inputs, including both clamps
    task automatic check_dc();
        real levels [6] = '{0.0, 0.3, -0.7, 0.001, 1.5, -1.5};
        real held;

        model.noise_on = 1'b0;
        model.gain_mismatch = 0.01;
        model.offset_mismatch_lsb = 2.5;
        foreach (levels[k]) begin
            model.set_tone(0.0, 0.0, 0.0, levels[k]);
            settle(3);
            held = 512.0 + model.gain_lsb_per_v * levels[k] + model.offset_lsb;
            if (code1 !== floor_code(held))
                fail($sformatf("channel 1 at %.3f V: code %0d, expected %0d", levels[k], code1,
                               floor_code(held)));
            held = 512.0 + model.gain_lsb_per_v * 1.01 * levels[k] + model.offset_lsb + 2.5;
            if (code2 !== floor_code(held))
                fail($sformatf("channel 2 at %.3f V: code %0d, expected %0d", levels[k], code2,
                               floor_code(held)));
        end
        model.gain_mismatch = 0.0;
        model.offset_mismatch_lsb = 0.0;
    endtask

    // The instant of channel 2 against a tone of known slope. The expected
    // instant is that of the linear test input, 3 ps a code and zero at 32.
    task automatic check_instant(input logic [5:0] code, input real skew_ps);
        real frequency, amplitude, phase, instant_s, expected;

        frequency = 1.0e6;
        amplitude = 1.0;
        phase = 0.25;
        model.noise_on = 1'b0;
        model.bench_skew_ps = skew_ps;
        model.set_tone(amplitude, frequency, phase, 0.0);
        @(negedge clk);
        trim_in = code;
        trim_load = 1'b1;
        @(negedge clk);
        trim_load = 1'b0;
        if (trim !== code)
            fail($sformatf("trim register %0d after loading %0d", trim, code));
        @(negedge ck2);
        #0.001;
        instant_s = ($realtime - 0.001) * 1.0e-9 + (3.0 * (code - 32.0) + skew_ps) * 1.0e-12;
        expected = 512.0 + model.gain_lsb_per_v * amplitude * $sin(2.0 * PI * frequency * instant_s + phase)
                   + model.offset_lsb;
        if ((model.held_lsb2 - expected) ** 2 > 1.0e-12)
            fail($sformatf("channel 2 at code %0d, skew %.1f ps: held %.6f LSB, expected %.6f LSB",
                           code, skew_ps, model.held_lsb2, expected));
        model.bench_skew_ps = 0.0;
    endtask

    // the register keeps its code while trim_load is low
    task automatic check_trim_hold();
        logic [5:0] kept;
        kept = trim;
        @(negedge clk);
        trim_in = ~kept;
        repeat (3) @(negedge clk);
        if (trim !== kept)
            fail("trim register moved without trim_load");
    endtask

    // noise of the held value against gain x noise_v_rms
    task automatic check_noise();
        real sum = 0.0, square = 0.0, sigma, expected;
        int  count = 2000;

        model.noise_on = 1'b1;
        model.noise_v_rms = 1.0e-3;
        model.set_tone(0.0, 0.0, 0.0, 0.0);
        repeat (count) begin
            @(negedge ck1);
            #0.001;
            sum += model.held_lsb1;
            square += model.held_lsb1 * model.held_lsb1;
        end
        sigma = $sqrt(square / count - (sum / count) ** 2);
        expected = model.gain_lsb_per_v * 1.0e-3;
        if (sigma < 0.94 * expected || sigma > 1.06 * expected)
            fail($sformatf("noise %.4f LSB rms, expected %.4f LSB", sigma, expected));
        $display("noise_lsb = %.4f", sigma);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "tb_model: +params=FILE is needed");
        model.load_params(params);
        if ($test$plusargs("tau_only")) begin
            for (int code = 0; code < 64; code++)
                $display("tau2 %0d = %.6f", code, model.tau2_ps(code));
            $finish(0);
        end
        model.noise_on = 1'b0;
        model.set_tone(0.9, 1.3e6, 0.0, 0.0);

        #2 check_reset();
        #17 check_reset();
        wait (rst_n);
        @(negedge clk);
        check_reset();

        settle(20);
        check_dc();
        check_instant(6'd32, 0.0);
        check_instant(6'd32, 40.0);
        check_instant(6'd32, -40.0);
        check_instant(6'd50, 0.0);
        check_instant(6'd3, 25.0);
        check_trim_hold();
        check_noise();

        // reset in the middle of a conversion
        @(posedge valid1);
        #20 force rst_n = 1'b0;
        #1 check_reset();
        $display("words = %0d", words);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
