Offset run stopped by a time step while the switch tracked
==========================================================

With the preamp of ``preamp_crossing_level.rst`` one offset run of the model bench at ss_cold sample 4
stopped with 'timestep too small' at 7.98 ns, while the switch still tracked the input and the latch was
held in reset. The run for 0.4 V ended early, its measurement at the latch edge failed, and the deck went
on with the previous level's output, so the trip at 0.4 V came out at -6.39 mV where a complete run gives
-4.35 mV. The model bench raised an error for the sample.

The offset runs stepped by up to 1 ns. The same deck with a largest step of 0.5 ns or 0.25 ns ran
through (69 s and 65 s of CPU against 57 s), with the trips within 0.01 mV of each other. The offset runs
now take 0.25 ns at most. No other step was changed, and a sweep of all four corners at ten samples ran
through with it (``signoff sim signoff/tidycal_sar.toml model --corner C --samples 10``, model).
