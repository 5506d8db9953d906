`timescale 1ns/1ps
module model_bench;

    localparam real PERIOD = 1000.0 / 28.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic        cal = 1'b1;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [11:0] dac_b, dout;
    logic        trk, cal_sw, pen, pd_a, boost, wake, dvalid, ready, cmp;

    tidycal_logic logic_core (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cal(cal), .cmp(cmp),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .reg_rdata(reg_rdata), .dac_b(dac_b), .trk(trk), .cal_sw(cal_sw),
        .pen(pen), .pd_a(pd_a), .boost(boost), .wake(wake), .dout(dout), .dvalid(dvalid),
        .ready(ready)
    );

    tidycal_model model (
        .clk(clk), .dac_b(dac_b), .trk(trk), .cal_sw(cal_sw), .pen(pen), .cmp(cmp)
    );

    always #(PERIOD / 2) clk = ~clk;

    // plan: register writes with CAL held, then one input and its slope a conversion
    real    inputs [$];
    real    slopes [$];
    int     register_address [$];
    int     register_value [$];
    int     max_cycles = 200000;
    int     conversion = 0;
    int     codes = 0;
    longint cycles = 0;
    logic   ready_last = 1'b0;

    initial begin
        string path;
        int    file, count, address, value;
        real   volts, slope;
        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "model_bench: no +inputs file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_bench: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f\n", volts, slope);
            if (count == 2) begin
                inputs.push_back(volts);
                slopes.push_back(slope);
            end else if (!$feof(file))
                $fatal(1, "model_bench: unreadable line in %s", path);
        end
        $fclose(file);
        if (inputs.size() == 0)
            $fatal(1, "model_bench: %s holds no inputs", path);
        if ($value$plusargs("registers=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "model_bench: cannot open %s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%d %d\n", address, value);
                if (count == 2) begin
                    register_address.push_back(address);
                    register_value.push_back(value);
                end else if (!$feof(file))
                    $fatal(1, "model_bench: unreadable line in %s", path);
            end
            $fclose(file);
        end
        void'($value$plusargs("max_cycles=%d", max_cycles));
    end

    // reset with CAL high, register writes, then CAL falls and the calibration starts
    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        foreach (register_address[index]) begin
            reg_addr  = 4'(register_address[index]);
            reg_wdata = 16'(register_value[index]);
            reg_we    = 1'b1;
            @(negedge clk);
            reg_we    = 1'b0;
            @(negedge clk);
        end
        cal = 1'b0;
    end

    // each conversion after READY holds the next input
    always @(posedge trk)
        if (ready && conversion < inputs.size()) begin
            model.vin       = inputs[conversion];
            model.vin_slope = slopes[conversion];
            conversion++;
        end

    always @(posedge clk) begin
        cycles++;
        if (ready && !ready_last)
            $display("tidycal ready offset %0d w7 %0d w8 %0d w9 %0d w10 %0d w11 %0d",
                     $signed(logic_core.offset), logic_core.stored[7], logic_core.stored[8],
                     logic_core.stored[9], logic_core.stored[10], logic_core.stored[11]);
        if (dvalid && ready && conversion > 0) begin
            $display("tidycal dout %0d", dout);
            codes++;
            if (codes == inputs.size()) begin
                $display("model_bench done after %0d cycles", cycles);
                $finish;
            end
        end
        ready_last <= ready;
        if (cycles >= max_cycles)
            $fatal(1, "model_bench: %0d cycles passed with %0d of %0d codes", cycles, codes, inputs.size());
    end

endmodule
