`timescale 1ns/1ps
module tidycal_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cal,
    input  logic        cmp,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [11:0] dac_b,
    output logic        trk,
    output logic        cal_sw,
    output logic        pen,
    output logic        pd_a,
    output logic        boost,
    output logic        wake,
    output wire  [11:0] dout,
    output logic        dvalid,
    output logic        ready
);

    import tidycal_pkg::*;

    typedef enum logic [2:0] {
        S_IDLE, S_WAKE, S_CONVERT, S_OFFSET, S_WEIGHT, S_DOWN
    } state_t;

    // synchronisers
    logic [1:0] pd_sync, cal_sync;
    logic       cal_last;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pd_sync  <= 2'b00;
            cal_sync <= 2'b11;
            cal_last <= 1'b1;
        end else begin
            pd_sync  <= {pd_sync[0], pd};
            cal_sync <= {cal_sync[0], cal};
            cal_last <= cal_sync[1];
        end
    wire pd_s     = pd_sync[1];
    wire cal_s    = cal_sync[1];
    wire cal_fall = cal_last & ~cal_s;

    // registers
    logic [1:0]         mode;
    logic [3:0]         first_bit;
    logic [3:0]         log2_count;
    logic [7:0]         wake_count;
    logic signed [15:0] offset;
    logic [14:0]        stored [7:11];
    logic [14:0]        weight [12];

    // sequencer
    state_t             state;
    logic               cal_pending;
    logic               final_pass;
    logic [7:0]         cycle;
    logic [8:0]         measurement;
    logic [3:0]         bit_k;
    logic [3:0]         bit_i;
    logic               sampling;
    logic               second;
    logic               order_ba;
    logic [15:0]        sum_decided;
    logic [15:0]        sum_first;
    logic signed [23:0] accumulator;

    // lower seven weights are designed, upper five stored
    always_comb
        for (int k = 0; k < 12; k++)
            weight[k] = k < 7 ? W_DESIGN[k] : stored[k];

    // calibration sample P = U + s bit k + L, L greedy on the designed weights
    function automatic logic [11:0] calibration_code(input logic [3:0] k, input logic [2:0] step,
                                                     input logic signed [15:0] offset_value);
        logic signed [17:0] target, rest;
        logic [11:0] result;
        target = 18'(offset_value) + 18'(HALF_REDUNDANCY[k]) + 18'(DITHER[step]);
        result = BASE_U[k];
        if (target >= 0)
            result[k] = 1'b1;
        else
            target = target + 18'(W_DESIGN[k]);
        rest = target;
        for (int j = 10; j >= 0; j--)
            if (j < int'(k) && rest >= 18'(W_DESIGN[j])) begin
                rest = rest - 18'(W_DESIGN[j]);
                result[j] = 1'b1;
            end
        return result;
    endfunction

    // forced bits of a conversion; residue A has bit k on, B has it off
    function automatic logic [11:0] forced_mask(input state_t phase, input logic [3:0] k);
        case (phase)
            S_OFFSET: return FORCE_Z;
            S_WEIGHT: return FORCE_ABOVE[k];
            default:  return '0;
        endcase
    endfunction

    function automatic logic [11:0] forced_value(input state_t phase, input logic [3:0] k, input logic k_on);
        case (phase)
            S_OFFSET: return FORCE_Z_VALUE;
            S_WEIGHT: return BASE_U[k] | (12'(k_on) << k);
            default:  return '0;
        endcase
    endfunction

    // trial of the bit in flight, with its guard
    function automatic logic [11:0] trial_code(input logic [11:0] decided, input logic [11:0] mask,
                                               input logic [11:0] value, input logic [3:0] i);
        logic [11:0] result;
        result = decided | (mask & value);
        if (!mask[i])
            result = result | (12'd1 << i) | GUARD[i];
        return result;
    endfunction

    // Bits above the one in flight are the decided code, because the trial on the DAC carries them and
    // the code is clear while sampling, so the code needs no register of its own.
    wire [11:0] code = sampling ? 12'd0 : dac_b & ~((12'd2 << bit_i) - 12'd1);

    // forced bits of the conversion in flight
    wire [11:0] force_mask = forced_mask(state, bit_k);
    wire [11:0] force_val  = forced_value(state, bit_k, !(second ^ order_ba));

    // priority of the sequencer's events
    wire last_bit  = bit_i == 4'd0;
    wire abort     = pd_s && state != S_DOWN;
    wire abandon   = !abort && (cal_s || cal_fall) &&
                     (state == S_CONVERT || state == S_OFFSET || state == S_WEIGHT);
    wire advance   = !abort && !abandon;
    wire deciding  = state == S_CONVERT || state == S_OFFSET || state == S_WEIGHT;
    wire conv_end  = advance && deciding && !sampling && last_bit;
    wire cal_start = advance && state == S_WAKE && cycle >= wake_count - 8'd1 && !cal_s && (cal_pending || cal_fall);

    // decision and running sum of the kept weights
    wire        forced      = force_mask[bit_i];
    wire        decision    = forced ? force_val[bit_i] : cmp;
    wire [15:0] sum_final   = sum_decided + ((!forced && cmp) ? 16'(weight[bit_i]) : 16'd0);
    wire [15:0] z_low       = 16'(weight[7]) + 16'(weight[3]);
    wire [8:0]  count_m1    = (9'd1 << log2_count) - 9'd1;
    wire        last_repeat = measurement == count_m1;

    // The sum reaches the correction and the calibration arithmetic only at the end of a conversion of
    // its own kind, so those adders hold still through the decisions.
    wire [15:0] sum_converted = conv_end && state == S_CONVERT ? sum_final : 16'd0;
    wire [15:0] sum_measured  = conv_end && state != S_CONVERT ? sum_final : 16'd0;
    wire signed [23:0] offset_sample = 24'(z_low) - 24'(sum_measured);
    wire signed [23:0] difference    = order_ba ? 24'(sum_first) - 24'(sum_measured)
                                                : 24'(sum_measured) - 24'(sum_first);

    // correction: a gain of 29/32 from two shifted copies, rounding and saturation
    // DOUT is formed after the flops that hold the sum and offset, so these adders switch once a
    // conversion and not twice as the sum is gated in and out (5 uW at tt).
    wire signed [18:0] raw = 19'(sum_converted) + 19'(offset);
    logic signed [18:0] raw_out;
    wire signed [18:0] corrected = raw_out - (raw_out >>> 3) + (raw_out >>> 5) - $signed(19'(C0)) + 19'sd2;
    assign dout = corrected < 0 ? 12'd0 : corrected[18:2] > 17'd4095 ? 12'd4095 : corrected[13:2];

    // register port
    always_comb
        case (reg_addr)
            ADDR_CONTROL: reg_rdata = {4'd0, log2_count, first_bit, 2'd0, mode};
            ADDR_WAKE:    reg_rdata = {8'd0, wake_count};
            ADDR_OFFSET:  reg_rdata = offset;
            4'd3:         reg_rdata = {1'b0, weight[7]};
            4'd4:         reg_rdata = {1'b0, weight[8]};
            4'd5:         reg_rdata = {1'b0, weight[9]};
            4'd6:         reg_rdata = {1'b0, weight[10]};
            4'd7:         reg_rdata = {1'b0, weight[11]};
            ADDR_STATUS:  reg_rdata = {12'd0, cal_pending, pd_a, cal_s, ready};
            default:      reg_rdata = 16'd0;
        endcase

    // next state of the sequencer, registered below on the free and the gated clocks
    state_t      state_d;
    logic        cal_pending_d, ready_d, sampling_d, second_d, trk_d, cal_sw_d, pen_d;
    logic        pd_a_d, boost_d, wake_d, dvalid_d;
    logic [7:0]  cycle_d;
    logic [3:0]  bit_i_d;
    logic [11:0] code_d;
    logic [15:0] sum_decided_d;

    // clock gates
    // Only the synchronisers, the bit pointer and dac_b run on the free clock. The running sum takes a
    // clock in a decision that keeps its bit, at the end of a conversion and in the wake, the cycle
    // counter and the sample controls outside the decisions, the result at the end of a conversion, and
    // the register file on a write or at the end of a calibration conversion. The sequencer's state and the
    // calibration registers hold still through a conversion, which only PD and CAL can leave. Every gate
    // opens during reset too, so a reset held from power-up reaches its flops without an edge on rst_n.
    wire decision_cycle   = deciding && !sampling && !last_bit;
    wire clk_dec_enable   = !rst_n || (advance && ((deciding && !sampling && (last_bit || decision)) ||
                                                   state == S_WAKE));
    wire clk_cycle_enable = !rst_n || !advance || !decision_cycle;
    wire clk_out_enable   = !rst_n || (conv_end && state == S_CONVERT);
    wire clk_reg_enable   = !rst_n || reg_we || (conv_end && state != S_CONVERT);
    wire clk_state_enable = !rst_n || pd_s || cal_s || state != S_CONVERT;
    logic clk_dec, clk_cycle, clk_out, clk_reg, clk_state;
    tidycal_clock_gate gate_dec (.clk(clk), .enable(clk_dec_enable), .gated(clk_dec));
    tidycal_clock_gate gate_cycle (.clk(clk), .enable(clk_cycle_enable), .gated(clk_cycle));
    tidycal_clock_gate gate_out (.clk(clk), .enable(clk_out_enable), .gated(clk_out));
    tidycal_clock_gate gate_reg (.clk(clk), .enable(clk_reg_enable), .gated(clk_reg));
    tidycal_clock_gate gate_state (.clk(clk), .enable(clk_state_enable), .gated(clk_state));

    // result
    always_ff @(posedge clk_out or negedge rst_n)
        if (!rst_n)
            raw_out <= '0;
        else
            raw_out <= raw;

    // register file
    always_ff @(posedge clk_reg or negedge rst_n)
        if (!rst_n) begin
            mode       <= MODE_FULL;
            first_bit  <= 4'd7;
            log2_count <= 4'd5;
            wake_count <= 8'd17;
            offset     <= '0;
            for (int k = 7; k < 12; k++)
                stored[k] <= W_DESIGN[k];
        end else begin
            if (reg_we)
                case (reg_addr)
                    ADDR_CONTROL: begin
                        mode       <= reg_wdata[1:0];
                        first_bit  <= reg_wdata[7:4] < 4'd7 ? 4'd7 :
                                      reg_wdata[7:4] > 4'd11 ? 4'd11 : reg_wdata[7:4];
                        log2_count <= reg_wdata[11:8] > 4'd8 ? 4'd8 : reg_wdata[11:8];
                    end
                    ADDR_WAKE:   wake_count <= reg_wdata[7:0] < 8'd8 ? 8'd8 : reg_wdata[7:0];
                    ADDR_OFFSET: offset <= reg_wdata;
                    4'd3:        stored[7]  <= reg_wdata[14:0];
                    4'd4:        stored[8]  <= reg_wdata[14:0];
                    4'd5:        stored[9]  <= reg_wdata[14:0];
                    4'd6:        stored[10] <= reg_wdata[14:0];
                    4'd7:        stored[11] <= reg_wdata[14:0];
                    default: ;
                endcase

            // a calibration result takes precedence over a write in the same cycle
            if (conv_end)
                case (state)
                    S_OFFSET:
                        if (last_repeat)
                            offset <= 16'((accumulator + offset_sample) >>> log2_count);
                    S_WEIGHT:
                        if (second && last_repeat)
                            for (int k = 7; k < 12; k++)
                                if (bit_k == 4'(k))
                                    stored[k] <= 15'((accumulator + difference) >>> log2_count);
                    default: ;
                endcase
        end

    // calibration accumulators
    logic               final_pass_d, order_ba_d;
    logic [8:0]         measurement_d;
    logic [3:0]         bit_k_d;
    logic [15:0]        sum_first_d;
    logic signed [23:0] accumulator_d;
    always_comb begin
        final_pass_d  = final_pass;
        measurement_d = measurement;
        bit_k_d       = bit_k;
        order_ba_d    = order_ba;
        sum_first_d   = sum_first;
        accumulator_d = accumulator;
        if (cal_start) begin
            final_pass_d  = 1'b0;
            measurement_d = '0;
            accumulator_d = '0;
            order_ba_d    = 1'b0;
            bit_k_d       = mode == MODE_FROM_K ? first_bit : 4'd7;
        end else if (conv_end && state == S_OFFSET) begin
            accumulator_d = last_repeat ? '0 : accumulator + offset_sample;
            measurement_d = last_repeat ? '0 : measurement + 9'd1;
        end else if (conv_end && state == S_WEIGHT) begin
            if (!second) begin
                sum_first_d = sum_measured;
            end else if (!last_repeat) begin
                accumulator_d = accumulator + difference;
                measurement_d = measurement + 9'd1;
                order_ba_d    = !order_ba;
            end else begin
                accumulator_d = '0;
                measurement_d = '0;
                order_ba_d    = 1'b0;
                if (bit_k == 4'd11)
                    final_pass_d = 1'b1;
                else
                    bit_k_d = bit_k + 4'd1;
            end
        end
    end

    always_ff @(posedge clk_state or negedge rst_n)
        if (!rst_n) begin
            final_pass  <= 1'b0;
            measurement <= '0;
            bit_k       <= 4'd7;
            order_ba    <= 1'b0;
            sum_first   <= '0;
            accumulator <= '0;
        end else begin
            final_pass  <= final_pass_d;
            measurement <= measurement_d;
            bit_k       <= bit_k_d;
            order_ba    <= order_ba_d;
            sum_first   <= sum_first_d;
            accumulator <= accumulator_d;
        end

    // sequencer; a new sample and a halt are applied at the end, over the fields they set
    always_comb begin
        logic sample_now, sample_input, sample_long, halt_now;
        sample_now   = 1'b0;
        sample_input = 1'b0;
        sample_long  = 1'b0;
        halt_now     = 1'b0;

        state_d       = state;
        cal_pending_d = cal_pending;
        ready_d       = ready;
        cycle_d       = cycle;
        bit_i_d       = bit_i;
        sampling_d    = sampling;
        second_d      = second;
        code_d        = code;
        sum_decided_d = sum_decided;
        trk_d         = trk;
        cal_sw_d      = cal_sw;
        pen_d         = pen;
        pd_a_d        = pd_a;
        boost_d       = boost;
        wake_d        = wake;
        dvalid_d      = 1'b0;

        if (cal_fall) begin
            cal_pending_d = 1'b1;
            ready_d       = 1'b0;
        end

        if (abort) begin
            // a calibration cut by PD restarts from the beginning after the wake
            if (state == S_OFFSET || state == S_WEIGHT)
                ready_d = 1'b0;
            state_d = S_DOWN;
            pd_a_d  = 1'b1;
            boost_d = 1'b0;
            wake_d  = 1'b0;
            halt_now = 1'b1;
        end else if (abandon) begin
            // CAL abandons a conversion without DVALID
            state_d = cal_s ? S_IDLE : S_WAKE;
            cycle_d = wake_count - 8'd1;
            halt_now = 1'b1;
        end else begin
            case (state)
                // the wake count runs from the pin, so the synchroniser's two cycles and this one count
                S_DOWN:
                    if (!pd_s) begin
                        state_d = S_WAKE;
                        pd_a_d  = 1'b0;
                        boost_d = 1'b1;
                        wake_d  = 1'b1;
                        cycle_d = 8'd3;
                    end

                S_IDLE:
                    if (!cal_s) begin
                        state_d = S_WAKE;
                        cycle_d = wake_count - 8'd1;
                    end

                S_WAKE: begin
                    cycle_d = cycle + 8'd1;
                    if (cycle == BOOST_CYCLES - 8'd1)
                        boost_d = 1'b0;
                    if (cycle >= wake_count - 8'd1) begin
                        boost_d = 1'b0;
                        wake_d  = 1'b0;
                        if (cal_s) begin
                            state_d = S_IDLE;
                        end else if (cal_pending || cal_fall) begin
                            state_d = S_OFFSET;
                            {sample_now, sample_input} = {1'b1, 1'b0};
                        end else begin
                            state_d = S_CONVERT;
                            {sample_now, sample_input} = {1'b1, 1'b1};
                        end
                    end
                end

                S_CONVERT, S_OFFSET, S_WEIGHT:
                    if (sampling) begin
                        cycle_d = cycle + 8'd1;
                        if (cycle == 8'd1) begin
                            // hold edge: the switch opens and the preamp turns on
                            sampling_d = 1'b0;
                            trk_d      = 1'b0;
                            cal_sw_d   = 1'b0;
                            pen_d      = 1'b1;
                        end
                    end else if (!last_bit) begin
                        code_d[bit_i] = decision;
                        sum_decided_d = sum_final;
                        bit_i_d       = bit_i - 4'd1;
                    end else begin
                        case (state)
                            S_CONVERT: begin
                                dvalid_d = 1'b1;
                                {sample_now, sample_input} = {1'b1, 1'b1};
                            end

                            S_OFFSET: begin
                                {sample_now, sample_input} = {1'b1, 1'b0};
                                if (last_repeat && (mode == MODE_OFFSET || final_pass)) begin
                                    cal_pending_d = 1'b0;
                                    ready_d       = 1'b1;
                                    state_d       = S_CONVERT;
                                    {sample_now, sample_input} = {1'b1, 1'b1};
                                end else if (last_repeat) begin
                                    // a third sampling cycle, see dac_b below
                                    state_d     = S_WEIGHT;
                                    sample_long = 1'b1;
                                end
                            end

                            S_WEIGHT:
                                if (!second) begin
                                    // second residue from the same held sample
                                    second_d      = 1'b1;
                                    code_d        = '0;
                                    bit_i_d       = 4'd11;
                                    sum_decided_d = '0;
                                end else begin
                                    {sample_now, sample_input} = {1'b1, 1'b0};
                                    if (last_repeat && bit_k == 4'd11)
                                        state_d = S_OFFSET;
                                end

                            default: ;
                        endcase
                    end

                default: state_d = S_IDLE;
            endcase
        end
        if (halt_now) begin
            sampling_d = 1'b0;
            trk_d      = 1'b0;
            cal_sw_d   = 1'b0;
            pen_d      = 1'b0;
            second_d   = 1'b0;
            code_d     = '0;
            bit_i_d    = 4'd11;
        end
        if (sample_now) begin
            sampling_d    = 1'b1;
            trk_d         = sample_input;
            cal_sw_d      = !sample_input;
            pen_d         = 1'b0;
            cycle_d       = sample_long ? 8'hff : 8'd0;
            second_d      = 1'b0;
            code_d        = '0;
            bit_i_d       = 4'd11;
            sum_decided_d = '0;
        end
    end

    // DAC code of the next cycle
    // The sample code follows the offset as written through the port, not the one captured from cmp in
    // this cycle, whose path through the accumulator and the greedy search is far longer than a period.
    // The first weight sample after the offset capture therefore shows a stale code for one cycle and is
    // held for three cycles, so the code tracks for two full cycles like every other sample.
    wire signed [15:0] offset_written = reg_we && reg_addr == ADDR_OFFSET ? reg_wdata : offset;
    logic [11:0] dac_b_d;
    always_comb begin
        logic [11:0] mask, value;
        mask  = forced_mask(state_d, bit_k_d);
        value = forced_value(state_d, bit_k_d, !(second_d ^ order_ba_d));
        if (!sampling_d)
            dac_b_d = trial_code(code_d, mask, value, bit_i_d);
        else
            case (state_d)
                S_OFFSET: dac_b_d = CODE_Z;
                S_WEIGHT: dac_b_d = calibration_code(bit_k_d, measurement_d[2:0], offset_written);
                default:  dac_b_d = FIRST_TRIAL;
            endcase
    end

    // free clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bit_i <= 4'd11;
            dac_b <= FIRST_TRIAL;
        end else begin
            bit_i <= bit_i_d;
            dac_b <= dac_b_d;
        end

    // sequencer state, which holds still through a conversion
    always_ff @(posedge clk_state or negedge rst_n)
        if (!rst_n) begin
            state       <= S_WAKE;
            cal_pending <= 1'b0;
            ready       <= 1'b0;
            second      <= 1'b0;
            pd_a        <= 1'b0;
            boost       <= 1'b1;
            wake        <= 1'b1;
        end else begin
            state       <= state_d;
            cal_pending <= cal_pending_d;
            ready       <= ready_d;
            second      <= second_d;
            pd_a        <= pd_a_d;
            boost       <= boost_d;
            wake        <= wake_d;
        end

    // wake and sample counter and the sample controls, outside the decisions
    always_ff @(posedge clk_cycle or negedge rst_n)
        if (!rst_n) begin
            cycle    <= '0;
            sampling <= 1'b0;
            trk      <= 1'b0;
            cal_sw   <= 1'b0;
            pen      <= 1'b0;
            dvalid   <= 1'b0;
        end else begin
            cycle    <= cycle_d;
            sampling <= sampling_d;
            trk      <= trk_d;
            cal_sw   <= cal_sw_d;
            pen      <= pen_d;
            dvalid   <= dvalid_d;
        end

    // running sum, in a decision only when it keeps its bit
    always_ff @(posedge clk_dec or negedge rst_n)
        if (!rst_n)
            sum_decided <= '0;
        else
            sum_decided <= sum_decided_d;

endmodule
