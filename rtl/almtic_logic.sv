// ============================================================================
// almtic_logic.sv   SAR logic, trim register and output stream
// ============================================================================

`timescale 1ns/1ps

module almtic_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ck1,
    input  logic       ck2,
    input  logic [5:0] trim_in,
    input  logic       trim_load,
    input  logic       decision1_pb,
    input  logic       decision1_nb,
    input  logic       decision2_pb,
    input  logic       decision2_nb,
    output logic       comp_clk1,
    output logic       comp_clk2,
    output logic [8:0] dac1_p,
    output logic [8:0] dac1_n,
    output logic [8:0] dac2_p,
    output logic [8:0] dac2_n,
    output logic [9:0] code1,
    output logic [9:0] code2,
    output logic       valid1,
    output logic       valid2,
    output logic [7:0] trim_col_n,
    output logic [7:0] trim_row_n,
    output logic [9:0] dout,
    output logic       dvalid,
    output logic       dch
);

    // Code 32: row 4, column 0
    localparam logic [7:0] COL_MID_N = ~8'b0000_0001;
    localparam logic [7:0] ROW_MID_N = ~8'b0001_0000;

    // ------------------------------------------------------------------------
    // Channels
    // ------------------------------------------------------------------------

    sar_ctrl channel1 (
        .clk         (clk),
        .rst_n       (rst_n),
        .cks         (ck1),
        .decision_pb (decision1_pb),
        .decision_nb (decision1_nb),
        .comp_clk    (comp_clk1),
        .dac_p       (dac1_p),
        .dac_n       (dac1_n),
        .code        (code1),
        .valid       (valid1)
    );

    sar_ctrl channel2 (
        .clk         (clk),
        .rst_n       (rst_n),
        .cks         (ck2),
        .decision_pb (decision2_pb),
        .decision_nb (decision2_nb),
        .comp_clk    (comp_clk2),
        .dac_p       (dac2_p),
        .dac_n       (dac2_n),
        .code        (code2),
        .valid       (valid2)
    );

    // ------------------------------------------------------------------------
    // Trim register
    // ------------------------------------------------------------------------

    // The tap mux takes the code as a row and a column, each one-hot and low
    // when selected: code = 8 x row + column. The register holds the decoded
    // lines, so a load changes each of them once, with no decoder glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_col_n <= COL_MID_N;
            trim_row_n <= ROW_MID_N;
        end else if (trim_load) begin
            trim_col_n <= ~(8'b1 << trim_in[2:0]);
            trim_row_n <= ~(8'b1 << trim_in[5:3]);
        end
    end

    // ------------------------------------------------------------------------
    // Interleaved stream
    // ------------------------------------------------------------------------

    // The two results are 8 clk cycles apart because ck2 lags ck1 by 50 ns,
    // so they never meet here. With both strobes in one cycle, channel 2's
    // word would be lost.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout   <= 10'd0;
            dvalid <= 1'b0;
            dch    <= 1'b0;
        end else begin
            dvalid <= valid1 || valid2;
            if (valid1) begin
                dout <= code1;
                dch  <= 1'b0;
            end else if (valid2) begin
                dout <= code2;
                dch  <= 1'b1;
            end
        end
    end

endmodule
