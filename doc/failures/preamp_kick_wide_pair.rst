Turn-on kick with the wide pair
===============================

The 80/0.2 um pair has 3.3 times the gate area of the first one, and with the first cancellation
capacitors the held sample rose 7 to 17 mV between the preamp's turn-on and the latch edge at tt. The
comparator bench, which holds the input on the sampler's Cs, read offsets of -1.1, -5.6 and -9.9 mV at
0.1, 0.25 and 0.4 V before any mismatch, the sampler's hold pedestal included. Cancellation gates of
twice the first area overshot to +12.8, +7.8 and +2.8 mV.

The cancellation swings by the supply, while the pair's well rises by the input plus the pair's
gate-source voltage, so no one size cancels at every corner. At 22/0.2 um the offsets were +5.2, +0.9
and -3.2 mV at tt, but about +14.5, +9.2 and +3.8 mV at ff_hot, too close to the 15 mV limit. The gates
are now 17/0.2 um, which centres the corners: +1.1, -2.8 and -6.5 mV at tt and +7.3, +2.3 and -2.7 mV
at ff_hot without mismatch. The kick stays nearly linear in the input, so what is left shows as gain
and offset.
