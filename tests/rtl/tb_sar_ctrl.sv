// ============================================================================
// tb_sar_ctrl.sv   Self-checking bench of sar_ctrl on an ideal array
// ============================================================================

`timescale 1ns/1ps

module tb_sar_ctrl;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cks = 1'b1;
    logic       decision_pb = 1'b1, decision_nb = 1'b1;
    logic       comp_clk, valid;
    logic [8:0] dac_p, dac_n;
    logic [9:0] code;

    real        input_lsb;
    real        top_p, top_n;
    real        decision_ns, reset_ns;
    integer     expected, failures = 0, checked = 0, unknowns = 0;
    integer     switch_errors = 0, stale_errors = 0, glitches = 0, metastables = 0;
    integer     comparison = 0;
    real        early_ns;
    bit         higher_p;
    bit         metastable [10];
    integer     rises_p [9], rises_n [9], falls_p [9], falls_n [9];
    integer     seed = 7;

    sar_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    always #3.125 clk = ~clk;

    // sampling clock falls 4.7 ns after a rising clk edge, high 25 ns of 100 ns
    initial begin
        #(3.125 + 6.25 * 4 + 4.7 - 25.0);
        forever begin
            cks = 1'b1;
            #25.0 cks = 1'b0;
            #75.0;
        end
    end

    // ------------------------------------------------------------------------
    // Ideal top plates, in LSB
    // ------------------------------------------------------------------------

    function automatic real weight_sum(input logic [8:0] switched);
        real sum = 0.0;
        for (int k = 0; k < 9; k++)
            if (switched[k]) sum += 2.0 ** k;
        return sum;
    endfunction

    always @(*) begin
        top_p = input_lsb / 2.0 - weight_sum(dac_p);
        top_n = -input_lsb / 2.0 - weight_sum(dac_n);
    end

    // ------------------------------------------------------------------------
    // Comparator decision outputs
    // ------------------------------------------------------------------------

    // Both outputs high in reset, one falls on the decision. Each comparison
    // draws its decision delay (0.1 to 2.9 ns after the comparator clock
    // rises) and its reset delay (10 ps to 0.5 ns after it falls). One
    // comparison in eight gets the earliest reset, 10 ps. Another one in
    // eight is near metastability: the losing output falls up to 0.3 ns
    // before the winner and returns 0.2 ns after it, so both are low for a
    // moment and the loser crosses first.
    function automatic integer draw();
        return {$random(seed)} % 1000;
    endfunction

    always @(posedge comp_clk) begin
        decision_ns = 0.1 + 2.8 * draw() / 1000.0;
        reset_ns = (draw() % 8 == 0) ? 0.01 : 0.01 + 0.49 * draw() / 1000.0;
        // the plates have settled since the last decision
        higher_p = top_p > top_n;
        if (higher_p)
            decision_pb <= #(decision_ns) 1'b0;
        else
            decision_nb <= #(decision_ns) 1'b0;
        if (draw() % 8 == 0) begin
            metastables++;
            if (comparison < 10) metastable[comparison] = 1'b1;
            early_ns = (decision_ns > 0.35) ? decision_ns - 0.3 : 0.05;
            if (higher_p) begin
                decision_nb <= #(early_ns) 1'b0;
                decision_nb <= #(decision_ns + 0.2) 1'b1;
            end else begin
                decision_pb <= #(early_ns) 1'b0;
                decision_pb <= #(decision_ns + 0.2) 1'b1;
            end
        end
        comparison++;
    end

    // One comparison in four, the output that stayed high glitches low for
    // 0.5 ns in the clk low phase after the reset, when no bit may take it.
    always @(negedge comp_clk) begin
        decision_pb <= #(reset_ns) 1'b1;
        decision_nb <= #(reset_ns) 1'b1;
        if (draw() % 4 == 0) begin
            glitches++;
            if (higher_p) begin
                decision_nb <= #1.0 1'b0;
                decision_nb <= #1.5 1'b1;
            end else begin
                decision_pb <= #1.0 1'b0;
                decision_pb <= #1.5 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // DAC switching
    // ------------------------------------------------------------------------

    // The bench counts the rising clk edges after the sampling clock falls
    // on its own. The twelfth takes the code and starts the clear, which
    // lasts until the next edge. The flag is set in the edge's active region,
    // ahead of the flip-flop updates, so it leads every fall of the clear.
    integer edges = 0;
    bit     cks_fell = 1'b0;
    bit     clearing = 1'b0;

    always @(negedge cks) cks_fell = 1'b1;

    always @(posedge clk) begin
        if (cks_fell)
            edges = 1;
        else if (edges != 0)
            edges++;
        cks_fell = 1'b0;
        clearing = edges == 12;
    end

    // A bit may rise only while the comparator clock is high, the decision
    // passing straight through its set gate, and fall only in the clear.
    for (genvar k = 0; k < 9; k++) begin : watch
        always @(posedge dac_p[k]) begin
            rises_p[k]++;
            if (!comp_clk) stale_errors++;
        end
        always @(posedge dac_n[k]) begin
            rises_n[k]++;
            if (!comp_clk) stale_errors++;
        end
        always @(negedge dac_p[k]) if (!clearing) falls_p[k]++;
        always @(negedge dac_n[k]) if (!clearing) falls_n[k]++;
    end

    task automatic clear_counts();
        for (int k = 0; k < 9; k++) begin
            rises_p[k] = 0;
            rises_n[k] = 0;
            falls_p[k] = 0;
            falls_n[k] = 0;
        end
        for (int c = 0; c < 10; c++) metastable[c] = 1'b0;
        comparison = 0;
    endtask

    // Exactly one side of every weight switched once, and none returned
    // early. After a comparison near metastability the losing side may also
    // rise and fall back once. Comparison c sets weight 8 - c.
    task automatic check_switching();
        bit near;
        for (int k = 0; k < 9; k++) begin
            near = metastable[8 - k];
            if (near ? (rises_p[k] - falls_p[k] + rises_n[k] - falls_n[k] != 1
                        || rises_p[k] > 1 || rises_n[k] > 1 || falls_p[k] + falls_n[k] > 1)
                     : (rises_p[k] + rises_n[k] != 1 || falls_p[k] + falls_n[k] != 0)) begin
                switch_errors++;
                $display("weight %0d: %0d/%0d rises, %0d/%0d falls%s", k, rises_p[k], rises_n[k],
                         falls_p[k], falls_n[k], near ? ", near metastability" : "");
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus and checks
    // ------------------------------------------------------------------------

    // every output known 1 ns after reset is asserted, and while it is held
    task automatic check_known();
        if ($isunknown({code, valid, dac_p, dac_n, comp_clk}))
            unknowns++;
    endtask

    initial begin
        rst_n = 1'b0;
        input_lsb = 0.3;
        clear_counts();
        #1 check_known();
        #19 check_known();
        rst_n = 1'b1;

        // every code once, from the middle of its step; the first conversion
        // started before the input was set
        @(posedge valid);
        @(negedge clk) #0.5 clear_counts();
        for (int step = 0; step < 1024; step++) begin
            input_lsb = step - 512 + 0.5;
            @(posedge valid);
            #0.1;
            expected = step;
            checked++;
            if (code !== expected[9:0]) begin
                failures++;
                $display("input %8.2f LSB: code %4d, expected %4d", input_lsb, code, expected);
            end
            check_switching();
            #0.4;
            if (dac_p !== 9'd0 || dac_n !== 9'd0) begin
                failures++;
                $display("input %8.2f LSB: plates not back on vref 0.5 ns into cycle 12", input_lsb);
            end
            clear_counts();
        end

        // reset again in the middle of a conversion
        @(posedge valid);
        #40 rst_n = 1'b0;
        #1 check_known();
        if (code !== 10'd0 || dac_p !== 9'd0 || dac_n !== 9'd0 || valid !== 1'b0)
            failures++;
        #10 check_known();
        failures += switch_errors + stale_errors;
        $display("checked = %0d", checked);
        $display("switch_errors = %0d", switch_errors);
        $display("stale_errors = %0d", stale_errors);
        $display("glitches = %0d", glitches);
        $display("metastables = %0d", metastables);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
