Settling run read the comparator offset as preamp gain
======================================================

The model bench gave 38.2 dB at ff_hot sample 5 (clean-clone run of d26acd5), against 54.0 to 55.8 dB
in the other 39 samples. Its settling run read the preamp's gain as 0.28 where the other samples read
about 7.5, so the input-referred error at the latch edge came to 70 LSB and the settling time constant
to 12.6 ns, which the model then applied to every trial.

The run took the gain from one transient, with the held sample 10 LSB (2.9 mV) above the DAC's new
level, as the preamp's output over that difference. That sample's comparator offset is about -4 mV at
0.25 V, so the output was nearly zero and the quotient was the offset, not the gain.

The run now repeats the transient with the held sample 10 LSB below the level and takes the gain from
the difference of the two outputs, which the offset does not enter. The same sample then gave a gain
near the others, a time constant of 4.0 ns and 54.6 to 55.0 dB over six samples at ff_hot
(``signoff sim signoff/tidycal_sar.toml model --corner ff_hot --samples 6 -j 2``, model).
