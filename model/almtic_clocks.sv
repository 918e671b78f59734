// ============================================================================
// almtic_clocks.sv   Bench clocks and reset of the Almtic model
// ============================================================================

`timescale 1ns/1ps

module almtic_clocks (
    output logic clk   = 1'b0,
    output logic ck1   = 1'b1,
    output logic ck2   = 1'b1,
    output logic rst_n
);

    always #3.125 clk = ~clk;

    // Reset is unknown until it falls at 1 ns, so that every process sees
    // the edge and a wait for rst_n high holds until the release.
    initial begin
        #1 rst_n = 1'b0;
        #19 rst_n = 1'b1;
    end

    // clk rises at 3.125 ns + k 6.25 ns, and each sampling clock falls 4.7 ns
    // after a rising edge, high for 25 ns of every 100 ns
    initial begin
        #7.825;
        forever begin
            ck1 = 1'b1;
            #25 ck1 = 1'b0;
            #75;
        end
    end

    initial begin
        #57.825;
        forever begin
            ck2 = 1'b1;
            #25 ck2 = 1'b0;
            #75;
        end
    end

endmodule
