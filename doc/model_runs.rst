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

Every figure below is a model figure from ``make model-runs`` on commit 9db0af7 with the target and
``model/design_runs.py`` added, read from that printout. Each run draws its noise from the generator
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
     - 55.31
     - 0.229
   * - tt_temp_125.0
     - tt, 1.20 V, 125 C
     - nominal
     - 54.99
     - 0.174
   * - ss_cold
     - ss, 1.08 V, -40 C
     - nominal
     - 55.35
     - 0.206
   * - ss_hot
     - ss, 1.08 V, 125 C
     - nominal
     - 54.73
     - 0.170
   * - ff_hot
     - ff, 1.32 V, 125 C
     - nominal
     - 55.03
     - 0.099
   * - ss_cold_sample_1
     - ss, 1.08 V, -40 C
     - 1
     - 55.05
     - 0.218
   * - ss_hot_sample_1
     - ss, 1.08 V, 125 C
     - 1
     - 54.39
     - 0.328
   * - ss_cold_sample_2
     - ss, 1.08 V, -40 C
     - 2
     - 54.94
     - 0.481
   * - ss_hot_sample_2
     - ss, 1.08 V, 125 C
     - 2
     - 54.65
     - 0.357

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
     - 54.73
     - 54.40
     - 54.66
     - 54.83
   * - ss_hot
     - ss_cold
     - 55.35
     - 55.18
     - 55.49
     - 55.28
   * - tt
     - tt, 125 C
     - 54.99
     - 54.94
     - 54.98
     - 55.17
   * - tt, 125 C
     - tt
     - 55.31
     - 55.39
     - 55.38
     - 55.42
   * - ss_cold, sample 1
     - ss_hot, sample 1
     - 54.39
     - 54.35
     - 54.50
     - 54.57
   * - ss_hot, sample 1
     - ss_cold, sample 1
     - 55.05
     - 54.86
     - 54.08
     - 54.34
   * - ss_cold, sample 2
     - ss_hot, sample 2
     - 54.65
     - 54.84
     - 54.18
     - **53.77**
   * - ss_hot, sample 2
     - ss_cold, sample 2
     - 54.94
     - 54.79
     - 54.66
     - 55.13
   * - tt
     - ff_hot
     - 55.03
     - 55.30
     - 55.26
     - 55.44
   * - ff_hot
     - tt
     - 55.31
     - 55.39
     - 55.50
     - 55.54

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
     - 0.170
     - 0.210
     - 0.143
     - 0.004
     - 1.50
     - 0.26
     - -6.38
   * - ss_hot
     - ss_cold
     - 0.206
     - 0.173
     - 0.189
     - 0.004
     - 1.25
     - 0.25
     - +6.69
   * - tt
     - tt, 125 C
     - 0.174
     - 0.229
     - 0.050
     - 0.001
     - 4.25
     - 0.24
     - -6.00
   * - tt, 125 C
     - tt
     - 0.229
     - 0.174
     - 0.063
     - 0.001
     - 4.00
     - 0.29
     - +6.19
   * - ss_cold, sample 1
     - ss_hot, sample 1
     - 0.328
     - 0.128
     - 0.163
     - 0.172
     - 0.50
     - 0.15
     - -5.13
   * - ss_hot, sample 1
     - ss_cold, sample 1
     - 0.218
     - 0.499
     - 0.407
     - 0.172
     - 0.50
     - 0.15
     - +5.31
   * - ss_cold, sample 2
     - ss_hot, sample 2
     - 0.357
     - **0.800**
     - **0.713**
     - 0.319
     - 2.75
     - 0.46
     - -6.75
   * - ss_hot, sample 2
     - ss_cold, sample 2
     - 0.481
     - 0.216
     - 0.154
     - 0.319
     - 2.50
     - 0.65
     - +6.94
   * - tt
     - ff_hot
     - 0.099
     - 0.228
     - 0.049
     - 0.001
     - 3.25
     - 0.40
     - -19.50
   * - ff_hot
     - tt
     - 0.229
     - 0.097
     - 0.055
     - 0.001
     - 3.00
     - 0.44
     - +19.81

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
every swap without mismatch gives 54.66 dB or more. The DC codes move by up to 4.25 LSB, almost all of
it gain. The calibration's chain leaves a common scale on bits 7 to 11 that differs from one
calibration to the next, and at most 0.44 LSB is left after an endpoint fit.

Mismatch makes the weights of one die drift against each other by 0.172 LSB (sample 1) and 0.319 LSB
(sample 2) between -40 and 125 C, and this drift adds to the capture's own error. Weights captured at
ss_cold and used at ss_hot on sample 2 are 0.800 LSB off and give 54.18 dB, and 53.77 dB with the
calibration at N = 128, which is below the specification's 54 dB. The swap from ss_hot to ss_cold on
sample 1 gives 54.08 dB with 0.499 LSB. The longer calibration lowers the capture's own error but not
the drift (``doc/failures/model_weights_over_temperature.rst``). A calibration at the temperature of use
gives 54.39 to 55.35 dB on every run here.

The captured offset moves by 5.1 to 6.9 LSB (1.5 to 2.0 mV) between -40 and 125 C at one process, and by
6.0 to 6.2 LSB between 27 and 125 C at tt. An offset-only calibration (N conversions, about 16 us at
N = 32) captures it again without touching the weights.

Noise budget at the worst corner
--------------------------------

The worst corner is the locked corner without mismatch with the lowest SNDR from the model bench,
ss_hot at 54.73 dB. Every term is taken from the figures file of that run (``model_sine.figures``). A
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
     - 61.42
     - 80.3
     - 80.3
     -
   * - weight errors
     - N = 32 calibration
     - 60.29
     - 91.4
     - 43.6
     - 59.54
   * - kT/C
     - 49.9 uV
     - 59.21
     - 103.5
     - 48.6
     - 58.95
   * - comparator noise
     - 83.6 uV
     - 58.02
     - 118.7
     - 75.8
     - 57.74
   * - DAC white noise
     - 133.9 uV
     - 56.23
     - 145.9
     - 113.7
     - 56.07
   * - DAC slow noise
     - 38.1 uV at 0.38 V
     - 59.96
     - 95.0
     - 25.8
     - 59.25
   * - droop
     - 2.33 V/s, 1.0 uV in 430 ns
     - 60.32
     - 91.1
     - 0.0
     - 59.55
   * - settling
     - tau 5.11 ns
     - 60.17
     - 92.7
     - 15.4
     - 59.27
   * - offset bow
     - -0.34, 2.38 and 4.72 mV at 0.1, 0.25 and 0.4 V
     - 58.51
     - 112.2
     - 65.1
     - 57.73
   * - all
     - every term
     - 54.40
     - 180.0
     -
     - 54.73

.. list-table:: Against the noise budget
   :header-rows: 1

   * - Budget line
     - Budget (uV rms)
     - Model at ss_hot (uV rms)
   * - quantisation
     - 87
     - 80.3
   * - kT/C
     - 52
     - 48.6
   * - comparator
     - 80 (limit 100)
     - 75.8
   * - DAC node (white and slow)
     - 90
     - **116.6**
   * - weight errors
     - 40
     - **43.6**
   * - distortion (droop, settling, offset bow)
     - 50
     - **66.9**
   * - total
     - 169.9 (54.91 dB)
     - **185.9** (54.13 dB)

The shares add up to 185.9 uV, and every term together gives 180.0 uV (54.40 dB) with the weights
written, so the terms add nearly in power. With its own calibration the run gives 54.73 dB, 0.73 dB above
the specification's 54 dB. The whole-run column is lower than the first for every term, because a
calibration that sees one term alone has less noise to dither its residues than one that sees them all.
The run with no term at all (59.54 dB) keeps the half-LSB weight grid of the noiseless calibration
(``doc/failures/logic_dither_half_lsb.rst``).

Three lines exceed the budget. The DAC node gives 116.6 uV against 90, as its own row (dac_noise)
already shows on the extracted DAC. The distortion gives 66.9 uV against 50, almost all of it the
comparator offset's bow (``doc/failures/model_offset_bow.rst``). The weight errors give 43.6 uV against
40. The sampler's nonlinearity and the preamp's input charge at the hold edge, which the distortion line
also covers, are not in the model.

Not run
-------

The swap was run on two mismatch samples at ss_cold and ss_hot only, and the noise budget only at the
nominal worst corner. The harness starts a calibration at every fall of CAL, so a converter that keeps
its offset register through a change of temperature was not run. Its codes follow from the offset
drift above, because the correction adds the offset register to every code and the decisions do not
use it.
