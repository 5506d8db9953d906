Comparator offset bow over the distortion budget
================================================

At ss_hot without mismatch the model bench reads the comparator's offset as -0.34, 2.38 and 4.72 mV
at inputs of 0.1, 0.25 and 0.4 V. Both preamp inputs sit near the input level, so the pair and its
loads work at a different point at each level. The straight part of that movement is a gain error,
which costs no SNDR. The middle point lies 0.19 mV above the line through the outer two, and the model
joins the three points with straight lines, so this bow enters as a kink at 0.25 V.

In the noise budget run of ``make model-runs`` (commit 9db0af7, model) the bow alone adds 65.1 uV rms to
the -1 dBFS sine with the calibrated weights written. The distortion line of the noise budget then comes
to 66.9 uV against its 50 uV, and the sum of all lines to 185.9 uV (54.13 dB) against 169.9 uV. The run
with every term and its own calibration gives 54.73 dB, so the SNDR row holds at this corner.

No change was made to the design. The model knows the offset at three levels only, so the shape between
them, and with it the size of the harmonics, is not known from these runs. An offset run at more levels
would show it before the preamp's operating point is changed for this.

With the wider calibration dither and the offset runs at a step of 0.25 ns (``make model-runs`` on the
tree of commit 067803a) the offsets at ss_hot read -0.36, 2.35 and 4.69 mV, the bow adds 48.5 uV, and
the distortion line comes to 49.5 uV, inside its 50 uV.
