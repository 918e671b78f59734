// ============================================================================
// image_top.sv   Coherent tone record of the Almtic model
// ============================================================================

`timescale 1ns/1ps

module image_top;

    import plusargs_pkg::*;

    logic       clk, ck1, ck2, rst_n;
    logic [5:0] trim_in = 6'd32, trim;
    logic       trim_load = 1'b0;
    logic [9:0] code1, code2, dout;
    logic       valid1, valid2, dvalid, dch;

    almtic_clocks clocks (.*);
    almtic_model  model  (.*);

    localparam real RATE_HZ = 20.0e6;

    // 2 us and the results in flight after the last change
    localparam int  SETTLE_WORDS = 42;

    int    samples, tone_bin, code, fd;
    real   level_dbfs, tone_hz, amplitude_codes;
    real   residual_ps, shift_ps;
    bit    forced;
    string out;

    // the word on dout when the clk edge ends its dvalid cycle
    task automatic next_word();
        wait (!dvalid);
        wait (dvalid);
        @(posedge clk);
    endtask

    initial begin
        model.load_params(string_arg("params"));
        out = string_arg("out");
        samples = int_arg("samples", 16384);
        level_dbfs = real_arg("level_dbfs", -1.0);
        tone_hz = real_arg("tone_hz", 9.7e6);
        code = int_arg("code", 32);
        model.gain_mismatch = real_arg("gain_mismatch", 0.0);
        model.bench_skew_ps = real_arg("skew_ps", 0.0);
        model.noise_on = int_arg("noise", 1) != 0;
        forced = $test$plusargs("residual_ps=");
        residual_ps = real_arg("residual_ps", 0.0);

        if (samples < 64 || samples % 2 != 0)
            $fatal(1, "image_top: +samples must be even and at least 64");
        if (code < 0 || code > 63)
            $fatal(1, "image_top: +code must be 0 to 63");
        if (forced && ($test$plusargs("skew_ps=") || $test$plusargs("code=")))
            $fatal(1, "image_top: +residual_ps replaces +skew_ps and +code");

        // nearest odd bin, so the tone is coherent and meets every code phase
        tone_bin = 2 * $rtoi(tone_hz / RATE_HZ * samples / 2.0) + 1;
        if (tone_bin >= samples / 2)
            $fatal(1, "image_top: the tone is not below half the rate");
        amplitude_codes = 512.0 * 10.0 ** (level_dbfs / 20.0);
        model.set_tone(amplitude_codes / model.gain_lsb_per_v, RATE_HZ * tone_bin / samples, 0.0, 0.0);

        wait (rst_n);
        @(negedge clk);
        trim_in = code[5:0];
        trim_load = 1'b1;
        @(negedge clk);
        trim_load = 1'b0;

        // The residual takes the place of the instant of the code and the
        // bench skew, so it is set against the code in the register.
        if (forced)
            model.bench_skew_ps = residual_ps - model.tau2_ps(trim);
        shift_ps = model.tau2_ps(trim) + model.bench_skew_ps;

        repeat (SETTLE_WORDS)
            next_word();
        do
            next_word();
        while (dch);

        fd = $fopen(out, "w");
        if (fd == 0)
            $fatal(1, "image_top: cannot write %s", out);
        $fdisplay(fd, "# Almtic model record, interleaved codes from channel 1");
        $fdisplay(fd, "# samples %0d, tone bin %0d at %.6f MHz, %.2f dBFS", samples, tone_bin,
                  RATE_HZ * tone_bin / samples * 1.0e-6, level_dbfs);
        $fdisplay(fd, "# code %0d, channel 2 shift %.3f ps, gain mismatch %.5f, noise %0d", trim,
                  shift_ps, model.gain_mismatch, model.noise_on);
        for (int k = 0; k < samples; k++) begin
            if (k > 0)
                next_word();
            if (dch !== k[0])
                $fatal(1, "image_top: word %0d is from the wrong channel", k);
            $fdisplay(fd, "%0d", dout);
        end
        $fclose(fd);

        $display("samples = %0d", samples);
        $display("tone_bin = %0d", tone_bin);
        $display("shift_ps = %.3f", shift_ps);
        $finish(0);
    end

endmodule
