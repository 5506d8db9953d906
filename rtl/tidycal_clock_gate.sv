`timescale 1ns/1ps
module tidycal_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);
`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enable_latched;
    always_latch
        if (!clk)
            enable_latched = enable;
    assign gated = clk & enable_latched;
`endif
endmodule
