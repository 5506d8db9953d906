Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it and reported faults they could show.
A second review of the plan added cases S1 to S5. The first cut's runs at typical were then read as a
design review reads them, which gave cases F1 to F8, and a review of the revised plan added V1 to V6. Case H1 came
from transistor runs at the ends of the input range, and H2 from the sampler with a sine near Nyquist. Each row names the failing case, its severity, the fix
taken and the test or run that covers it. A run that has not been made yet is said to be pending, and
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Each weight is decoded with weights already measured, so bit 11 carries about eight times the error
       of bit 7. A noiseless run at N = 4 repeats one quantisation error four times.
     - blocking
     - Weights are compared after scaling both sets to 1295.7 LSB. L steps over 7.9 LSB in eight steps
       between repeats (quarter-LSB steps in the first cut left the mismatch of bits 0 to 6 as a fixed
       error, ``calibration_lower_bit_mismatch.rst``). The top-weight run writes bits 7 to 10 from the
       DAC block's simulation and lets the engine measure bit 11 alone.
     - ``top_weight`` at tt. Row ``weight_recovery`` on the model (model bench, N = 32, 10 samples a corner),
       met at every corner since the wider dither.
   * - R2
     - Residue B converted always 430 ns after A turns hold droop into a bias of every weight.
     - major
     - The order of A and B alternates between repeats (``order_ba`` in the engine).
     - Logic bench cases ``residue_order_w7`` to ``residue_order_w11``. The model takes the hold droop from
       the sampler at each corner.
   * - R3
     - The preamp's input charge at the hold edge depends on VIN and bends the transfer by 1.25 LSB.
     - blocking
     - The preamp tail is off and its common-source node clamped to VSS while sampling. It turns on one
       buffer delay after the switch opens.
     - ``sampler_linearity`` with the real preamp: 0.076 LSB from a line at tt. Row ``dc_error``.
   * - R4
     - A resistively loaded preamp cannot hold a gain of 10 at the bottom of the range when hot.
     - blocking
     - The preamp gain target is at least 5 from 0.06 to 0.44 V. Offset is measured at 0.1, 0.25 and 0.4 V.
     - ``preamp_op`` at 0.078, 0.1, 0.25 and 0.4 V, rows ``offset`` and ``noise``.
   * - R5
     - The DAC node's noise was under-budgeted and the noise of vbp was missing.
     - blocking
     - DAC node budgeted at 90 uV with vbp filtered by the array's gate capacitance.
     - ``dac_noise`` at VDAC of 0.25 and 0.38 V. The model bench takes the node's white and slow noise from
       its own .noise run of bias, DAC and RL.
   * - R6
     - The vbp node carries 8 to 30 pF, so the first code after a wake came at 1.5 to 2.9 us.
     - blocking
     - A replica vbp diode ten times wider joins for the wake count. The wake count is 17 cycles from
       PD's release, three of them in its synchroniser.
     - ``bias_wake``, row ``wake``.
   * - R7
     - Trials only add current, so a bit kept by mistake leaves a residue no later bit removes.
     - major
     - Trials of bits 4 to 11 carry a guard of about half the bit's redundancy (``GUARD`` in the logic).
     - ``trial_settle``: the bit-10 trial after a kept bit 11 leaves 13.0 LSB at the latch edge at tt and
       22.3 LSB at ss_hot, input-referred, against a guard of 44.5 LSB. Rows ``dc_error`` and ``function_tt``.
   * - R8
     - Every transistor run would start with a 181 us calibration.
     - major
     - CAL held high through reset defers calibration so benches write N or the weights first.
     - Every whole-converter bench starts that way. The first run's CPU time is in the README.
   * - R9
     - The DAC had no headroom at ss_cold.
     - major
     - The steering pair has its own n-well tied to its source, a 0.3 um channel and low overdrive.
     - ``dac_op`` at ss_cold with all bits on and off, ``redundancy`` at ss_cold.
   * - R10
     - A NAND pair loses the decision of a StrongARM whose outputs reset low.
     - major
     - A NOR pair holds the decision through reset.
     - ``latch_hold`` at ss_hot and ff_hot with 0.1 mV inputs.
   * - R11
     - PD during calibration resumed on a destroyed sample and put 6 to 13 LSB into bits 9 to 11.
     - major
     - PD aborts a calibration and keeps READY low. The calibration restarts after the wake with cleared
       accumulators. A fall of CAL abandons a conversion without DVALID.
     - Logic bench cases ``pd_during_*`` (offset capture, each weight and the final capture) and
       ``cal_pulse_during_conversion``, ``cal_high_during_conversion``.
   * - S1
     - The preamp's turn-on kick on the floating held sample acts as an offset that the preamp-and-latch
       bench would miss, and could push the total past the calibration's range.
     - major
     - The offset row is measured with the input held on 2 pF through the preamp's turn-on, so the kick
       counts within the 15 mV.
     - Row ``offset`` (``comparator`` bench).
   * - S2
     - The latch offset divided by an input-dependent preamp gain bows the transfer, which no row sees.
     - major
     - The comparator bench prints the offset at 0.1, 0.25 and 0.4 V and its bow from a line, for the model.
     - ``comparator`` prints ``offset_bow_mv``. The model bench takes the offset at 0.1, 0.25 and 0.4 V from
       its own runs of the comparator and interpolates between them.
   * - S3
     - DOUT wrapped at the ends of the input range, so a rail at its maximum read near zero.
     - major
     - The corrected sum is computed with sign and headroom bits and saturates at 0 and 4095.
     - Logic bench cases ``dout_saturation_sweep``, ``dout_bottom_end``, ``dout_top_end``,
       ``dout_offset_high``, ``dout_offset_low`` and ``dout_weights_at_maximum``.
   * - S4
     - Rescaling the measured set in the top-weight row hides 44% of the error of bit 11.
     - major
     - The top-weight bench scales the DAC block's weights once, writes bits 7 to 10 and compares the
       engine's bit 11 directly, without rescaling the measured set. The row's description says so.
     - ``top_weight``.
   * - S5
     - Weights stored at -40 C and used at 125 C drift apart if narrow and wide sources differ in threshold.
     - major
     - Bits 7 to 11 and the pedestal are built from fingers of the unit's width.
     - DAC netlist. The model run across temperature is not built yet (``model_runs`` in the pending list).
   * - F1
     - The DAC's full scale moved from -17.5% to +14.9% over the corners, because IBIAS came from 1.0 V
       through a resistor into the pin and the 1 um NMOS reference saw unequal drain voltages.
     - blocking
     - IBIAS is VREF/R delivered from a high-impedance output, and every bench models it so. The NMOS
       reference has 4 um channels, and every bottom device sits near 0.24 V under a low-voltage cascode
       with one shared gate.
     - Row ``full_scale`` (``dac_weights``, within 1% of typical at every corner): 0.09 to 0.62%. Row
       ``dc_error``: 0.51 to 0.86 LSB on the extracted DAC.
   * - F2
     - The DAC node's noise was twice its 90 uV budget, most of it 1/f noise of the reference chain.
     - blocking
     - Sixteen times the reference's gate area, a 200 kohm rhigh filter on vbp bypassed for the whole
       wake count, and 20 pF on the array's side of it.
     - Row ``dac_noise`` at VDAC 0.25 and 0.38 V at every corner: 129 to 139 uV, not met and pending.
       The DAC alone on noiseless vbp and vcp gives 108.7 uV at tt and 121.7 uV at ss_hot (a copy of
       dac_noise, "The DAC's own noise is over the DAC-node budget"), and the 200 kohm filter was cut to
       about 2 kohm because its tail broke the wake and conversion rows.
   * - F3
     - The comparator's noise is worst at the ends of the range, which the bench never ran.
     - blocking
     - The preamp is sized at ff_hot and 0.1 V. The row takes the worst of 0.1, 0.25 and 0.4 V.
     - Row ``noise`` (``comparator_noise`` at three inputs): 52 to 93 uV.
   * - F4
     - The preamp's gain fell to 3.9 at 0.06 V at ff_hot, and devices left saturation at 0.44 V.
     - major
     - Loads and bleed resized, worst gain and margin taken over 0.06 to 0.44 V.
     - Rows ``preamp_gain`` and ``preamp_margin`` (``preamp_op`` at six inputs): least gain 5.09 and least
       margin 11.3 mV, both at ff_hot. Two crossings miss (``doc/crossings.rst``).
   * - F5
     - The comparator benches used an ideal bias, a plain switch and an ideal reference input.
     - major
     - The benches instantiate the bias and sampler blocks and drive the other input from the DAC with
       RL, with IBIAS as in F1.
     - Rows ``offset`` and ``noise``.
   * - F6
     - The DAC operating-point bench left out the steering switches and the top of the range.
     - minor
     - ``dac_op`` holds VDAC at 0.44 V with all bits on and all off, includes the switches, and reports
       the highest X node against 0.58 V. The switches of bits 2 and 4 were widened.
     - ``dac_op`` at every corner (design bench, with ``--schematic``).
   * - F7
     - The X nodes' well capacitance is missing from the schematic.
     - minor
     - The drawn DAC brings it in through extraction.
     - Row ``settle`` on the extracted DAC in both configurations, row ``dc_error``.
   * - F8
     - Whole-converter transients stopped on 'timestep too small', and CI ran 85 minutes.
     - blocking
     - Breakpoints every 80 ps from 0.3 to 6 ns after each falling clock edge, breakpoints every 50 ps
       after the latch edge in the comparator bench, calibration at N = 1 in the calibrate bench, and one settled conversion for
       each DC input.
     - Every whole-converter bench ran through at every corner in the clean-clone run of 5b72be0, which
       took 61 minutes. Times are in the README.
   * - V1
     - Three times the preamp current cannot bring 190 uV at ff_hot and 0.1 V under 100 uV.
     - blocking
     - The preamp carries about 140 uA and is sized at ff_hot and 0.1 V.
     - Row ``noise``, row ``power``.
   * - V2
     - The vbp filter's floor was taken at 27 C on the array's gate capacitance alone.
     - major
     - 20 pF of added capacitance on the array's side of the filter.
     - Row ``dac_noise`` at 0.38 V at ss_hot and ff_hot.
   * - V3
     - The calibrate bench alone ran about an hour.
     - major
     - Power-on calibration at N = 1 (the register now takes counts from 1), six DC inputs with one
       settled conversion each, and the longest run first in row order.
     - The calibrate bench's time and the CI wall time in the README.
   * - V4
     - Matching the reference's drains to its diode does not fit in 1.08 V.
     - major
     - A low-voltage cascode with one shared gate holds every bottom drain near 0.24 V.
     - Row ``full_scale`` at ss_cold.
   * - V5
     - The wake row could not see the filter's slow tail.
     - major
     - The first code after the wake is compared with the mean of four conversions of the same input
       made before PD.
     - Row ``wake``: 1.08 us at tt, ss_cold and ff_hot, 1.58 us at ss_hot (pending).
   * - V6
     - The low bits outrun their guards with a slow preamp.
     - minor
     - The preamp's pole stays at or above 32 MHz at ss_hot.
     - ``trial_settle`` for bits 3, 4, 5 and 10 at ss_hot (design bench).
   * - H1
     - 0.1 and 0.4 V read DOUT 0 and 4095, as the held sample's 3.5% gain left DOUT no room.
     - blocking
     - Correction gain 29/32 and C0 of 83.25 LSB, so DOUT spans 0.087 to 0.418 V at the DAC.
     - Rows ``range_bottom``, ``range_top``, ``dc_error``.
   * - H2
     - The track switch's on-resistance moved with the input, so a -1 dBFS sine near Nyquist held only
       56.3 dB at ss_cold.
     - blocking
     - Switch in its own p-well following its input, larger boot capacitor.
     - Row ``sampler_distortion``, and ``sndr`` through the model.
   * - H3
     - The first code after the wake sat 1.4 LSB off at ss_cold while vbp settled through its filter.
     - blocking
     - vbp filter at about 0.5 kohm and 10 pF.
     - Rows ``wake_first_code`` and ``wake``; ss_hot stays pending.
