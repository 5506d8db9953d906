`timescale 1ns/1ps
// switching activity of the synthesised logic while converting, for OpenSTA's power report
module logic_activity;
    localparam real PERIOD = 35.714;
    localparam real LSB = 0.3 / 1024;
    localparam real PEDESTAL = 0.060;
    // the correction's gain, and the DAC level of DOUT 0
    localparam real GAIN = 29.0 / 32.0;
    localparam real ZERO = PEDESTAL + 83.25 / GAIN * LSB;
    localparam int CONVERSIONS = 100;


    logic clk = 0, rst_n = 0, pd = 0, cal = 1, cmp = 0, reg_we = 0;
    logic [3:0] reg_addr = 0;
    logic [15:0] reg_wdata = 0;
    wire [15:0] reg_rdata;
    wire [11:0] dac_b, dout;
    wire trk, cal_sw, pen, pd_a, boost, wake, dvalid, ready;

    tidycal_logic dut (.clk, .rst_n, .pd, .cal, .cmp, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .dac_b,
                       .trk, .cal_sw, .pen, .pd_a, .boost, .wake, .dout, .dvalid, .ready);

    always #(PERIOD / 2) clk = ~clk;

    // designed weights
    function automatic real dac_volts(input logic [11:0] code);
        real weight [12];
        weight = '{1.0, 1.5, 3.0, 5.5, 10.0, 18.0, 32.0, 56.5, 101.0, 179.5, 319.5, 568.5};
        dac_volts = PEDESTAL;
        for (int k = 0; k < 12; k++)
            if (code[k])
                dac_volts += weight[k] * LSB;
    endfunction

    // held sample: the input near full scale at about a fifth of the sample rate, or the DAC while calibrating
    real held = 0.25, converted = 0.25;
    real vin;
    logic tracking = 0;
    always @(negedge clk) begin
        if (tracking && !trk && !cal_sw)
            converted = held;
        tracking = trk || cal_sw;
        vin = 0.25 + 0.14 * $sin(2.0 * 3.14159265 * 0.4e6 * $realtime * 1e-9);
        if (trk)
            held = vin;
        if (cal_sw)
            held = dac_volts(dac_b);
    end

    // each code against the sample it converted
    real worst = 0, error;
    always @(posedge clk)
        if (dvalid) begin
            error = dout / 4.0 - GAIN * (converted - ZERO) / LSB;
            if (error < 0)
                error = -error;
            if (error > worst)
                worst = error;
        end

    // the latch decides on the falling edge, with an offset of 2.5 LSB
    always @(negedge clk)
        cmp = held + 2.5 * LSB > dac_volts(dac_b);

    task automatic write(input logic [3:0] address, input logic [15:0] value);
        @(negedge clk);
        reg_addr = address;
        reg_wdata = value;
        reg_we = 1;
        @(negedge clk);
        reg_we = 0;
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1;
        write(4'd0, 16'h0001);
        @(negedge clk);
        cal = 0;
        wait (ready);
        repeat (2 * 14) @(negedge clk);
        $dumpfile("logic_activity.vcd");
        $dumpvars(0, dut);
        repeat (CONVERSIONS * 14) @(negedge clk);
        $dumpoff;
        $display("logic_activity conversions %0d worst code error %0.2f LSB", CONVERSIONS, worst);
        if (worst > 2)
            $fatal(1, "logic_activity error: the codes do not follow the input");
        $finish;
    end

    initial begin
        #(PERIOD * 5000);
        $display("logic_activity error: READY never rose");
        $fatal(1);
    end
endmodule
