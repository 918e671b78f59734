// ============================================================================
// tb_almtic_logic.sv   Self-checking bench of almtic_logic around the model
// ============================================================================

`timescale 1ns/1ps

module tb_almtic_logic;

    localparam int SHOWN = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       ck1 = 1'b1, ck2 = 1'b0;
    logic [5:0] trim_in = 6'd0;
    logic       trim_load = 1'b0;
    logic       decision1_pb = 1'b1, decision1_nb = 1'b1;
    logic       decision2_pb = 1'b1, decision2_nb = 1'b1;

    logic       comp_clk1, comp_clk2;
    logic [8:0] dac1_p, dac1_n, dac2_p, dac2_n;
    logic [9:0] code1, code2, dout;
    logic       valid1, valid2, dvalid, dch;
    logic [7:0] trim_col_n, trim_row_n;
    logic [5:0] trim;

    logic [9:0] model_code1, model_code2, model_dout;
    logic       model_valid1, model_valid2, model_dvalid, model_dch;
    logic [5:0] model_trim;

    integer failures = 0, unknowns = 0, shown = 0;
    integer conversions1 = 0, conversions2 = 0, words = 0, loads = 0, clears = 0, resets = 0;
    integer stimulus_seed = 11, comparator_seed = 7;
    integer conversions = 4096;
    bit     running = 1'b0;

    almtic_logic dut (.*);

    // The code that the row and column lines select: 8 x row + column, and
    // unknown unless exactly one line of each is low.
    function automatic logic [2:0] selected(input logic [7:0] lines_n);
        logic [2:0] index;
        integer low;
        low = 0;
        index = 'x;
        for (int line = 0; line < 8; line++)
            if (lines_n[line] === 1'b0) begin
                low++;
                index = 3'(line);
            end else if (lines_n[line] !== 1'b1)
                low = 2;
        return low == 1 ? index : 3'bx;
    endfunction

    always_comb trim = {selected(trim_row_n), selected(trim_col_n)};

    almtic_model model (
        .clk       (clk),
        .rst_n     (rst_n),
        .ck1       (ck1),
        .ck2       (ck2),
        .trim_in   (trim_in),
        .trim_load (trim_load),
        .trim      (model_trim),
        .code1     (model_code1),
        .code2     (model_code2),
        .valid1    (model_valid1),
        .valid2    (model_valid2),
        .dout      (model_dout),
        .dvalid    (model_dvalid),
        .dch       (model_dch)
    );

    task automatic fail(input string message);
        failures++;
        if (shown < SHOWN) begin
            shown++;
            $display("%0.3f ns: %s", $realtime, message);
        end
    endtask

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    always #3.125 clk = ~clk;

    // ck1 falls 4.7 ns after a rising clk edge, high 25 ns of 100 ns, and ck2
    // is ck1 50 ns later
    initial begin
        #(3.125 + 6.25 * 4 + 4.7 - 25.0);
        forever begin
            ck1 = 1'b1;
            #25.0 ck1 = 1'b0;
            #25.0 ck2 = 1'b1;
            #25.0 ck2 = 1'b0;
            #25.0;
        end
    end

    // ------------------------------------------------------------------------
    // Comparator stand-ins on an ideal binary array
    // ------------------------------------------------------------------------

    function automatic integer weight_sum(input logic [8:0] switched);
        integer sum = 0;
        for (int k = 0; k < 9; k++)
            if (switched[k]) sum += 1 << k;
        return sum;
    endfunction

    // The P side wins when the held sample is at or above the level that the
    // switched weights stand for, so the code is floor(held_lsb) as in the
    // model, ties included.
    function automatic bit p_side_wins(input real held_lsb, input logic [8:0] dac_p, input logic [8:0] dac_n);
        return held_lsb >= 512.0 + weight_sum(dac_p) - weight_sum(dac_n);
    endfunction

    // Each comparison draws its decision delay (0.1 to 2.9 ns after the
    // comparator clock rises) and its reset delay (10 ps to 0.5 ns after it
    // falls). One comparison in eight gets the earliest reset, 10 ps.
    function automatic real decision_delay();
        return 0.1 + 2.8 * ({$random(comparator_seed)} % 1000) / 1000.0;
    endfunction

    function automatic real reset_delay();
        if ({$random(comparator_seed)} % 8 == 0)
            return 0.01;
        return 0.01 + 0.49 * ({$random(comparator_seed)} % 1000) / 1000.0;
    endfunction

    real decide1_ns, reset1_ns, decide2_ns, reset2_ns;

    always @(posedge comp_clk1) begin
        decide1_ns = decision_delay();
        reset1_ns = reset_delay();
        if (p_side_wins(model.held_lsb1, dac1_p, dac1_n))
            decision1_pb <= #(decide1_ns) 1'b0;
        else
            decision1_nb <= #(decide1_ns) 1'b0;
    end

    always @(negedge comp_clk1) begin
        decision1_pb <= #(reset1_ns) 1'b1;
        decision1_nb <= #(reset1_ns) 1'b1;
    end

    always @(posedge comp_clk2) begin
        decide2_ns = decision_delay();
        reset2_ns = reset_delay();
        if (p_side_wins(model.held_lsb2, dac2_p, dac2_n))
            decision2_pb <= #(decide2_ns) 1'b0;
        else
            decision2_nb <= #(decide2_ns) 1'b0;
    end

    always @(negedge comp_clk2) begin
        decision2_pb <= #(reset2_ns) 1'b1;
        decision2_nb <= #(reset2_ns) 1'b1;
    end

    // ------------------------------------------------------------------------
    // Trim stimulus
    // ------------------------------------------------------------------------

    // trim_in moves on every falling edge, and about one edge in forty starts
    // a load of one to three cycles
    integer load_cycles = 0;

    always @(negedge clk) if (running) begin
        trim_in = 6'($random(stimulus_seed));
        if (load_cycles > 0)
            load_cycles--;
        else if ({$random(stimulus_seed)} % 40 == 0)
            load_cycles = 1 + {$random(stimulus_seed)} % 3;
        trim_load = load_cycles > 0;
        if (trim_load)
            loads++;
    end

    // ------------------------------------------------------------------------
    // Outputs against the model, every cycle
    // ------------------------------------------------------------------------

    // Icarus gave $isunknown of this 78-bit concatenation as true with every
    // bit known, so the reduction stands in for it.
    function automatic bit outputs_unknown();
        return (^{comp_clk1, comp_clk2, dac1_p, dac1_n, dac2_p, dac2_n, code1, code2, valid1, valid2,
                  trim, dout, dvalid, dch}) === 1'bx;
    endfunction

    task automatic compare(input string name, input logic [9:0] got, input logic [9:0] want);
        if (got !== want)
            fail($sformatf("%s is %0d, model %0d", name, got, want));
    endtask

    always @(negedge clk) if (running) begin
        compare("code1", code1, model_code1);
        compare("code2", code2, model_code2);
        compare("valid1", 10'(valid1), 10'(model_valid1));
        compare("valid2", 10'(valid2), 10'(model_valid2));
        compare("trim", 10'(trim), 10'(model_trim));
        compare("dout", dout, model_dout);
        compare("dvalid", 10'(dvalid), 10'(model_dvalid));
        compare("dch", 10'(dch), 10'(model_dch));
        if (outputs_unknown())
            unknowns++;
        if (model_valid1) conversions1++;
        if (model_valid2) conversions2++;
    end

    // ------------------------------------------------------------------------
    // Stream order
    // ------------------------------------------------------------------------

    // Every result of the logic goes out once, on the cycle after its strobe
    // and so in the order of the strobes.
    logic [10:0] pending [$];

    always @(negedge clk) if (running) begin
        if (dvalid) begin
            words++;
            if (pending.size() == 0)
                fail("stream word with no result before it");
            else if ({dch, dout} !== pending.pop_front())
                fail($sformatf("stream word %0d of channel %0d is not the last result", dout, dch + 1));
        end
        if (pending.size() != 0) begin
            fail("result missing from the stream");
            pending.delete();
        end
        if (valid1) pending.push_back({1'b0, code1});
        if (valid2) pending.push_back({1'b1, code2});
    end

    // ------------------------------------------------------------------------
    // DAC bits
    // ------------------------------------------------------------------------

    // A bit may rise only while its comparator clock is high, and fall only
    // on the clk rising edge of cycle 12 or in reset. Every weight switches
    // exactly once a conversion, on one side.
    bit         clearing1 = 1'b0, clearing2 = 1'b0;
    integer     rises1 [9], rises2 [9];
    integer     compares1 = 0, compares2 = 0;
    logic [8:0] last1_p = 9'd0, last1_n = 9'd0, last2_p = 9'd0, last2_n = 9'd0;

    task automatic clear_counts();
        for (int k = 0; k < 9; k++) begin
            rises1[k] = 0;
            rises2[k] = 0;
        end
        compares1 = 0;
        compares2 = 0;
    endtask

    always @(posedge comp_clk1) compares1++;
    always @(posedge comp_clk2) compares2++;

    always @(dac1_p or dac1_n) if (running) begin
        for (int k = 0; k < 9; k++) begin
            if ((dac1_p[k] && !last1_p[k]) || (dac1_n[k] && !last1_n[k])) begin
                rises1[k]++;
                if (!comp_clk1) fail($sformatf("channel 1 weight %0d rose outside a comparison", k));
            end
            if (((!dac1_p[k] && last1_p[k]) || (!dac1_n[k] && last1_n[k])) && rst_n && !clearing1)
                fail($sformatf("channel 1 weight %0d fell outside the clear of cycle 12", k));
        end
        last1_p = dac1_p;
        last1_n = dac1_n;
    end

    always @(dac2_p or dac2_n) if (running) begin
        for (int k = 0; k < 9; k++) begin
            if ((dac2_p[k] && !last2_p[k]) || (dac2_n[k] && !last2_n[k])) begin
                rises2[k]++;
                if (!comp_clk2) fail($sformatf("channel 2 weight %0d rose outside a comparison", k));
            end
            if (((!dac2_p[k] && last2_p[k]) || (!dac2_n[k] && last2_n[k])) && rst_n && !clearing2)
                fail($sformatf("channel 2 weight %0d fell outside the clear of cycle 12", k));
        end
        last2_p = dac2_p;
        last2_n = dac2_n;
    end

    // ------------------------------------------------------------------------
    // Reset edge of cycle 12
    // ------------------------------------------------------------------------

    // The model's count marks the end of cycle 11. Just before the rising
    // edge that follows, the DAC holds the decisions of the code that the
    // model strobes on that edge, and 0.5 ns after it every bit is back on
    // vref. The DAC is taken 0.225 ns ahead of the edge because the clear
    // follows the edge in zero time here.
    task automatic check_held(input integer channel, input logic [9:0] code, input logic [8:0] dac_p,
                              input logic [8:0] dac_n, input logic [8:0] not_once, input integer compares);
        if (dac_p !== code[9:1] || dac_n !== ~code[9:1])
            fail($sformatf("channel %0d DAC %b/%b before the clear, code %0d", channel, dac_p, dac_n, code));
        if (not_once != 9'd0)
            fail($sformatf("channel %0d weights %b did not switch exactly once", channel, not_once));
        if (compares != 10)
            fail($sformatf("channel %0d made %0d comparisons", channel, compares));
    endtask

    task automatic check_cleared(input integer channel, input logic [8:0] dac_p, input logic [8:0] dac_n);
        clears++;
        if (dac_p !== 9'd0 || dac_n !== 9'd0)
            fail($sformatf("channel %0d DAC %b/%b after the clear of cycle 12", channel, dac_p, dac_n));
    endtask

    logic [8:0] not_once1, not_once2, held1_p, held1_n, held2_p, held2_n;
    integer     held_compares1, held_compares2;

    always @(negedge clk) if (running) begin
        #2.9;
        if (model.cycle1 === 4'd11) begin
            held1_p = dac1_p;
            held1_n = dac1_n;
            for (int k = 0; k < 9; k++) not_once1[k] = rises1[k] != 1;
            held_compares1 = compares1;
            clearing1 = 1'b1;
            @(posedge clk) #0.1;
            if (model_valid1 !== 1'b1)
                fail("channel 1 model strobe missing after cycle 11");
            check_held(1, model_code1, held1_p, held1_n, not_once1, held_compares1);
            #0.4 check_cleared(1, dac1_p, dac1_n);
            clearing1 = 1'b0;
            for (int k = 0; k < 9; k++) rises1[k] = 0;
            compares1 = 0;
        end
    end

    always @(negedge clk) if (running) begin
        #2.9;
        if (model.cycle2 === 4'd11) begin
            held2_p = dac2_p;
            held2_n = dac2_n;
            for (int k = 0; k < 9; k++) not_once2[k] = rises2[k] != 1;
            held_compares2 = compares2;
            clearing2 = 1'b1;
            @(posedge clk) #0.1;
            if (model_valid2 !== 1'b1)
                fail("channel 2 model strobe missing after cycle 11");
            check_held(2, model_code2, held2_p, held2_n, not_once2, held_compares2);
            #0.4 check_cleared(2, dac2_p, dac2_n);
            clearing2 = 1'b0;
            for (int k = 0; k < 9; k++) rises2[k] = 0;
            compares2 = 0;
        end
    end

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------

    // every output known 1 ns after reset is asserted and while it is held,
    // and at its reset value
    task automatic check_reset();
        if (outputs_unknown())
            unknowns++;
        if ({dac1_p, dac1_n, dac2_p, dac2_n, code1, code2, valid1, valid2, dout, dvalid, dch} !== '0
            || trim !== 6'd32)
            fail("outputs not at their reset values");
    endtask

    // Asserted between clk edges, at least 0.5 ns from either, so that the
    // logic and the model see it in the same order against the clock.
    task automatic reset_pulse();
        @(negedge clk) #(0.5 + 2.0 * ({$random(stimulus_seed)} % 1000) / 1000.0);
        rst_n = 1'b0;
        resets++;
        pending.delete();
        #1 check_reset();
        @(negedge clk) #1.5 check_reset();
        rst_n = 1'b1;
        clear_counts();
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    string params;

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "give the model's parameter file as +params=FILE");
        void'($value$plusargs("conversions=%d", conversions));
        if (conversions < 16)
            $fatal(1, "run at least 16 conversions a channel");

        // a hung run fails by simulated time
        fork
            begin
                #(conversions * 110.0 + 2000.0);
                $fatal(1, "bench did not finish: %0d and %0d conversions", conversions1, conversions2);
            end
        join_none

        model.load_params(params);
        model.seed = 20251;
        model.noise_on = 1'b1;
        model.bench_skew_ps = 20.0;
        model.gain_mismatch = 0.001;

        // past both ends of the code range
        model.set_tone(1.2, 1.234567e6, 0.3, 0.0);

        // the fall from unknown is the reset edge
        rst_n = 1'b0;
        #1 check_reset();
        #18.3 check_reset();
        rst_n = 1'b1;
        clear_counts();
        running = 1'b1;

        // two resets in the middle of conversions
        repeat (conversions / 4) @(posedge model_valid1);
        repeat ({$random(stimulus_seed)} % 12) @(posedge clk);
        reset_pulse();
        repeat (conversions / 4) @(posedge model_valid2);
        repeat (5 + {$random(stimulus_seed)} % 8) @(posedge clk);
        reset_pulse();

        // small signal near mid-code, where the noise moves the fine bits
        repeat (conversions / 4) @(posedge model_valid1);
        model.set_tone(0.02, 0.37e6, 1.1, 0.001);
        while (conversions1 < conversions || conversions2 < conversions)
            @(posedge clk);

        // the last word leaves one cycle after its strobe
        repeat (2) @(negedge clk);
        running = 1'b0;
        if (pending.size() != 0)
            fail("last result missing from the stream");
        if (clears != conversions1 + conversions2)
            fail($sformatf("%0d clears checked for %0d conversions", clears, conversions1 + conversions2));
        $display("conversions = %0d %0d", conversions1, conversions2);
        $display("stream_words = %0d", words);
        $display("trim_loads = %0d", loads);
        $display("clears = %0d", clears);
        $display("resets = %0d", resets);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
