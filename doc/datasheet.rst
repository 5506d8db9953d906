tidycal-sar
===========

10-bit, 2 MS/s self-calibrating SAR ADC on IHP SG13G2, 1.2 V
-------------------------------------------------------------

tidycal-sar converts a rail voltage of 0.1 to 0.4 V into a 10-bit code with two fractional bits, at
2 MS/s from a 28 MHz clock. The input is sampled on a 2 pF MIM capacitor by a bootstrapped switch and
compared, through a resistively loaded PMOS preamp and a StrongARM latch, with the output of a
current-steering DAC. The DAC is a radix-1.78 array of cascoded PMOS current sources steered into an
rppd load, so every decision leaves room for an error that later decisions correct. At power-on the
converter samples its own DAC, captures the comparator offset and measures its five upper weights
against the weights below them with additions and subtractions only. The results stay in flip-flops
that remain powered through power-down, so a wake needs no calibration.

The IP is delivered as hand-written SPICE subcircuits of its analog blocks (``spice/``), the
SystemVerilog of its logic (``rtl/``), the drawn DAC (built by ``layout/dac_layout.py``), a
real-number model (``model/tidycal_model.sv``) and the sign-off configuration of this characterisation
(``signoff/``).

.. list-table:: Main characteristics
   :header-rows: 1

   * - Parameter
     - Value
   * - Resolution
     - 10 bits, DOUT with 2 fractional bits
   * - Conversion rate
     - 2 MS/s, 14 clock cycles at 28 MHz (2 to sample, 12 to decide)
   * - Input range
     - 0.1 to 0.4 V, 1 LSB = 293 uV, from a source of 1 kohm or less. Both ends convert clear of the
       clamps at every corner (see "Transfer").
   * - Supply
     - 1.08 to 1.32 V, -40 to 125 C
   * - Bias
     - 10 uA into IBIAS, 0.3 to 0.8 V of compliance
   * - Calibration
     - offset and weights of bits 7 to 11 at power-on, 158 N + 1 cycles (181 us at N = 32)
   * - Wake from power-down
     - 17-cycle wake count from the release, then one conversion: 1.08 us at tt, ss_cold and ff_hot;
       1.58 us at ss_hot, which misses the 1.5 us row
   * - SNDR, -1 dBFS near Nyquist
     - 54.12 to 55.45 dB of DOUT with its two fractional bits over 40 model samples at the four
       corners, 54.74 dB or more outside ss_hot, the sampler's own distortion included (see
       "Characterisation"). DOUT[11:2] alone gives less and is not held to the row: 53.80 (tt),
       53.80 (ss_cold), 53.41 (ss_hot) and 53.71 dB (ff_hot) at the worst sample of each corner, in
       the clean-clone run of c0e2a81.
   * - Power while converting
     - 584 uW at tt (437 uW analog, 147 uW logic)

Block diagram
-------------

.. code-block:: text

             1 kohm                                           +--------+
     VIN ----/\/\---[ sampler ]--- VS --------------------(+) |        |
                    bootstrapped   |  Cs 2 pF                 | preamp |--[ latch ]-- cmp --+
                    NMOS switch    |                      +-(-) |        |  StrongARM,        |
                         cal switch|                      |   +--------+  NOR hold pair      |
                                   +------ VDAC ---------+                                  v
                                            |                                      [ tidycal_logic ]
                                     [ dac ] RL (rppd)   <--- dac_b[11:0] (stdcell drivers) ---+
     IBIAS --->[ bias ]--- vbp, vcp ---> dac       vbt ---> preamp             DOUT, DVALID, READY

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V for the analog blocks and the logic
   * - VIN
     - in
     - 0.1 to 0.4 V from a source of 1 kohm or less
   * - IBIAS
     - in
     - 10 uA sunk into the converter (see "Bias current")
   * - CLK
     - in
     - 28 MHz
   * - RST_N
     - in
     - Asynchronous reset. Its release starts the power-on calibration unless CAL is high.
   * - PD
     - in
     - Power-down. Bias, preamp and DAC currents stop. Weights and offset are kept.
   * - CAL
     - in
     - A calibration starts when CAL falls. While CAL is high the converter idles, so registers can be
       written first.
   * - REG_ADDR[3:0], REG_WDATA[15:0], REG_WE
     - in
     - Register port, synchronous to CLK
   * - REG_RDATA[15:0]
     - out
     - Register read data
   * - DOUT[11:0]
     - out
     - Result with 2 fractional bits, saturated at 0 and 4095 (see "Transfer"). DOUT[11:2] is the 10-bit
       code.
   * - DVALID
     - out
     - One-cycle strobe after each conversion
   * - READY
     - out
     - High once a calibration has finished

PD and CAL pass through two-flop synchronisers.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 12 26 14 40

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0
     - CONTROL
     - [1:0] mode, [7:4] first bit k, [11:8] log2 N
     - mode 0, k 7, log2 N 5
     - Calibration mode: 0 full, 1 offset only, 2 weights from bit k up with the lower ones as written.
       k is held to 7 to 11 and log2 N to at most 8 (N from 1 to 256).
   * - 1
     - WAKE
     - [7:0]
     - 17
     - Cycles from the release of PD or RST_N to the first sample, at least 8. After PD the first three
       pass in its synchroniser.
   * - 2
     - OFFSET
     - [15:0], signed
     - 0
     - Comparator offset in LSB/16
   * - 3 to 7
     - W7 to W11
     - [14:0]
     - designed weights
     - Weights of bits 7 to 11 in LSB/16
   * - 8
     - STATUS
     - [0] READY, [1] CAL, [2] powered down, [3] calibration pending
     -
     - Read only

The weights of bits 0 to 6 are fixed by design at 1, 1.5, 3, 5.5, 10, 18 and 32 LSB. A calibration
result written in the same cycle as a register write takes precedence.

Operation
---------

Conversion
~~~~~~~~~~

A conversion takes 14 cycles. In cycles 0 and 1 the switch tracks VIN, the preamp is off and the DAC
already holds the first trial. The hold edge is the rising edge that starts cycle 2, and the preamp
turns on with it. In cycles 2 to 13 the logic sets a trial on the rising edge, the DAC and preamp settle
during the high phase, the latch fires on the falling edge and the logic takes its decision on the next
rising edge. Each trial of bits 4 to 11 carries a guard of about half that bit's redundancy, so an
under-settled trial errs toward a reject, which the lower bits correct. DOUT is 29/32 of the sum of the
weights of the kept bits plus the offset, less 83.25 LSB, and DVALID strobes for one cycle. Its 1024 LSB
span the DAC levels 0.0870 to 0.4180 V. The held sample runs about 3.5% steeper than VIN, so the scale
leaves room beyond both ends of the input range.

.. figure:: timing_conversion.png

   One conversion (model around the RTL, ``make plots``).

Transfer
~~~~~~~~

The correction makes DOUT, in LSB, 29/32 of the sum of the kept weights and the offset (both in LSB of
the DAC, 293 uV) less 83.25. DOUT 0 then lies at a DAC level of 0.0870 V and the top code at 0.4180 V.
Referred to VIN, the held sample's move adds about 3.5% of gain, and the offset capture at 0.172 V sets
where the line lies. The table gives the transfer on transistors with the extracted DAC, from DOUT at
0.1 and 0.4 V in the convert bench of the clean-clone run of commit 36acac2.

.. list-table::
   :header-rows: 1

   * - Corner
     - DOUT at 0.1 V (LSB)
     - DOUT at 0.4 V (LSB)
     - Gain (LSB a 293 uV step of VIN)
     - VIN at DOUT 0 and 4095
   * - tt
     - 33.75
     - 991.75
     - 0.936
     - 0.0894 to 0.4100 V
   * - ss_cold
     - 35.50
     - 993.25
     - 0.935
     - 0.0889 to 0.4096 V
   * - ss_hot
     - 38.25
     - 999.00
     - 0.938
     - 0.0881 to 0.4077 V
   * - ff_hot
     - 27.75
     - 990.00
     - 0.940
     - 0.0913 to 0.4105 V

The 10-bit code DOUT[11:2] steps by 311 to 313 uV of input, so 0.1 to 0.4 V uses about 960 of its 1024
codes. The endpoint error of the DC inputs is given in LSB of the DAC (row dc_error).

Calibration
~~~~~~~~~~~

The calibration switch samples the DAC's own output, so the input pin is not involved. The engine first
captures the comparator offset by converting a known DAC code, then measures bits 7 to 11 in turn. Each
of N measurements converts one held sample twice, with bit k forced on and forced off, and the weight is
the mean difference of the two results computed with the lower weights. The order of the two residues
alternates from one measurement to the next so that hold droop cancels. The held sample sits half the
bit's redundancy above the forced bits, and its lower bits step over 7.9 LSB in eight steps from one
measurement to the next, so the residues are resolved with different lower bits and their mismatch
against the designed values averages out. The first weight sample after the offset capture tracks for
three cycles, because its code is registered from the offset as it stood a cycle earlier. The offset
capture is repeated with the measured weights, and READY rises.

PD during a calibration aborts it and keeps READY low. After the wake the calibration starts again with
cleared accumulators. A fall of CAL during a conversion abandons that conversion without DVALID and
starts a calibration.

Power-down and wake
~~~~~~~~~~~~~~~~~~~

PD stops the bias, preamp and DAC currents. IBIAS keeps flowing into the reference, which holds its
level through the sleep. After PD is released the logic waits out the wake count, during which a replica
of the vbp diode ten times wider speeds vbp and the vbp filter is bypassed. The first conversion follows,
and its DVALID comes 1.08 us after the release with the default count.

.. figure:: timing_wake.png

   Power-down, release and the first conversion (model around the RTL, ``make plots``).

Bias current
------------

IBIAS must be a current of 10 uA sunk into the converter from a high-impedance output, with 0.3 to
0.8 V of compliance at the pin. The power-management chip forces its reference voltage across an on-die
rppd resistor of RL's width and delivers that resistor's current, so IBIAS is VREF/R whatever the pin
voltage. The DAC's full scale, IBIAS times the mirror ratio times RL, is then VREF times the ratio times
RL/R and moves with neither the resistor corner nor temperature. The current keeps flowing in
power-down. Every bench models this source with a kit rppd held at 1.0 V, a current-controlled source
that copies its current into the pin, and 2 pF of line capacitance.

Characterisation
----------------

The table gives every row of the specification and the project's own rows at the four corners, from
the sign-off run named under it. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot
(1.08 V, 125 C) and ff_hot (1.32 V, 125 C). Rows with samples hold the worst of 20 (transistors) or 10
(model) mismatch samples.

.. list-table:: Sign-off run of commit c0e2a81 (clean clone, ``bash .ci/run``)
   :header-rows: 1
   :widths: 18 16 9 9 9 9 30

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Bench, level
   * - function_tt
     - at most 2 LSB
     - 1.34
     -
     -
     -
     - calibrate, transistors
   * - dc_error
     - at most 2 LSB
     - 0.66
     - 0.60
     - 0.83
     - 0.77
     - convert, transistors
   * - top_weight
     - within 1 LSB
     - 0.11
     -
     -
     -
     - top_weight, transistors
   * - wake
     - at most 1.5 us
     - 1.08
     - 1.08
     - **1.58**
     - 1.08
     - wake, transistors
   * - power
     - at most 600 uW
     - 584
     -
     -
     -
     - power, transistors and routed logic
   * - offset
     - at most 15 mV
     - 9.73
     - 9.58
     - 8.26
     - 11.14
     - comparator, 20 seeds, schematic
   * - redundancy
     - below 1 LSB
     - 0.689
     - 0.711
     - 0.732
     - 0.671
     - dac_weights, 20 seeds
   * - settle
     - at most 15 ns
     - 10.35
     - 12.27
     - 12.65
     - 8.96
     - dac_settle, extracted DAC
   * - noise
     - at most 100 uV
     - 65.9
     - 51.8
     - 83.6
     - 92.9
     - comparator_noise, .noise estimate
   * - sndr
     - at least 54 dB
     - 54.79
     - 54.82
     - 54.12
     - 54.74
     - model, DOUT with its two fractional bits, worst of 10 samples
   * - weight_recovery
     - at most 0.5 LSB
     - 0.340
     - 0.456
     - 0.432
     - 0.292
     - model, worst of 10 samples
   * - model_agreement
     - at most 1 LSB
     - **10.5**
     - **10.2**
     - **14.6**
     - **4.4**
     - convert, model against transistors
   * - logic_bench
     - 0 failures
     - 0
     -
     -
     -
     - logic
   * - reset_unknown
     - 0 outputs
     - 0
     -
     -
     -
     - logic, Icarus
   * - setup_slack
     - at least 0 ns
     - 0.142
     -
     -
     -
     - flow, slow and fast
   * - hold_slack
     - at least 0 ns
     - 0.096
     -
     -
     -
     - flow, slow and fast
   * - route_violations
     - 0
     - 0
     -
     -
     -
     - flow
   * - sndr_stretch
     - at least 56 dB
     - 54.79
     - 54.82
     - 54.12
     - 54.74
     - model, stretch
   * - pd_current
     - at most 1 uA at 125 C
     - 2.35
     - 2.17
     - 2.17
     - 3.89
     - powerdown, stretch
   * - range_bottom
     - DOUT at least 32
     - 138
     - 142
     - 151
     - 111
     - convert, DOUT of 0.1 V, project row
   * - range_top
     - DOUT at most 4063
     - 3971
     - 3973
     - 3996
     - 3960
     - convert, DOUT of 0.4 V, project row
   * - full_scale
     - within 1% of tt
     - 0.09
     - 0.41
     - 0.61
     - 0.23
     - dac_weights, project row
   * - wake_first_code
     - at most 1 LSB
     - 0.00
     - 0.28
     - **3.03**
     - 0.00
     - wake, project row
   * - sampler_distortion
     - at least 70 dB
     - 81.5
     - 75.1
     - 75.8
     - 83.0
     - sampler_sine, project row
   * - dac_noise
     - at most 90 uV
     - **142.1**
     - **145.6**
     - **146.5**
     - **136.1**
     - dac_noise, project row
   * - preamp_gain
     - at least 5
     - 6.94
     - 8.36
     - 5.88
     - 5.09
     - preamp_op, project row
   * - preamp_margin
     - at least 0 mV
     - 94.1
     - 15.4
     - 59.1
     - 11.3
     - preamp_op, project row

Bold figures miss their limit. dc_error, function_tt, model_agreement and wake_first_code are in LSB of
the DAC (293 uV at the held sample), of which DOUT's LSB is 32/29. The DC inputs are 0.1, 0.16, 0.2234, 0.2766, 0.34 and
0.4 V. The transistor rows use the drawn DAC's extraction and every other block's schematic with estimated wire loads. The model rows run the real-number model around the RTL, fed from block runs at the same corner and sample.

Plots
-----

.. figure:: model_spectrum.png

   Spectrum of a -1 dBFS sine near Nyquist after the power-on calibration (model at ss_hot without
   mismatch, its figures from the blocks at ss_hot, the model part of ``make plots`` on commit 36acac2):
   54.68 dB.

.. figure:: model_sndr.png

   SNDR against input frequency at -1 dBFS and against input level near Nyquist (model at ss_hot, the
   same run). Beyond its settling, the model's only term that grows with frequency is the track switch's
   lag, so the curve against frequency mostly shows the spread of its noise draws (54.56 to 54.88 dB from
   11 to 1021 cycles in 2048).

.. figure:: model_inl_dnl.png

   INL and DNL of the 10-bit code from a ramp over DOUT's whole range, 16 conversions a code (model at
   ss_hot, noise included, the same run): at most 0.95 LSB and 1.17 LSB of the 10-bit code.

.. figure:: power.png

   Converting power at tt, split into the transistors and the logic's OpenSTA groups (power bench in the
   clean-clone run of commit 30fe484, transistors with the extracted DAC and the routed logic).

.. figure:: wake.png

   Codes of 0.2766 V before a power-down and after the wake (wake bench at tt in the clean-clone run of
   commit 30fe484, transistors with the extracted DAC).

.. figure:: dac_layout.png

   The drawn DAC (``layout/dac_layout.py``): 3002 unit fingers in a 16 by 188 grid with a dummy ring,
   bits 7 to 11 and the pedestal in four quadrants about the centre, bits 0 to 6 at the centre,
   cascodes and steering pairs beside their fingers, RL with its dummies.

Limitations
-----------

- The wake takes 1.58 us at ss_hot, where the reference returns from the release's kick with a time
  constant of about 0.33 us. The first code after the wake is then 3.03 LSB off, and the second is
  valid. At tt, ss_cold and ff_hot the first code is valid (1.08 us).
- The DAC node's noise is 136 to 147 uV against the 90 uV of the noise budget. The DAC alone gives 109 to
  122 uV, white noise of its sources and RL. The vbp filter is small (about 0.5 kohm and 10 pF) so that
  the first code after a wake is valid at tt, ss_cold and ff_hot.
- The model's SNDR is 54.12 dB at its worst ss_hot mismatch sample, 0.12 dB above the 54 dB row
  (54.12 to 54.74 dB at ss_hot), with the sampler's own distortion of a sine near Nyquist (75.8 dB at
  ss_hot on transistors) included. The DAC node's noise is 146.5 uV there, where its budget is 90 uV.
- The noiseless model's DC codes differ from the transistors' by 4.4 to 14.6 LSB, mostly a gain
  difference, because the held sample moves during the first decisions by 3.9% of the input and the
  model sees 2.5% of it. The converter on transistors meets its DC error row at every corner with DC
  inputs at both ends of the range (0.60 to 0.83 LSB).
- Weights captured at one end of the temperature range are used at the other with 54.38 dB at worst in
  the model (a mismatch sample from ss_cold to ss_hot). A full calibration (181 us at N = 32) is advised
  after a large change of temperature.
- The power-down current is 2.2 to 3.9 uA at 125 C against the 1 uA stretch goal.
