Weights captured at one end of the temperature range
====================================================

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
sample 2 added to the 0.481 LSB that its own calibration at ss_cold left, which gave the 0.800 LSB. A
longer calibration lowers only the calibration's part.

The wider dither of ``calibration_lower_bit_mismatch.rst`` lowered the calibration's own part. In the
same swap on the tree of commit 067803a the weights of sample 2 captured at ss_cold were 0.494 LSB off at
ss_hot and gave 54.38 dB (0.564 LSB and 54.53 dB at N = 128), and every swap gave 54.38 dB or more. The
drift itself is unchanged, and it leaves 0.53 dB or less above 54 dB on the mismatch samples at ss_hot, so
a full calibration (181 us at N = 32) after a large change of temperature is still advised until
background weight tracking exists. A calibration at the temperature of use gave 54.26 to 55.33 dB on
every run of the swap.
