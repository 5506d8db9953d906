`timescale 1ns/1ps
module logic_bench;
    import tidycal_pkg::*;

    localparam real PERIOD     = 35.714;
    localparam real LSB        = 0.3 / 1024;
    localparam real FULL_SCALE = 1295.7;
    // the correction's gain, and the DAC level of DOUT 0 over the model's pedestal of 205 LSB
    localparam real GAIN       = 29.0 / 32.0;
    localparam real ZERO       = (205.0 + 83.25 / GAIN) * LSB;
    localparam int  COUNT      = 32;
    // the first weight sample after the offset capture takes a third sampling cycle
    localparam int  CAL_CYCLES = 158 * COUNT + 1;

    // the engine's state encoding, which is local to tidycal_logic
    localparam int STATE_OFFSET = 3;
    localparam int STATE_WEIGHT = 4;

    // offset capture, bits 7 to 11, and the final capture
    localparam int PHASES [7] = '{0, 7, 8, 9, 10, 11, 12};

    // upper weights moved by a few LSB, well inside every bit's redundancy
    localparam real MOVED [12] = '{1.0, 1.5, 3.0, 5.5, 10.0, 18.0, 32.0, 58.3, 98.6, 182.7, 316.1, 572.4};

    logic        clk = 0, rst_n = 0, pd = 0, cal = 1, reg_we = 0;
    logic [3:0]  reg_addr = 0;
    logic [15:0] reg_wdata = 0;
    wire         cmp;
    wire  [15:0] reg_rdata;
    wire  [11:0] dac_b, dout;
    wire         trk, cal_sw, pen, pd_a, boost, wake, dvalid, ready;

    tidycal_logic dut (.*);
    tidycal_model analog (.clk, .dac_b, .trk, .cal_sw, .pen, .cmp);

    always #(PERIOD / 2) clk = ~clk;

    // cycle and strobe counts
    longint cycles = 0, strobes = 0;
    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (dvalid)
            strobes <= strobes + 1;
    end

    // verdicts
    int cases = 0, failures = 0;
    function automatic void verdict(input string name, input bit pass, input string detail);
        cases++;
        if (!pass)
            failures++;
        $display("case %s %s %s", name, pass ? "pass" : "fail", detail);
    endfunction

    function automatic real absolute(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // register port, driven in the low phase
    task automatic write(input logic [3:0] address, input logic [15:0] value);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1;
        @(negedge clk);
        reg_we    = 0;
    endtask

    task automatic read(input logic [3:0] address, output logic [15:0] value);
        @(negedge clk);
        reg_addr = address;
        #1;
        value = reg_rdata;
    endtask

    task automatic idle(input int count);
        repeat (count) @(negedge clk);
    endtask

    // analog side: weights in LSB, offset in LSB at every input, no noise
    task automatic set_analog(input real weights [12], input real offset_lsb);
        for (int k = 0; k < 12; k++)
            analog.weight[k] = weights[k];
        analog.pedestal         = 205.0;
        analog.lsb              = LSB;
        analog.offset_at        = '{offset_lsb * LSB, offset_lsb * LSB, offset_lsb * LSB};
        analog.comparator_noise = 0.0;
        analog.dac_white_noise  = 0.0;
        analog.dac_slow_noise   = 0.0;
        analog.ktc_noise        = 0.0;
        analog.droop_rate       = 0.0;
        analog.settle_tau       = 0.0;
        analog.vin              = 0.25;
    endtask

    // reset with CAL held high, so the power-on calibration waits
    task automatic power_on();
        @(negedge clk);
        rst_n  = 0;
        pd     = 0;
        cal    = 1;
        reg_we = 0;
        idle(3);
        rst_n = 1;
        idle(3);
    endtask

    // CAL falls and READY must rise within the limit; returns the cycles taken, or -1
    task automatic calibrate(output longint taken);
        longint start;
        cal = 1;
        idle(4);
        cal   = 0;
        start = cycles;
        taken = -1;
        while (cycles - start < 2 * CAL_CYCLES + 200) begin
            @(negedge clk);
            if (ready) begin
                taken = cycles - start;
                break;
            end
        end
    endtask

    // DOUT of the first conversion that sampled vin after it was set
    task automatic convert(input real vin, output int code);
        analog.vin = vin;
        @(negedge clk);
        while (!trk) @(negedge clk);
        while (trk) @(negedge clk);
        while (!dvalid) @(negedge clk);
        code = dout;
    endtask

    // calibration registers read back through the port
    task automatic read_results(output int offset16, output int weights16 [12]);
        logic [15:0] value;
        read(ADDR_OFFSET, value);
        offset16 = $signed(value);
        for (int k = 0; k < 12; k++)
            weights16[k] = W_DESIGN[k];
        for (int k = 7; k < 12; k++) begin
            read(4'(k - 4), value);
            weights16[k] = value;
        end
    endtask

    // A residue is what is left below bit 0 (0 to 1 LSB), so one difference of residues errs by under
    // 1 LSB, a measured lower weight enters a difference at most once, and the final shift floors by
    // 1/16 LSB. Bit k may therefore err by 1 + 1/16 plus the errors of bits 7 to k - 1. The offset
    // errs by the mean residue (0 to 1 LSB), the floor, and w7's error when D rejects bit 7.
    task automatic check_calibration(input string name, input real weights [12], input real offset_lsb,
                                     input int offset16, input int weights16 [12]);
        real error [12], carried, bound, offset_error, scaled_error, worst, measured_sum, true_sum;
        string detail;
        carried = 0.0;
        for (int k = 7; k < 12; k++) begin
            error[k] = weights16[k] / 16.0 - weights[k];
            bound    = 1.0 + 1.0 / 16 + carried;
            $sformat(detail, "w%0d %.4f LSB against %.4f, error %.4f within %.4f", k, weights16[k] / 16.0,
                     weights[k], error[k], bound);
            verdict($sformatf("%s_w%0d", name, k), absolute(error[k]) <= bound, detail);
            carried += absolute(error[k]);
        end

        offset_error = offset16 / 16.0 + offset_lsb;
        bound        = 1.0 / 16 + absolute(error[7]);
        $sformat(detail, "offset %.4f LSB against %.4f, error %.4f within -%.4f to %.4f", offset16 / 16.0,
                 -offset_lsb, offset_error, bound, 1.0 + bound);
        verdict($sformatf("%s_offset", name), offset_error >= -bound && offset_error <= 1.0 + bound, detail);

        // Both sets scaled to the full-scale sum, as the weight rows compare them. This is printed as a
        // figure and not judged as a case, because bits 0 to 2 move L only in half-LSB steps, so without
        // noise the quarter-LSB dither cannot average a weight's quantisation below the half-LSB grid.
        measured_sum = 0.0;
        true_sum     = 0.0;
        for (int k = 0; k < 12; k++) begin
            measured_sum += weights16[k] / 16.0;
            true_sum     += weights[k];
        end
        worst = 0.0;
        for (int k = 7; k < 12; k++) begin
            scaled_error = weights16[k] / 16.0 * FULL_SCALE / measured_sum - weights[k] * FULL_SCALE / true_sum;
            if (absolute(scaled_error) > worst)
                worst = absolute(scaled_error);
        end
        $display("scaled %s %.4f", name, worst);
    endtask

    // calibration cases
    task automatic calibration_case(input string name, input real offset_lsb,
                                    output int offset16, output int weights16 [12]);
        longint taken;
        set_analog(MOVED, offset_lsb);
        power_on();
        calibrate(taken);
        verdict($sformatf("%s_ready", name), taken > 0 && taken <= CAL_CYCLES + 40,
                $sformatf("READY %0d cycles after CAL fell, %0d for the calibration itself", taken, CAL_CYCLES));
        read_results(offset16, weights16);
        check_calibration(name, MOVED, offset_lsb, offset16, weights16);
    endtask

    // residue order: bit k as the first decision of each residue drives it, per bit and measurement
    bit watch_order = 0;
    int residue_count [12], misordered [12];
    always @(negedge clk)
        if (watch_order && dut.state == STATE_WEIGHT && pen && !dut.sampling && dut.bit_i == 4'd11) begin
            int k, m;
            k = int'(dut.bit_k);
            m = residue_count[k] / 2;
            if (residue_count[k] % 2 == 0 ? dac_b[k] != (m % 2 == 0) : dac_b[k] != (m % 2 != 0))
                misordered[k]++;
            residue_count[k]++;
        end

    // a calibration phase and its midpoint, from the engine's own state
    function automatic bit in_phase(input int phase);
        if (dut.measurement != 9'(COUNT / 2))
            return 0;
        if (phase == 0)
            return dut.state == STATE_OFFSET && !dut.final_pass;
        if (phase == 12)
            return dut.state == STATE_OFFSET && dut.final_pass;
        return dut.state == STATE_WEIGHT && dut.bit_k == 4'(phase);
    endfunction

    function automatic string phase_name(input int phase);
        return phase == 0 ? "offset" : phase == 12 ? "final_offset" : $sformatf("w%0d", phase);
    endfunction

    function automatic bit same_results(input int offset_a, input int weights_a [12], input int offset_b,
                                        input int weights_b [12]);
        if (offset_a != offset_b)
            return 0;
        for (int k = 7; k < 12; k++)
            if (weights_a[k] != weights_b[k])
                return 0;
        return 1;
    endfunction

    function automatic string results_text(input int offset16, input int weights16 [12]);
        return $sformatf("offset %0d w7 %0d w8 %0d w9 %0d w10 %0d w11 %0d (LSB/16)", offset16, weights16[7],
                         weights16[8], weights16[9], weights16[10], weights16[11]);
    endfunction

    int reference_offset;
    int reference_weights [12];

    // PD in the middle of one phase, then the restarted calibration against an uninterrupted one
    task automatic powerdown_case(input int phase);
        string  name;
        longint start, taken;
        bit     ready_seen, reached;
        int     offset16;
        int     weights16 [12];
        name = $sformatf("pd_during_%s", phase_name(phase));
        set_analog(MOVED, 3.0);
        power_on();
        cal = 0;
        start   = cycles;
        reached = 0;
        while (cycles - start < 2 * CAL_CYCLES) begin
            @(negedge clk);
            if (in_phase(phase)) begin
                reached = 1;
                break;
            end
        end
        pd = 1;
        ready_seen = 0;
        repeat (30) begin
            @(negedge clk);
            ready_seen |= ready;
        end
        pd    = 0;
        start = cycles;
        taken = -1;
        while (cycles - start < 2 * CAL_CYCLES) begin
            @(negedge clk);
            if (ready) begin
                taken = cycles - start;
                break;
            end
        end
        read_results(offset16, weights16);
        verdict(name, reached && !ready_seen && taken >= CAL_CYCLES &&
                same_results(offset16, weights16, reference_offset, reference_weights),
                $sformatf("phase reached %0d, READY in PD %0d, READY %0d cycles after release (at least %0d), %s against %s",
                          reached, ready_seen, taken, CAL_CYCLES, results_text(offset16, weights16),
                          results_text(reference_offset, reference_weights)));
    endtask

    // CAL pulsed or raised in the middle of a conversion
    task automatic cal_case(input string name, input int high_cycles);
        longint start, strobes_then, taken, after;
        bit     ready_low;
        int     offset16;
        int     weights16 [12];
        set_analog(MOVED, 3.0);
        power_on();
        calibrate(taken);
        idle(3 * 14);
        while (!(pen && dut.bit_i == 4'd6)) @(negedge clk);
        strobes_then = strobes;
        cal = 1;
        idle(high_cycles);
        cal = 0;
        start     = cycles;
        taken     = -1;
        ready_low = 0;
        while (cycles - start < 2 * CAL_CYCLES) begin
            @(negedge clk);
            ready_low |= !ready;
            if (ready && ready_low) begin
                taken = cycles - start;
                break;
            end
        end
        after = strobes - strobes_then;
        idle(3 * 14);
        read_results(offset16, weights16);
        verdict(name, after == 0 && ready_low && taken >= CAL_CYCLES &&
                strobes - strobes_then >= 2 && same_results(offset16, weights16, reference_offset, reference_weights),
                $sformatf("DVALID %0d times from CAL's rise to READY, READY fell %0d, rose %0d cycles after CAL fell, %0d strobes in the next 3 conversions, %s",
                          after, ready_low, taken, strobes - strobes_then, results_text(offset16, weights16)));
    endtask

    // DOUT over and beyond the input range, after the reference calibration
    task automatic range_case();
        longint taken;
        int     code, last, drops, wrong_below, wrong_above, code_bottom, code_top;
        real    carried, expected;
        set_analog(MOVED, 3.0);
        power_on();
        calibrate(taken);

        // saturation and no wrap over a sweep from 0 to 0.5 V
        last        = 0;
        drops       = 0;
        wrong_below = 0;
        wrong_above = 0;
        for (int step = 0; step <= 250; step++) begin
            real vin;
            vin = step * 0.002;
            convert(vin, code);
            if (code < last - 32)
                drops++;
            if (vin <= 0.082 && code != 0)
                wrong_below++;
            if (vin >= 0.422 && code != 4095)
                wrong_above++;
            last = code;
        end
        verdict("dout_saturation_sweep", drops == 0 && wrong_below == 0 && wrong_above == 0,
                $sformatf("0 to 0.5 V in 2 mV steps: %0d drops of more than 8 LSB, %0d codes not 0 up to 0.082 V, %0d not 4095 from 0.422 V",
                          drops, wrong_below, wrong_above));

        // The ends of the range err by the offset's mean residue (under 1 LSB), DOUT's rounding (1/8 LSB)
        // and the gain's two truncated shifts (1/8 LSB) at the bottom, and at the top also by the measured
        // weights' errors.
        expected = GAIN * (0.1 - ZERO) / LSB;
        convert(0.1, code_bottom);
        verdict("dout_bottom_end", absolute(code_bottom / 4.0 - expected) <= 1.25,
                $sformatf("0.1 V gives %0d (%.2f LSB) against %.2f LSB within 1.25", code_bottom, code_bottom / 4.0,
                          expected));
        carried = 1.0 + 0.25;
        for (int k = 7; k < 12; k++) begin
            logic [15:0] value;
            read(4'(k - 4), value);
            carried += absolute(value / 16.0 - MOVED[k]);
        end
        expected = GAIN * (0.4 - ZERO) / LSB;
        convert(0.4, code_top);
        verdict("dout_top_end", absolute(code_top / 4.0 - expected) <= carried,
                $sformatf("0.4 V gives %0d (%.2f LSB) against %.2f LSB within %.2f", code_top, code_top / 4.0,
                          expected, carried));

        // the correction's own ends: offset register at its extremes
        write(ADDR_OFFSET, 16'h7fff);
        convert(0.05, code);
        verdict("dout_offset_high", code == 4095, $sformatf("offset +2048 LSB at 0.05 V gives %0d, 4095 expected", code));
        write(ADDR_OFFSET, 16'h8000);
        convert(0.45, code);
        verdict("dout_offset_low", code == 0, $sformatf("offset -2048 LSB at 0.45 V gives %0d, 0 expected", code));

        // largest weights the registers take, input above full scale
        write(ADDR_OFFSET, 16'd0);
        for (int k = 7; k < 12; k++)
            write(4'(k - 4), 16'h7fff);
        convert(0.45, code);
        verdict("dout_weights_at_maximum", code == 4095,
                $sformatf("W7 to W11 at 2047.94 LSB, 0.45 V gives %0d, 4095 expected", code));
    endtask

    // register port
    task automatic expect_read(input string name, input logic [3:0] address, input logic [15:0] expected);
        logic [15:0] value;
        read(address, value);
        verdict(name, value === expected, $sformatf("address %0d reads %h, %h expected", address, value, expected));
    endtask

    task automatic register_case();
        set_analog(MOVED, 3.0);
        power_on();

        // reset values
        expect_read("register_reset_control", ADDR_CONTROL, 16'h0570);
        expect_read("register_reset_wake", ADDR_WAKE, 16'd17);
        expect_read("register_reset_offset", ADDR_OFFSET, 16'd0);
        for (int k = 7; k < 12; k++)
            expect_read($sformatf("register_reset_w%0d", k), 4'(k - 4), {1'b0, W_DESIGN[k]});
        expect_read("register_reset_status", ADDR_STATUS, 16'h0002);
        for (int address = 9; address < 16; address++)
            expect_read($sformatf("register_unused_%0d", address), 4'(address), 16'd0);

        // control with the clamps of k and log2 N
        write(ADDR_CONTROL, 16'h0321);
        expect_read("register_control_k_low", ADDR_CONTROL, 16'h0371);
        write(ADDR_CONTROL, 16'h0ff2);
        expect_read("register_control_clamps_high", ADDR_CONTROL, 16'h08b2);
        write(ADDR_CONTROL, 16'hf59d);
        expect_read("register_control_fields", ADDR_CONTROL, 16'h0591);
        write(ADDR_CONTROL, 16'h0570);

        // wake count and its clamp at 8
        write(ADDR_WAKE, 16'd5);
        expect_read("register_wake_clamp", ADDR_WAKE, 16'd8);
        write(ADDR_WAKE, 16'd0);
        expect_read("register_wake_zero", ADDR_WAKE, 16'd8);
        write(ADDR_WAKE, 16'd8);
        expect_read("register_wake_least", ADDR_WAKE, 16'd8);
        write(ADDR_WAKE, 16'hffc8);
        expect_read("register_wake_width", ADDR_WAKE, 16'h00c8);
        write(ADDR_WAKE, 16'd17);

        // offset, signed
        write(ADDR_OFFSET, 16'h8001);
        expect_read("register_offset_negative", ADDR_OFFSET, 16'h8001);
        write(ADDR_OFFSET, 16'h7ffe);
        expect_read("register_offset_positive", ADDR_OFFSET, 16'h7ffe);
        write(ADDR_OFFSET, 16'd0);

        // each weight, 15 bits
        for (int k = 7; k < 12; k++) begin
            write(4'(k - 4), 16'hffff ^ 16'(k));
            expect_read($sformatf("register_w%0d_width", k), 4'(k - 4), 16'h7fff ^ 16'(k));
            write(4'(k - 4), 16'h1230 + 16'(k));
            expect_read($sformatf("register_w%0d", k), 4'(k - 4), 16'h1230 + 16'(k));
            write(4'(k - 4), {1'b0, W_DESIGN[k]});
        end

        // status is read only, and follows the sequence
        write(ADDR_STATUS, 16'hffff);
        expect_read("register_status_read_only", ADDR_STATUS, 16'h0002);
        cal = 0;
        idle(40);
        expect_read("register_status_calibrating", ADDR_STATUS, 16'h0008);
        while (!ready) @(negedge clk);
        expect_read("register_status_ready", ADDR_STATUS, 16'h0001);
        pd = 1;
        idle(10);
        expect_read("register_status_powered_down", ADDR_STATUS, 16'h0005);
        pd = 0;
        idle(40);
    endtask

    // calibration modes: offset only, and weights from bit k up with the lower ones as written
    task automatic mode_case();
        longint taken;
        int     offset16;
        int     weights16 [12];
        set_analog(MOVED, 3.0);
        power_on();
        write(ADDR_CONTROL, 16'h0571);
        calibrate(taken);
        read_results(offset16, weights16);
        verdict("mode_offset_only", taken > 0 && taken <= 14 * COUNT + 40 && weights16[7] == W_DESIGN[7] &&
                weights16[11] == W_DESIGN[11] && offset16 == reference_offset,
                $sformatf("READY after %0d cycles (%0d for the captures), %s", taken, 14 * COUNT,
                          results_text(offset16, weights16)));

        power_on();
        for (int k = 7; k < 10; k++)
            write(4'(k - 4), 16'(reference_weights[k]));
        write(ADDR_CONTROL, 16'h05a2);
        calibrate(taken);
        read_results(offset16, weights16);
        verdict("mode_from_bit_10", taken > 0 && taken <= (28 + 2 * 26) * COUNT + 40 &&
                same_results(offset16, weights16, reference_offset, reference_weights),
                $sformatf("READY after %0d cycles, %s against %s", taken, results_text(offset16, weights16),
                          results_text(reference_offset, reference_weights)));
    endtask

    // wake count: PD release to the first sample and to DVALID
    task automatic wake_case(input int count);
        longint taken, release_cycle, sample_cycle, strobe_cycle;
        set_analog(MOVED, 3.0);
        power_on();
        write(ADDR_WAKE, 16'(count));
        calibrate(taken);
        idle(20);
        pd = 1;
        idle(30);
        pd            = 0;
        release_cycle = cycles;
        sample_cycle  = -1;
        strobe_cycle  = -1;
        while (cycles - release_cycle < 4 * count + 100 && strobe_cycle < 0) begin
            @(negedge clk);
            if (trk && sample_cycle < 0)
                sample_cycle = cycles - release_cycle;
            if (dvalid && strobe_cycle < 0)
                strobe_cycle = cycles - release_cycle;
        end
        verdict($sformatf("wake_count_%0d", count), sample_cycle == count && strobe_cycle - sample_cycle == 14,
                $sformatf("first sample %0d cycles after PD release (%0d expected), DVALID %0d cycles after it (14 expected)",
                          sample_cycle, count, strobe_cycle - sample_cycle));
    endtask

    initial begin
        int offset16;
        int weights16 [12];

        // full calibrations without noise
        calibration_case("calibration_offset_0", 0.0, offset16, weights16);
        watch_order = 1;
        calibration_case("calibration_offset_plus_3", 3.0, reference_offset, reference_weights);
        watch_order = 0;
        calibration_case("calibration_offset_minus_7p4", -7.4, offset16, weights16);

        // residue order
        for (int k = 7; k < 12; k++)
            verdict($sformatf("residue_order_w%0d", k), residue_count[k] == 2 * COUNT && misordered[k] == 0,
                    $sformatf("%0d residues (%0d expected), %0d out of the order A B, B A, A B", residue_count[k],
                              2 * COUNT, misordered[k]));

        // power-down in each phase
        foreach (PHASES[index])
            powerdown_case(PHASES[index]);

        // CAL during a conversion
        cal_case("cal_pulse_during_conversion", 2);
        cal_case("cal_high_during_conversion", 40);

        // DOUT, registers, modes and wake
        range_case();
        register_case();
        mode_case();
        wake_case(17);
        wake_case(8);
        wake_case(40);

        $display("logic_bench cases %0d failures %0d", cases, failures);
        $finish;
    end

    // a hung sequence ends the run without its summary line
    initial begin
        #(PERIOD * 400000);
        $display("logic_bench error: ran past its cycle limit");
        $fatal(1);
    end
endmodule
