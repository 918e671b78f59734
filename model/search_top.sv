// ============================================================================
// search_top.sv   Trim search on the model at one bench skew
// ============================================================================

`timescale 1ns/1ps

module search_top;

    import trim_search_pkg::*;
    import plusargs_pkg::*;

    logic       clk, ck1, ck2, rst_n;
    logic [5:0] trim_in, trim;
    logic       trim_load;
    logic [9:0] code1, code2, dout;
    logic       valid1, valid2, dvalid, dch;

    almtic_clocks clocks  (.*);
    almtic_model  model   (.*);
    trim_search   routine (.*);

    localparam real RATE_HZ  = 20.0e6;
    localparam real TONE_HZ  = 4087.0 / 16384.0 * RATE_HZ;
    localparam real LEVEL_DB = -1.0;

    real          amplitude_codes;
    trim_status_t status;
    logic [5:0]   code;

    initial begin
        model.load_params(string_arg("params"));
        model.bench_skew_ps = real_arg("skew_ps", 0.0);
        model.seed = int_arg("seed", model.seed);

        // full scale is 512 codes either side of mid-scale, and the
        // programmed tone can be replaced to try the routine on another
        amplitude_codes = 512.0 * 10.0 ** (LEVEL_DB / 20.0);
        model.set_tone(amplitude_codes / model.gain_lsb_per_v, real_arg("tone_hz", TONE_HZ),
                       real_arg("phase_rad", 0.0), 0.0);

        wait (rst_n);
        routine.search(amplitude_codes, 6'd32, status, code);
        if (trim !== code)
            $fatal(1, "search_top: the register holds %0d, the search chose %0d", trim, code);

        $display("code = %0d", code);
        $display("status = %s", status_name(status));
        $display("shift_ps = %.3f", model.tau2_ps(trim) + model.bench_skew_ps);
        $display("estimate_ps = %.3f", routine.residual_ps);
        $finish(0);
    end

endmodule
