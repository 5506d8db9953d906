Comparator noise at ff_hot and the bottom of the range
======================================================

The first preamp (25 uA of tail, a 16/0.3 um pair, MIM load capacitors) gave 190 uV of comparator noise
at ff_hot and 0.1 V against the 100 uV limit. The pair carried about three quarters of the preamp's
part, and the latch added 417 uV at its own input through a gain of 4.9. The MIM capacitors and the
rppd loads both move 10% with their corners, so the ff_hot pole sat 1.5 to 1.8 times above the ss_hot
one, which the 32 MHz floor at ss_hot pins.

The preamp now runs 120 uA of tail current at tt through an 80/0.2 um pair near weak inversion. Its
load capacitors are PMOS gates in inversion, so the ff_hot pole is 1.3 times the ss_hot one. The
latch's pair, tail and integrating capacitors are four times the first size, which brings its noise at
its own input to 210 uV at ff_hot with an unchanged integration time. comparator_noise gives 93.0 uV
at ff_hot and 0.1 V, 83.6 uV at ss_hot, 65.9 uV at tt and 51.8 uV at ss_cold (schematic, worst of the
three inputs). The 80 uV design target at ff_hot is not met. The pair and the bleed sinks carry almost
all of the preamp's part, and less bleed would take the gain at 0.06 V below 5.
