// ============================================================================
// almtic_cosim.sv   Vector wrapper of almtic_logic for d_cosim
// ============================================================================

`timescale 1ns/1ps

// ngspice lists a vector's nodes from the most significant bit down, port by
// port. Changes on an output port wider than 32 bits never reach ngspice, so
// each channel has its own, and the trim lines and the stream share a
// third.
module almtic_cosim (
    input  wire [14:0] inputs,
    output wire [29:0] channel1,
    output wire [29:0] channel2,
    output wire [27:0] shared
);

    almtic_logic logic_top (
        .clk          (inputs[14]),
        .rst_n        (inputs[13]),
        .ck1          (inputs[12]),
        .ck2          (inputs[11]),
        .trim_in      (inputs[10:5]),
        .trim_load    (inputs[4]),
        .decision1_pb (inputs[3]),
        .decision1_nb (inputs[2]),
        .decision2_pb (inputs[1]),
        .decision2_nb (inputs[0]),
        .comp_clk1    (channel1[29]),
        .dac1_p       (channel1[28:20]),
        .dac1_n       (channel1[19:11]),
        .code1        (channel1[10:1]),
        .valid1       (channel1[0]),
        .comp_clk2    (channel2[29]),
        .dac2_p       (channel2[28:20]),
        .dac2_n       (channel2[19:11]),
        .code2        (channel2[10:1]),
        .valid2       (channel2[0]),
        .trim_col_n   (shared[27:20]),
        .trim_row_n   (shared[19:12]),
        .dout         (shared[11:2]),
        .dvalid       (shared[1]),
        .dch          (shared[0])
    );

endmodule
