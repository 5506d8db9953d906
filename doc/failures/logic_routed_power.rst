Routed logic over the power left to it
======================================

With the clock tree and the wires of the routed netlist the logic took 214 uW at typical (48 uW of it in
the clock network), against 142 uW for the synthesised netlist, and the power row came to 651 uW
against its 600 uW (power, clean-clone run of d26acd5). The transistors take 437 uW, so the routed
logic must stay under about 160 uW.

Registering dac_b for the setup budget (``flow_dac_code_path.rst``) added twelve flip-flops on the free
clock, and the first routed run of it took 253 uW with the tree of sg13g2_buf_4 (OpenSTA with the
activity of the 100-conversion gate-level run, as in the power bench). Two changes in the RTL took it
back:

- The code of the conversion in flight is no longer kept in its own register. It is read from dac_b's
  bits above the bit in flight, which hold the decisions so far, so twelve flip-flops are gone.
- The sequencer's state and the calibration registers take a clock gate that is closed through a
  conversion, which only PD and CAL can leave, and the sample controls and the cycle counter share the
  gate that is closed in the decisions.

That gave 159 uW. The clock tree then took sg13g2_buf_2 in place of sg13g2_buf_4, whose larger input
and output capacitance the 238 flip-flops do not need. The delay buffers that balance the free clock
against the gated ones stay, because without them dac_b leaves its flip-flops before the mean clock
arrival and misses its hold budget.

The routed logic now takes 147 uW at typical, 33 uW of it in the clock network (the same activity run
and ``flow/logic_power_routed.tcl`` on the flow's result), with 0.12 ns of setup and 0.11 ns of hold
slack and no routing violation (``signoff sim signoff/tidycal_sar.toml flow``).
