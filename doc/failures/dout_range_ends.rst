Both ends of the input range read saturated codes
==================================================

With the DC inputs moved to the ends of the range (0.1, 0.16, 0.2234, 0.2766, 0.34 and 0.4 V), the
convert bench read DOUT 0 at 0.1 V and 4095 at 0.4 V at tt (``signoff sim signoff/tidycal_sar.toml
convert --corner tt`` on commit 1521089, transistors with the extracted DAC). The codes between were on
a line. Inputs 0.105 and 0.395 V gave the same picture at every corner, with 0.395 V at 4095 and endpoint
errors of 6 to 12 LSB.

The held sample runs about 3.5% steeper than VIN. The preamp's input pair turns on at the hold edge from
a common-source node and well clamped to VSS, and the gate charge it leaves on Cs is nearly linear in the
input. The offset capture at code Z (0.172 V) removes that charge's part at Z, so the transfer pivots
near 0.172 V. The correction mapped DOUT 0 to 4095 onto exactly the DAC levels 0.1 to 0.4 V, so the
gain carried both ends past the clamps. The benches had missed it because their inputs stopped 15 mV
inside each end.

The correction now scales the sum and offset by 29/32 (the sum less an eighth of it plus a thirty-second)
before it subtracts C0 of 83.25 LSB, so DOUT's 1024 LSB span the DAC levels 0.0870 to 0.4180 V. The DAC,
its 293 uV step and the calibration are unchanged, and weights and offset stay in LSB of the DAC. A
larger DAC step would have done the same with a coarser internal step, more quantisation noise and new
headroom at the top of the DAC. Keeping the held sample from moving would have needed the preamp on
while tracking (about 25 uW), a larger Cs (its tracking then misses its time budget) or charge dummies
that hold over the corners, so it was not taken.

The first C0 tried, 91.25 LSB, left 18.5 LSB above the clamp at 0.1 V at ff_hot and 34.25 LSB below it
at 0.4 V at ss_hot. C0 was lowered by 8 LSB, a whole number of DOUT's quarter-LSB steps, so the model's
codes keep their rounding and only move. Four runs of the convert bench (``signoff sim
signoff/tidycal_sar.toml convert --corner CORNER``, transistors with the extracted DAC) then gave:

========= ============== ============== ================
Corner    DOUT, 0.1 V    DOUT, 0.4 V    dc_error (LSB)
========= ============== ============== ================
tt        138            3971           0.44
ss_cold   138            3971           0.44
ss_hot    147            3991           0.50
ff_hot    106            3960           0.63
========= ============== ============== ================

The change was read before it landed by a reviewer who had no part in it. Its findings, and the run that
settles each:

- DOUT's step grows by 32/29, and so does its rounding noise. The model's worst sample at ss_hot went
  from 54.0139 to 54.0024 dB (``signoff sim signoff/tidycal_sar.toml model --corner ss_hot --samples 10
  -j 8``, model). The row holds with no margin.
- An adder behind the last decision could break setup from cmp. The routed logic keeps 1.08 ns from cmp
  to the result's flip-flops at the slow corner (OpenSTA on the flow's netlist, 5% derate).
- dc_error would have read 3.5% smaller as an error in LSB of the input. It is taken in LSB of the DAC,
  the code error times 32/29, as the wake bench's 1 LSB and model_agreement are.
- A row that only keeps DOUT off the clamp passes a design 0.25 LSB from it. range_bottom and range_top
  hold DOUT at least 8 LSB from each clamp.
- The 10-bit code DOUT[11:2] now steps by about 313 uV of input, and 0.1 to 0.4 V uses about 960 of its
  1024 codes. The datasheet gives the transfer.
- Two faults that the change did not cause were found by arithmetic, not by a run, and left as they
  are. The 16-bit running sum wraps when bits 7 to 11 are written near their largest value, and an
  offset of -15 mV together with the held sample's move at code Z lies about 1 LSB outside the offset
  capture's range.

With the correction in front of DOUT's flip-flops the routed logic took 152 uW at tt against 143 uW
before, because its adders switched as the gated sum came and went twice a conversion. The flip-flops
now hold the sum and offset, and DOUT is formed after them, which gave 147 uW.
