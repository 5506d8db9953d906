Design runs of the model
========================

The real-number model (``model/tidycal_model.sv``) runs around the RTL in Verilator with the figures
that the model bench (``benches/model.py``) takes from block runs at one corner and sample. The DAC's
figures come from its extracted layout, the sampler's, preamp's and latch's from their schematics with
estimated wire loads. ``make model-runs`` runs the model bench at the four locked corners without
mismatch, at tt with the temperature set to 125 C, and at mismatch samples 1 and 2 of ss_cold and
ss_hot. It then runs ``model/design_runs.py`` on the figures files that those runs leave in
``build/model_runs``. The target takes about 12 minutes on two cores and is not part of CI. Its
printout is kept in ``build/model_runs/design_runs.txt``. A bench run that failed or a swap that could
not run is printed there, and the target then fails.

Every figure below is a model figure from ``make model-runs`` on the tree of commit 067803a, read from
that printout. Each run draws its noise from the generator
seeded by its sample number, so it repeats exactly.

Runs
----

SNDR and weight error are the model bench's own (``model.sndr_db``, ``model.weight_error_lsb``): the
full power-on calibration at N = 32, then a -1 dBFS sine of 1021 cycles in 2048 conversions.

.. list-table::
   :header-rows: 1

   * - Run
     - Process, VDD, temperature
     - Sample
     - SNDR (dB)
     - Weight error (LSB)
   * - tt
     - tt, 1.20 V, 27 C
     - nominal
     - 55.14
     - 0.221
   * - tt_temp_125.0
     - tt, 1.20 V, 125 C
     - nominal
     - 54.94
     - 0.102
   * - ss_cold
     - ss, 1.08 V, -40 C
     - nominal
     - 55.33
     - 0.109
   * - ss_hot
     - ss, 1.08 V, 125 C
     - nominal
     - 54.26
     - 0.189
   * - ff_hot
     - ff, 1.32 V, 125 C
     - nominal
     - 55.06
     - 0.213
   * - ss_cold_sample_1
     - ss, 1.08 V, -40 C
     - 1
     - 54.92
     - 0.112
   * - ss_hot_sample_1
     - ss, 1.08 V, 125 C
     - 1
     - 54.65
     - 0.203
   * - ss_cold_sample_2
     - ss, 1.08 V, -40 C
     - 2
     - 55.13
     - 0.174
   * - ss_hot_sample_2
     - ss, 1.08 V, 125 C
     - 2
     - 54.76
     - 0.128

Temperature swap
----------------

The power-on calibration (full mode, N = 32) runs with the figures of one run, the capture. Its five
upper weights and its offset are then written through the register port into a run with the figures of
another, the use, with CAL held: W7 to W11 (addresses 3 to 7), OFFSET (2) and CONTROL (0) set to the
offset-only mode at N = 32. A fall of CAL always starts a calibration, so a restored calibration is
always followed by an offset capture, and the converter then holds the weights of the capture and the
offset of the use. The run converts the same sine and then the six DC inputs of the convert bench,
16 conversions each.

Each swap is compared with a run that writes the use's own weights in the same way (restored). Both
draw the same noise in the same order, so their difference is caused by the weights alone. The swap is
also run with weights from a power-on calibration at N = 128, the longest that fits the 1 ms allowed
for it.

The runs are paired as follows:

- ss_cold and ss_hot, the two ends of the temperature range at one process and supply.
- tt at 27 C and at 125 C, a calibration near room temperature in a die that then warms up, which is
  the usual case in a PMIC.
- Samples 1 and 2 of ss_cold and ss_hot. A sample number draws the same mismatch at every corner (the
  deviations of the weights from the nominal run correlate by 0.81 and 0.90 between ss_cold and ss_hot),
  so each pair is one die at both ends of the range. Mismatch lets the weights of one die move against each
  other with temperature, which the nominal runs cannot show.
- tt and ff_hot. Process and supply change as well, which never happens to one die, so these rows bound
  the swap and do not describe a use.

.. list-table:: SNDR (dB) of the sine
   :header-rows: 1

   * - Capture
     - Use
     - Own calibration
     - Restored
     - Swapped
     - Swapped, N = 128
   * - ss_cold
     - ss_hot
     - 54.26
     - 54.63
     - 54.68
     - 54.94
   * - ss_hot
     - ss_cold
     - 55.33
     - 55.42
     - 55.42
     - 55.62
   * - tt
     - tt, 125 C
     - 54.94
     - 55.26
     - 55.00
     - 55.16
   * - tt, 125 C
     - tt
     - 55.14
     - 55.14
     - 55.62
     - 55.63
   * - ss_cold, sample 1
     - ss_hot, sample 1
     - 54.65
     - 54.59
     - 54.49
     - 54.38
   * - ss_hot, sample 1
     - ss_cold, sample 1
     - 54.92
     - 55.16
     - 54.66
     - 55.19
   * - ss_cold, sample 2
     - ss_hot, sample 2
     - 54.76
     - 54.74
     - 54.38
     - 54.53
   * - ss_hot, sample 2
     - ss_cold, sample 2
     - 55.13
     - 55.27
     - 55.08
     - 54.91
   * - tt
     - ff_hot
     - 55.06
     - 55.32
     - 55.12
     - 55.39
   * - ff_hot
     - tt
     - 55.14
     - 55.14
     - 55.51
     - 55.58

.. list-table:: Weights, DC codes and offset (LSB)
   :header-rows: 1

   * - Capture
     - Use
     - Weight error, own
     - Weight error, swapped
     - Weight error, N = 128
     - DAC drift
     - DC difference
     - DC after endpoint fit
     - Offset drift
   * - ss_cold
     - ss_hot
     - 0.189
     - 0.111
     - 0.052
     - 0.004
     - 3.75
     - 0.31
     - -5.25
   * - ss_hot
     - ss_cold
     - 0.109
     - 0.187
     - 0.075
     - 0.004
     - 3.83
     - 0.20
     - +5.38
   * - tt
     - tt, 125 C
     - 0.102
     - 0.221
     - 0.088
     - 0.001
     - 1.25
     - 0.15
     - -6.13
   * - tt, 125 C
     - tt
     - 0.221
     - 0.102
     - 0.071
     - 0.001
     - 1.00
     - 0.15
     - +6.25
   * - ss_cold, sample 1
     - ss_hot, sample 1
     - 0.203
     - 0.159
     - 0.159
     - 0.172
     - 5.25
     - 0.32
     - -4.94
   * - ss_hot, sample 1
     - ss_cold, sample 1
     - 0.112
     - 0.257
     - 0.163
     - 0.172
     - 5.25
     - 0.32
     - +5.06
   * - ss_cold, sample 2
     - ss_hot, sample 2
     - 0.128
     - 0.494
     - **0.564**
     - 0.319
     - 1.00
     - 0.45
     - -6.81
   * - ss_hot, sample 2
     - ss_cold, sample 2
     - 0.174
     - 0.194
     - 0.148
     - 0.319
     - 1.00
     - 0.55
     - +6.94
   * - tt
     - ff_hot
     - 0.213
     - 0.222
     - 0.089
     - 0.001
     - 3.50
     - 0.20
     - -19.63
   * - ff_hot
     - tt
     - 0.221
     - 0.214
     - 0.093
     - 0.001
     - 3.50
     - 0.20
     - +19.56

The columns of the second table are defined as follows:

- Weight error is the largest error of bits 7 to 11 against the true weights of the use, both sets
  scaled to a sum of 1295.7 LSB, as in the specification's weight_recovery row (at most 0.5 LSB for the
  converter's own calibration). Own is the use's own calibration.
- DAC drift is the same comparison between the true weights of the two runs, the part that no
  calibration at the capture can know.
- DC difference is the largest difference of the six DC codes (each the mean of 16) between the swapped
  and the restored run, and DC after endpoint fit is what remains after a line through the first and
  last is removed.
- Offset drift is the offset captured at the capture less the one captured at the use. A converter that
  keeps converting after a change of temperature, without a new calibration, also keeps its offset
  register, and its codes are then shifted by this amount.

Without mismatch the DAC's weights move together with temperature, and they drift against each other by
at most 0.004 LSB between -40 and 125 C. A swapped calibration is then as good as the capture's own, and
every swap without mismatch gives 54.68 dB or more. The DC codes move by up to 3.8 LSB, almost all of
it gain. The calibration's chain leaves a common scale on bits 7 to 11 that differs from one
calibration to the next, and at most 0.31 LSB is left after an endpoint fit.

Mismatch makes the weights of one die drift against each other by 0.172 LSB (sample 1) and 0.319 LSB
(sample 2) between -40 and 125 C, and this drift adds to the capture's own error. Weights captured at
ss_cold and used at ss_hot on sample 2 are 0.494 LSB off and give 54.38 dB, and 0.564 LSB and 54.53 dB
with the calibration at N = 128. The swap from ss_cold to ss_hot on sample 1 gives 54.49 dB, and
54.38 dB at N = 128. Every swap stays above the specification's 54 dB, with 0.53 dB or less to spare on
the mismatch samples at ss_hot. The longer calibration lowers the capture's own error but not the drift
(``doc/failures/model_weights_over_temperature.rst``). A calibration at the temperature of use gives
54.26 to 55.33 dB on every run here.

The captured offset moves by 4.9 to 6.9 LSB (1.4 to 2.0 mV) between -40 and 125 C at one process, and by
6.1 to 6.3 LSB between 27 and 125 C at tt. An offset-only calibration (N conversions, about 16 us at
N = 32) captures it again without touching the weights.

Noise budget at the worst corner
--------------------------------

The worst corner is the locked corner without mismatch with the lowest SNDR from the model bench,
ss_hot at 54.26 dB. Every term is taken from the figures file of that run (``model_sine.figures``). A
term is turned off by zeroing it in a copy of the figures. The offset's bow is turned off by setting
the offsets at 0.1 and 0.4 V to the one at 0.25 V, which keeps the offset and removes its movement over
the range.

The weights of the full calibration with every term on are written through the register port
(offset-only mode) into each row, so the calibration is the same in every row. The quantisation row
writes the DAC's true upper weights instead, scaled to the designed lower seven, and turns every term
off. The error of a row is the sine's 94.5 mV rms divided by its SNDR. A share is the error that a row
adds in power to the row it is compared with: weight errors against quantisation, and every term
against weight errors. The whole-run column is the SNDR of a run in which the power-on calibration also
sees that term alone.

.. list-table:: Terms at ss_hot (model)
   :header-rows: 1

   * - Term
     - Model figure
     - SNDR (dB)
     - Error (uV rms)
     - Share (uV rms)
     - Whole run (dB)
   * - quantisation
     - none
     - 61.43
     - 80.2
     - 80.2
     -
   * - weight errors
     - N = 32 calibration
     - 60.55
     - 88.7
     - 37.9
     - 60.50
   * - kT/C
     - 49.9 uV
     - 59.35
     - 101.9
     - 50.1
     - 59.51
   * - comparator noise
     - 83.6 uV
     - 57.98
     - 119.3
     - 79.7
     - 57.59
   * - DAC white noise
     - 133.9 uV
     - 56.29
     - 144.9
     - 114.6
     - 55.97
   * - DAC slow noise
     - 38.1 uV at 0.38 V
     - 60.24
     - 92.0
     - 24.3
     - 60.45
   * - droop
     - 1.0 uV in 430 ns
     - 60.57
     - 88.6
     - 0.0
     - 60.49
   * - settling
     - tau 5.11 ns
     - 60.50
     - 89.3
     - 10.0
     - 60.50
   * - offset bow
     - -0.36, 2.35 and 4.69 mV at 0.1, 0.25 and 0.4 V
     - 59.42
     - 101.1
     - 48.5
     - 59.43
   * - all
     - every term
     - 54.63
     - 175.3
     -
     - 54.26

.. list-table:: Against the noise budget
   :header-rows: 1

   * - Budget line
     - Budget (uV rms)
     - Model at ss_hot (uV rms)
   * - quantisation
     - 87
     - 80.2
   * - kT/C
     - 52
     - 50.1
   * - comparator
     - 80 (limit 100)
     - 79.7
   * - DAC node (white and slow)
     - 90
     - **117.1**
   * - weight errors
     - 40
     - 37.9
   * - distortion (droop, settling, offset bow)
     - 50
     - 49.5
   * - total
     - 169.9 (54.91 dB)
     - **181.4** (54.34 dB)

The shares add up to 181.4 uV, and every term together gives 175.3 uV (54.63 dB) with the weights
written, so the terms add nearly in power. With its own calibration the run gives 54.26 dB, 0.26 dB above
the specification's 54 dB. The whole-run column is lower than the first for most terms, because a
calibration that sees one term alone has less noise to dither its residues than one that sees them all.
The run with no term at all (60.50 dB) keeps what the noiseless calibration leaves (0.35 LSB in the logic
bench).

One line exceeds the budget. The DAC node gives 117.1 uV against 90, as its own row (dac_noise) already
shows on the extracted DAC. The distortion gives 49.5 uV against 50, almost all of it the comparator
offset's bow (``doc/failures/model_offset_bow.rst``), and the weight errors give 37.9 uV against 40. These runs
came before the model took the track switch's distortion from the sampler_sine deck. That deck gives
75.8 dB at ss_hot on its own (15 uV rms, schematic, commit 36acac2), and ``design_runs.py`` now lists it
as a term of the distortion line. The preamp's input charge at the hold edge, which the distortion line
also covers, is not in the model. The held sample's move during the first decisions, which the model's
offset run sees only in part (``doc/failures/model_held_sample_kick.rst``), is nearly straight on the
transistors (3.9% of the input at tt) and adds little distortion there.

Not run
-------

The swap was run on two mismatch samples at ss_cold and ss_hot only, and the noise budget only at the
nominal worst corner. The harness starts a calibration at every fall of CAL, so a converter that keeps
its offset register through a change of temperature was not run. Its codes follow from the offset
drift above, because the correction adds the offset register to every code and the decisions do not
use it.
