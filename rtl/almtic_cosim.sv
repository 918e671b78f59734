// ============================================================================
// almtic_cosim.sv   Vector wrapper of almtic_logic for d_cosim
// ============================================================================

`timescale 1ns/1ps

// ngspice lists a vector's nodes from the most significant bit down, port by
// port. Changes on an output port wider than 32 bits never reach ngspice, so
// each channel has its own.
module almtic_cosim (
    input  wire [7:0]  din,
    output wire [29:0] dout1,
    output wire [29:0] dout2
);

    almtic_logic logic_top (
        .clk          (din[7]),
        .rst_n        (din[6]),
        .ck1          (din[5]),
        .ck2          (din[4]),
        .decision1_pb (din[3]),
        .decision1_nb (din[2]),
        .decision2_pb (din[1]),
        .decision2_nb (din[0]),
        .comp_clk1    (dout1[29]),
        .dac1_p       (dout1[28:20]),
        .dac1_n       (dout1[19:11]),
        .code1        (dout1[10:1]),
        .valid1       (dout1[0]),
        .comp_clk2    (dout2[29]),
        .dac2_p       (dout2[28:20]),
        .dac2_n       (dout2[19:11]),
        .code2        (dout2[10:1]),
        .valid2       (dout2[0])
    );

endmodule
