`timescale 1ns/1ps
// d_cosim wrapper: ngspice's Verilator bridge takes one input and one output vector.
// reg_rdata and dout stay inside because outputs wider than 32 bits came out scrambled;
// the codes reach the benches through the log below.
module tidycal_cosim (
    input  wire [25:0] ins,
    output wire [19:0] outs
);
    wire        clk       = ins[25];
    wire        rst_n     = ins[24];
    wire        pd        = ins[23];
    wire        cal       = ins[22];
    wire        cmp       = ins[21];
    wire        reg_we    = ins[20];
    wire [3:0]  reg_addr  = ins[19:16];
    wire [15:0] reg_wdata = ins[15:0];

    wire [15:0] reg_rdata;
    wire [11:0] dac_b, dout;
    wire        trk, cal_sw, pen, pd_a, boost, wake, dvalid, ready;

    tidycal_logic logic_core (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cal(cal), .cmp(cmp),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .reg_rdata(reg_rdata), .dac_b(dac_b), .trk(trk), .cal_sw(cal_sw),
        .pen(pen), .pd_a(pd_a), .boost(boost), .wake(wake), .dout(dout), .dvalid(dvalid),
        .ready(ready)
    );

    assign outs = {dac_b, trk, cal_sw, pen, pd_a, boost, wake, dvalid, ready};

    // log for the benches: every code, and the calibration result when READY rises
    reg ready_last = 1'b0;
    always @(posedge clk) begin
        if (dvalid)
            $display("tidycal dout %0d", dout);
        if (ready && !ready_last)
            $display("tidycal ready offset %0d w7 %0d w8 %0d w9 %0d w10 %0d w11 %0d",
                     $signed(logic_core.offset), logic_core.stored[7], logic_core.stored[8],
                     logic_core.stored[9], logic_core.stored[10], logic_core.stored[11]);
        ready_last <= ready;
    end
endmodule
