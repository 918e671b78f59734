// ============================================================================
// almtic_model.sv   Real-number model of the Almtic converter
// ============================================================================

`timescale 1ns/1ps

module almtic_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ck1,
    input  logic       ck2,
    input  logic [5:0] trim_in,
    input  logic       trim_load,
    output logic [5:0] trim,
    output logic [9:0] code1,
    output logic [9:0] code2,
    output logic       valid1,
    output logic       valid2,
    output logic [9:0] dout,
    output logic       dvalid,
    output logic       dch
);

    localparam real        PI       = 3.14159265358979323846;
    localparam logic [5:0] TRIM_MID = 6'd32;

    // ------------------------------------------------------------------------
    // Parameters of the corner
    // ------------------------------------------------------------------------

    real gain_lsb_per_v;
    real offset_lsb;
    real noise_v_rms;
    real instant_t0_ps;
    real instant_ramp_ps_per_v;
    real instant_rc_ps_v;
    real instant_vth_v;
    real vctrl1_v;
    real vctrl2_v [64];
    bit  loaded = 1'b0;

    // ------------------------------------------------------------------------
    // Bench controls
    // ------------------------------------------------------------------------

    real    bench_skew_ps = 0.0;
    real    gain_mismatch = 0.0;
    bit     noise_on      = 1'b1;
    integer seed          = 20251;
    real    held_lsb1, held_lsb2;

    // Channel 2 only, on top of offset_lsb. Kept at zero except by benches
    // that give the two channels unequal offsets.
    real    offset_mismatch_lsb = 0.0;

    real    tone_amplitude_v  = 0.0;
    real    tone_frequency_hz = 0.0;
    real    tone_phase_rad    = 0.0;
    real    tone_dc_v         = 0.0;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    localparam int NAMES = 72;

    // The first eight names, then vctrl2_v_00 to vctrl2_v_63
    function automatic string param_name(input int index);
        case (index)
            0: return "gain_lsb_per_v";
            1: return "offset_lsb";
            2: return "noise_v_rms";
            3: return "instant_t0_ps";
            4: return "instant_ramp_ps_per_v";
            5: return "instant_rc_ps_v";
            6: return "instant_vth_v";
            7: return "vctrl1_v";
            default: return $sformatf("vctrl2_v_%02d", index - 8);
        endcase
    endfunction

    task automatic load_params(input string file);
        integer fd;
        integer line_number;
        integer fields;
        int     cut;
        int     index;
        string  line, name, value, rest;
        real    number;
        real    values [NAMES];
        bit     seen [NAMES];

        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "almtic_model: cannot open parameter file %s", file);

        foreach (seen[k])
            seen[k] = 1'b0;
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            cut = line.len();
            for (int k = line.len() - 1; k >= 0; k--)
                if (line[k] == "#")
                    cut = k;
            line = line.substr(0, cut - 1);

            name = "";
            value = "";
            rest = "";
            fields = $sscanf(line, "%s %s %s", name, value, rest);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "almtic_model: %s:%0d: expected a name and one value", file, line_number);

            rest = "";
            if ($sscanf(value, "%f%s", number, rest) != 1 || number != number
                || number > 1.0e300 || number < -1.0e300)
                $fatal(1, "almtic_model: %s:%0d: %s is not a number", file, line_number, value);

            index = -1;
            for (int k = 0; k < NAMES; k++)
                if (name == param_name(k))
                    index = k;
            if (index < 0)
                $fatal(1, "almtic_model: %s:%0d: unknown name %s", file, line_number, name);
            if (seen[index])
                $fatal(1, "almtic_model: %s:%0d: %s given twice", file, line_number, name);
            seen[index] = 1'b1;
            values[index] = number;
        end
        $fclose(fd);

        for (int k = 0; k < NAMES; k++)
            if (!seen[k])
                $fatal(1, "almtic_model: %s: %s is missing", file, param_name(k));

        gain_lsb_per_v        = values[0];
        offset_lsb            = values[1];
        noise_v_rms           = values[2];
        instant_t0_ps         = values[3];
        instant_ramp_ps_per_v = values[4];
        instant_rc_ps_v       = values[5];
        instant_vth_v         = values[6];
        vctrl1_v              = values[7];
        for (int k = 0; k < 64; k++)
            vctrl2_v[k] = values[8 + k];

        // the RC term of the instant is a fit in 1/(Vctrl - vth)
        for (int k = 0; k < 64; k++)
            if (vctrl2_v[k] <= instant_vth_v)
                $fatal(1, "almtic_model: %s: %s is not above instant_vth_v", file, param_name(8 + k));
        if (gain_lsb_per_v <= 0.0 || noise_v_rms < 0.0)
            $fatal(1, "almtic_model: %s: gain_lsb_per_v must be positive, noise_v_rms not negative",
                   file);

        loaded = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Input tone
    // ------------------------------------------------------------------------

    task automatic set_tone(input real amplitude_v, input real frequency_hz,
                            input real phase_rad, input real dc_v);
        tone_amplitude_v = amplitude_v;
        tone_frequency_hz = frequency_hz;
        tone_phase_rad = phase_rad;
        tone_dc_v = dc_v;
    endtask

    function automatic real input_v(input real time_s);
        return tone_dc_v + tone_amplitude_v * $sin(2.0 * PI * tone_frequency_hz * time_s + tone_phase_rad);
    endfunction

    // ------------------------------------------------------------------------
    // Sampling instant of channel 2
    // ------------------------------------------------------------------------

    function automatic real tau2_ps(input logic [5:0] code);
        real volts;
        volts = vctrl2_v[code];
        return instant_t0_ps + instant_ramp_ps_per_v * volts + instant_rc_ps_v / (volts - instant_vth_v);
    endfunction

    // ------------------------------------------------------------------------
    // Conversion
    // ------------------------------------------------------------------------

    // Box-Muller on the seeded $random stream
    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    function automatic real held_lsb(input real volts, input real mismatch, input real offset);
        real noise_lsb;
        noise_lsb = noise_on ? gain_lsb_per_v * noise_v_rms * gaussian() : 0.0;
        return 512.0 + gain_lsb_per_v * (1.0 + mismatch) * volts + offset + noise_lsb;
    endfunction

    function automatic logic [9:0] quantise(input real held);
        if (held < 0.0)
            return 10'd0;
        if (held >= 1023.0)
            return 10'd1023;
        return 10'($rtoi(held));
    endfunction

    logic [9:0] sample1, sample2;

    always @(negedge ck1) begin
        if (!loaded)
            $fatal(1, "almtic_model: channel 1 sampled before load_params");
        held_lsb1 = held_lsb(input_v($realtime * 1.0e-9), 0.0, offset_lsb);
        sample1 = quantise(held_lsb1);
    end

    always @(negedge ck2) begin
        if (!loaded)
            $fatal(1, "almtic_model: channel 2 sampled before load_params");
        held_lsb2 = held_lsb(input_v($realtime * 1.0e-9 + (tau2_ps(trim) + bench_skew_ps) * 1.0e-12),
                             gain_mismatch, offset_lsb + offset_mismatch_lsb);
        sample2 = quantise(held_lsb2);
    end

    // ------------------------------------------------------------------------
    // Cycle count, results, stream, trim register
    // ------------------------------------------------------------------------

    // Cycle n starts on the n-th rising edge after the sampling clock falls,
    // counted as sar_ctrl counts it, and the result is registered on the
    // edge that starts cycle 12.
    logic       ck1_q, ck2_q;
    logic [3:0] cycle1, cycle2;

    // Function calls are slow in Icarus, so both counts are written out.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ck1_q  <= 1'b0;
            ck2_q  <= 1'b0;
            cycle1 <= 4'd0;
            cycle2 <= 4'd0;
            code1  <= 10'd0;
            code2  <= 10'd0;
            valid1 <= 1'b0;
            valid2 <= 1'b0;
            dout   <= 10'd0;
            dvalid <= 1'b0;
            dch    <= 1'b0;
            trim   <= TRIM_MID;
        end else begin
            ck1_q  <= ck1;
            ck2_q  <= ck2;
            if (ck1_q && !ck1)
                cycle1 <= 4'd1;
            else if (cycle1 != 4'd0 && cycle1 != 4'd12)
                cycle1 <= cycle1 + 4'd1;
            else
                cycle1 <= 4'd0;

            if (ck2_q && !ck2)
                cycle2 <= 4'd1;
            else if (cycle2 != 4'd0 && cycle2 != 4'd12)
                cycle2 <= cycle2 + 4'd1;
            else
                cycle2 <= 4'd0;

            valid1 <= cycle1 == 4'd11;
            valid2 <= cycle2 == 4'd11;
            if (cycle1 == 4'd11)
                code1 <= sample1;
            if (cycle2 == 4'd11)
                code2 <= sample2;

            dvalid <= valid1 || valid2;
            if (valid1) begin
                dout <= code1;
                dch  <= 1'b0;
            end else if (valid2) begin
                dout <= code2;
                dch  <= 1'b1;
            end

            if (trim_load)
                trim <= trim_in;
        end
    end

endmodule
