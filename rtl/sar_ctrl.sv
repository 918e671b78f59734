// ============================================================================
// sar_ctrl.sv   SAR sequencer of one Almtic channel
// ============================================================================

`timescale 1ns/1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cks,
    input  logic       decision_pb,
    input  logic       decision_nb,
    output logic       comp_clk,
    output logic [8:0] dac_p,
    output logic [8:0] dac_n,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [3:0] LAST_COMPARE = 4'd11;
    localparam logic [3:0] RESULT       = 4'd12;

    logic       cks_q;
    logic [3:0] cycle;
    logic       compare_next;
    logic       comparator_clk;
    logic       clear_q;
    logic       clear_n;
    logic       higher_p;
    logic       higher_n;
    logic [9:0] bit_p;
    logic [9:1] bit_n;

    // ------------------------------------------------------------------------
    // Cycle count
    // ------------------------------------------------------------------------

    // Cycle 1 starts at the first rising edge that samples the sampling clock
    // low. The falling edge of cks sits 1.55 ns before that edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cks_q <= 1'b0;
            cycle <= 4'd0;
        end else begin
            cks_q <= cks;
            if (cks_q && !cks)
                cycle <= 4'd1;
            else if (cycle != 4'd0 && cycle != RESULT)
                cycle <= cycle + 4'd1;
            else
                cycle <= 4'd0;
        end
    end

    // ------------------------------------------------------------------------
    // Comparator clock
    // ------------------------------------------------------------------------

    // Enabled in cycles 1 to 10, so the gated clock rises in cycles 2 to 11
    assign compare_next = (cycle >= 4'd1) && (cycle <= 4'd10);

    // The widest gate of the kit: the comparator clock has 0.35 ns from the
    // gate's clock pin to the port at the slow corner. The gate takes clk
    // through a buffer of its own, outside the clock tree, because it meets
    // that only with a sharp edge (a tree leaf of 13 sinks gave 0.13 ns).
    sky130_fd_sc_hd__clkbuf_4 comparator_clock (
        .A (clk),
        .X (comparator_clk)
    );

    sky130_fd_sc_hd__dlclkp_4 comparator_gate (
        .CLK  (comparator_clk),
        .GATE (compare_next),
        .GCLK (comp_clk)
    );

    // ------------------------------------------------------------------------
    // Bit storage
    // ------------------------------------------------------------------------

    // Every bit clears on the rising edge of cycle 12, the edge that takes
    // the code, so the bottom plates return to vref while the switch is still
    // open. From the falling edge the clear reached the DAC ports after the
    // sampling clock rose at the slow corner. The code flip-flops hold against
    // the clear, which the flow checks.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            clear_q <= 1'b0;
        else
            clear_q <= (cycle == LAST_COMPARE);
    end

    assign clear_n = rst_n && !clear_q;

    // The decision inputs are both high in reset and one falls on a decision.
    sky130_fd_sc_hd__clkinv_2 higher_p_gate (
        .A (decision_pb),
        .Y (higher_p)
    );

    sky130_fd_sc_hd__clkinv_2 higher_n_gate (
        .A (decision_nb),
        .Y (higher_n)
    );

    // The set gate of bit 11 - n is open for the clk high phase of cycle n,
    // shifted by its enable delay. The enable comes from a clock gate like the
    // comparator's, so it cannot glitch when the cycle count moves. It opens
    // only after the comparator's reset has returned the last decision high,
    // which the flow checks. The clear lasts for cycle 12, when no enable
    // rises, so a set and a clear never meet.
    for (genvar b = 0; b < 10; b++) begin : decision
        logic gated;
        logic enable;

        sky130_fd_sc_hd__dlclkp_1 bit_gate (
            .CLK  (clk),
            .GATE (cycle == 4'(10 - b)),
            .GCLK (gated)
        );

        // The enable lags its gate by 0.9 ns at the slow corner, so that a
        // decision at the end of its budget still latches before the enable
        // falls. An early decision waits for the enable, well within the loop.
        sky130_fd_sc_hd__clkdlybuf4s50_1 bit_delay (
            .A (gated),
            .X (enable)
        );

        // A decision near metastability can pull both comparator outputs
        // low for a moment, and a store keeps what sets it. A set therefore
        // also clears the other side's store, and a set dominates a clear, so
        // each side follows its decision to the end of its enable, as a latch
        // would: a glitch of the losing side sets both stores for a moment,
        // and the winner's set then clears the loser once the loser's
        // decision has returned high.
        logic set_p_n;
        logic set_n_n;

        sar_bit store_p (
            .higher      (higher_p),
            .enable      (enable),
            .other_set_n (set_n_n),
            .clear_n     (clear_n),
            .held        (bit_p[b]),
            .set_n       (set_p_n)
        );

        // the last decision moves no capacitor, so its n side is a set gate
        // alone, which clears the p side's store when n wins
        if (b > 0) begin : side_n
            sar_bit store_n (
                .higher      (higher_n),
                .enable      (enable),
                .other_set_n (set_p_n),
                .clear_n     (clear_n),
                .held        (bit_n[b]),
                .set_n       (set_n_n)
            );
        end else begin : side_n
            sky130_fd_sc_hd__nand2_1 set_gate (
                .A (higher_n),
                .B (enable),
                .Y (set_n_n)
            );
        end
    end

    assign dac_p = bit_p[9:1];
    assign dac_n = bit_n[9:1];

    // ------------------------------------------------------------------------
    // Result, cycle 12
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 10'd0;
            valid <= 1'b0;
        end else begin
            valid <= (cycle == LAST_COMPARE);
            if (cycle == LAST_COMPARE)
                code <= bit_p;
        end
    end

endmodule

// ----------------------------------------------------------------------------
// One DAC bit, a set-reset latch of kit NAND gates
// ----------------------------------------------------------------------------

module sar_bit (
    input  logic higher,
    input  logic enable,
    input  logic other_set_n,
    input  logic clear_n,
    output logic held,
    output logic set_n
);

    logic held_n;

    // The set must last until held_n has fallen, because the comparator's
    // reset or the enable's fall ends it. The flow checks that a decision
    // reaches the set gate early enough for that. A two-input gate, the
    // fastest arc into the DAC driver.
    sky130_fd_sc_hd__nand2_1 set_gate (
        .A (higher),
        .B (enable),
        .Y (set_n)
    );

    // a set holds the bit high whatever the hold gate says
    sky130_fd_sc_hd__nand2_4 drive_gate (
        .A (set_n),
        .B (held_n),
        .Y (held)
    );

    // the clear and the other side's set each release the bit
    sky130_fd_sc_hd__nand3_1 hold_gate (
        .A (held),
        .B (clear_n),
        .C (other_set_n),
        .Y (held_n)
    );

endmodule
