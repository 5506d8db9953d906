Weights captured at one end of the temperature range miss 54 dB at the other
=============================================================================

The power-on calibration measures bits 7 to 11 at the temperature of the power-on, and the weights stay
in their flops while the die warms or cools. In the model's temperature swap (``make model-runs``,
model figures from the extracted DAC and the schematic blocks, commit 9db0af7) the weights of mismatch
sample 2 captured at ss_cold were 0.800 LSB off at ss_hot after the common scale, and the -1 dBFS sine
gave 54.18 dB. Captured at N = 128 they were 0.713 LSB off and gave 53.77 dB, below the specification's
54 dB. The reverse swap of sample 1 (ss_hot to ss_cold) was 0.499 LSB off and gave 54.08 dB.

Without mismatch the true weights of bits 7 to 11 drift against each other by at most 0.004 LSB between
-40 and 125 C, because every weight tracks the same threshold. A threshold mismatch moves a source's
current by gm/ID times the mismatch, and gm/ID changes with temperature, so the weights of one die move
against each other. Sample 1 drifts by 0.172 LSB and sample 2 by 0.319 LSB over the range. The drift of
sample 2 adds to the 0.481 LSB that its own calibration at ss_cold leaves, which gives the 0.800 LSB. A
longer calibration lowers only the calibration's part.

No change was made to the design. A calibration at the temperature of use gave 54.39 to 55.35 dB on
every run of the swap, so a full calibration (181 us at N = 32) after a large change of temperature
restores the converter. The datasheet must say so until background weight tracking exists.
