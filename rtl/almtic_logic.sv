// ============================================================================
// almtic_logic.sv   SAR logic of both Almtic channels
// ============================================================================

`timescale 1ns/1ps

module almtic_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ck1,
    input  logic       ck2,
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
    output logic       valid2
);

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

endmodule
