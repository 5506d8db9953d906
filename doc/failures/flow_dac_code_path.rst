DAC code later than its budget
==============================

The routed logic misses setup by 15.5 ns at the slow corner, on dac_b alone. The SDC asks every analog
control to be out 0.7 ns after the mean clock arrival, because the DAC must start to settle within about
1 ns of the rising edge and the stdcell drivers outside the logic take up to 0.3 ns. trk, cal_sw, pen,
pd_a, boost and wake come straight from flip-flops and meet it with 0.23 ns to spare, but dac_b is
combinational in the RTL (``dac_b = sampling ? sample_code : trial``).

Two paths reach it. The calibration sample code (``p_code``, a greedy search over the designed weights
from the offset, bit_k and the dither count) takes 16.2 ns from the clock pin of its flip-flop at
slow_1p08V_125C. The trial of the bit in flight (code, force mask and the one-hot bit and guard of bit_i)
takes about 1.05 ns and misses by 0.35 ns. At slow_1p08V_125C the DAC would see a calibration sample
up to 17 ns late, and every trial 0.35 ns late, out of the 17.9 ns before the latch fires. The
cosimulation gives the logic no delay, so no transistor bench has shown this.

The flow's repair cannot mend a path of this depth, and while it tried, it damaged other paths
(``flow_repair_buffer_chains.rst``).

A first remedy registered dac_b from the sequencer's next state (the sample code of the next cycle
while it samples, else its next trial), with the calibration registers' next values worked out
alongside. In the flow the miss moved into the register's D input (-14.3 ns after global routing at the
slow corner), because the offset captured at the end of the last offset conversion fed the first weight
sample's code in the same cycle. That path runs from cmp, which arrives about 24 ns after the edge,
through the offset's accumulator and the greedy search of the sample code.

dac_b now comes from twelve flip-flops on the free clock, loaded with the code of the next cycle. The
sample code takes the offset as it stands after a write on the register port, but never the offset
captured from cmp in the same cycle. The first weight sample after the offset capture would therefore
show a code from the previous offset for one cycle, so that sample alone is held for three sampling
cycles in place of two (the cycle counter starts at 255 instead of 0). Its code from the new offset
tracks for two full cycles like every other sample. A full calibration takes 158 N + 1 cycles, and an
offset-only calibration is unchanged.

The new logic was run in Verilator beside the previous RTL with the third sampling cycle added, a copy
that differs in that cycle alone. With random comparator decisions, register writes, PD, CAL and resets,
3 million cycles at each of the seeds 1, 2 and 3 gave every output and register read equal at both clock
edges, except dac_b in the extra cycle (about 300 such cycles per seed). The extra cycle itself was
checked against the previous RTL with a noise-free ``model/tidycal_model.sv`` around each of the two,
over 1000 calibrations in random modes with N from 1 to 32, upper weights within 2 % of the design and
offsets within 10 LSB, each followed by 30 conversions. With the extra cycle taken out, the new logic
repeated the outputs, the offset and the stored weights of the previous one in all 2,059,389 cycles
(78,251 codes). READY came exactly one cycle later after each of the 663 calibrations that measured
weights and in the same cycle after the 337 offset-only ones. Neither testbench is committed.

The flow (``signoff sim signoff/tidycal_sar.toml flow``) then gave 0.17 ns of setup slack and 0.12 ns of
hold slack with no routing violation. With the power work of ``logic_routed_power.rst`` and the wider
dither of ``calibration_lower_bit_mismatch.rst`` it gives 0.12 ns of setup slack at slow_1p08V_125C,
where the worst paths run from the flip-flops of boost, pd_a and wake to their ports, and 0.11 ns of
hold slack between two flip-flops at fast_1p32V_m40C. The logic bench passed with the same calibration results as before the register.
