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
    logic       clear_q;
    logic       clear_n;
    logic       higher_p_next;
    logic       higher_n_next;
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

    sky130_fd_sc_hd__dlclkp_1 comparator_gate (
        .CLK  (clk),
        .GATE (compare_next),
        .GCLK (comp_clk)
    );

    // ------------------------------------------------------------------------
    // Bit latches
    // ------------------------------------------------------------------------

    // Every latch clears on the falling edge of cycle 12, so the bottom plates
    // return to vref while the switch is still open.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            clear_q <= 1'b0;
        else
            clear_q <= (cycle == RESULT);
    end

    assign clear_n = rst_n && !clear_q;

    // The latch of bit 11 - n is open for the clk high phase of cycle n. Its
    // enable comes from a clock gate like the comparator's, so it cannot
    // glitch when the cycle count moves.
    //
    // The decision inputs are both high in reset and one falls on a decision,
    // so each DAC bit moves once. The latch must close before the comparator's
    // reset returns them high. It closes with the comparator clock's fall,
    // while the reset still has to pass the comparator's clock buffer, reset
    // devices and output inverters. Kit latches are placed here because an
    // inferred latch took its clear as an OR on the enable, delaying the close.
    assign higher_p_next = !decision_pb;
    assign higher_n_next = !decision_nb;

    for (genvar b = 0; b < 10; b++) begin : decision
        logic enable;

        sky130_fd_sc_hd__dlclkp_1 bit_gate (
            .CLK  (clk),
            .GATE (cycle == 4'(10 - b)),
            .GCLK (enable)
        );

        sky130_fd_sc_hd__dlrtp_1 latch_p (
            .D       (higher_p_next),
            .GATE    (enable),
            .RESET_B (clear_n),
            .Q       (bit_p[b])
        );

        // the last decision moves no capacitor
        if (b > 0) begin : side_n
            sky130_fd_sc_hd__dlrtp_1 latch_n (
                .D       (higher_n_next),
                .GATE    (enable),
                .RESET_B (clear_n),
                .Q       (bit_n[b])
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
