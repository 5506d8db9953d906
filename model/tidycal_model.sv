`timescale 1ns/1ps
module tidycal_model (
    input  logic        clk,
    input  logic [11:0] dac_b,
    input  logic        trk,
    input  logic        cal_sw,
    input  logic        pen,
    output logic        cmp
);

    // input and the figures of one corner and sample, in volts, LSB and seconds
    real vin                  = 0.25;
    real vin_slope            = 0.0;
    real lsb                  = 0.3 / 1024;
    real pedestal             = 205.0;
    real weight [12]          = '{1.0, 1.5, 3.0, 5.5, 10.0, 18.0, 32.0, 56.5, 101.0, 179.5, 319.5, 568.5};
    real offset_at [3]        = '{0.0, 0.0, 0.0};
    real comparator_noise     = 0.0;
    real dac_white_noise      = 0.0;
    real dac_slow_noise       = 0.0;
    real ktc_noise            = 0.0;
    real droop_rate           = 0.0;
    real settle_tau           = 0.0;
    real sampler_square       = 0.0;
    real sampler_cube         = 0.0;
    real sampler_lag_linear   = 0.0;
    real sampler_lag_square   = 0.0;
    real high_phase           = 17.857e-9;
    real slow_corner          = 100e3;
    int unsigned seed         = 1;

    // state of the held sample and the DAC node
    real held, hold_time, vdac_last, change_time, gain_error;
    initial begin
        string path;
        held        = 0.0;
        hold_time   = 0.0;
        vdac_last   = 0.0;
        change_time = 0.0;
        gain_error  = 0.0;
        cmp         = 1'b0;
        if ($value$plusargs("model_figures=%s", path))
            load(path);
    end

    // figures as "name value" lines, weights as weight0 to weight11 and offsets as offset0 to offset2
    task automatic load(input string path);
        int file, count, index;
        string name;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tidycal_model: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2)
                continue;
            case (name)
                "lsb":                lsb = value;
                "pedestal":           pedestal = value;
                "comparator_noise":   comparator_noise = value;
                "dac_white_noise":    dac_white_noise = value;
                "dac_slow_noise":     dac_slow_noise = value;
                "ktc_noise":          ktc_noise = value;
                "droop_rate":         droop_rate = value;
                "settle_tau":         settle_tau = value;
                "sampler_square":     sampler_square = value;
                "sampler_cube":       sampler_cube = value;
                "sampler_lag_linear": sampler_lag_linear = value;
                "sampler_lag_square": sampler_lag_square = value;
                "seed":               seed = int'(value);
                default:
                    if ($sscanf(name, "weight%d", index) == 1 && index >= 0 && index < 12)
                        weight[index] = value;
                    else if ($sscanf(name, "offset%d", index) == 1 && index >= 0 && index < 3)
                        offset_at[index] = value;
                    else
                        $fatal(1, "tidycal_model: unknown figure %s in %s", name, path);
            endcase
        end
        $fclose(file);
        if (seed == 0)
            seed = 1;
    endtask

    // gaussian draws from a xorshift generator, so a run repeats in any simulator
    function automatic real uniform();
        seed = seed ^ (seed << 13);
        seed = seed ^ (seed >> 17);
        seed = seed ^ (seed << 5);
        return (real'(seed) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // DAC: pedestal plus the weights of the bits on, scaled by the slow vbp gain error
    function automatic real vdac(input logic [11:0] code);
        real sum;
        sum = pedestal;
        for (int k = 0; k < 12; k++)
            if (code[k])
                sum += weight[k];
        return lsb * sum * (1.0 + gain_error);
    endfunction

    // offset that depends on the input, linear between 0.1, 0.25 and 0.4 V
    function automatic real offset(input real level);
        if (level <= 0.25)
            return offset_at[0] + (offset_at[1] - offset_at[0]) * (level - 0.1) / 0.15;
        return offset_at[1] + (offset_at[2] - offset_at[1]) * (level - 0.25) / 0.15;
    endfunction

    // the track switch's distortion: a bow of the level and a lag that depends on it
    function automatic real tracked(input real level, input real slope);
        real x;
        x = level - 0.25;
        return level + sampler_square * x * x + sampler_cube * x * x * x
               - (sampler_lag_linear * x + sampler_lag_square * x * x) * slope;
    endfunction

    // tracking: the last clock edge with the switch closed holds the sample and its kT/C noise
    always @(posedge clk)
        if (trk || cal_sw) begin
            held      = (trk ? tracked(vin, vin_slope) : vdac(dac_b)) + ktc_noise * gauss();
            hold_time = $realtime * 1e-9;
        end

    // slow vbp noise as a gain error that moves once a conversion, correlated below slow_corner
    always @(negedge trk or negedge cal_sw) begin
        real keep;
        keep       = $exp(-6.283185307179586 * slow_corner * 14 * 2 * high_phase);
        gain_error = keep * gain_error + $sqrt(1.0 - keep * keep) * dac_slow_noise / 0.38 * gauss();
    end

    // node settling toward a code since the last change, from where the step before left it
    function automatic real vdac_settled(input logic [11:0] code, input real now);
        real target;
        target = vdac(code);
        if (settle_tau <= 0.0)
            return target;
        return target + (vdac_last - target) * $exp(-(now - change_time) / settle_tau);
    endfunction

    // The node starts each step from where the last one left it, so a code held through the
    // sample phase arrives settled at the first decision.
    logic [11:0] code_last = '0;
    always @(dac_b) begin
        real now;
        now         = $realtime * 1e-9;
        vdac_last   = vdac_settled(code_last, now);
        change_time = now;
        code_last   = dac_b;
    end

    // decision at the latch edge: held sample against the trial, with what the node has not settled
    always @(negedge clk)
        if (pen) begin
            real node, sample;
            node   = vdac_settled(dac_b, $realtime * 1e-9) + dac_white_noise * gauss();
            sample = held - droop_rate * ($realtime * 1e-9 - hold_time);
            cmp   <= sample + offset(sample) + comparator_noise * gauss() > node;
        end

endmodule
