Weight recovery limited by the mismatch of bits 0 to 6
======================================================

The model's full calibration missed its 0.5 LSB in 1 of 40 samples (0.533 LSB at ss_cold sample 5,
clean-clone run of d26acd5), and in a later run at ff_hot sample 5 (0.565 LSB). The error sat on
bit 11 after both weight sets were scaled to 1295.7 LSB.

The engine uses bits 0 to 6 at their designed values. A weight is the difference of two residues, and
each residue is resolved with a particular set of those bits, whose true values differ from the design
by the DAC's mismatch (bit 2 of ff_hot sample 5 is 3.153 LSB, 5% high, bits 5 and 6 are 1% high). With
the dither of quarter-LSB steps the residues of every measurement use nearly the same lower bits, so
their mismatch enters each measured weight as a fixed error that averaging does not remove, and it
grows up the chain to bit 11. Run without noise, ff_hot sample 5 kept 0.54 LSB. With bits 0 to 6 set to
their designed values in the same figures the error fell to 0.12 LSB, and more repeats (N = 64) moved
the mean error of bit 11 from -0.32 to -0.37 LSB over six noise seeds.

The dither now steps the sample's lower bits over 7.9 LSB in eight steps of 1.125 LSB about the same
centre (DITHER of -63 to +63 sixteenths, chosen by the low three bits of the repeat count), so the
residues of a cycle are resolved with different lower bits and their mismatch averages. The block
figures of the 45 model runs at hand (the clean-clone run of d26acd5 and six samples at ff_hot) were
calibrated at three noise seeds each (model):

=============================================== ========== ========== ===============
Dither                                          Mean worst Largest    Runs over 0.5
=============================================== ========== ========== ===============
4 steps of 0.25 LSB (before)                    0.259      0.70       8 of 135
4 steps of 2.25 LSB                             0.208      0.54       1 of 135
8 steps of 1.125 LSB (now)                      0.200      0.43       0 of 135
4 steps of 2.25 LSB at N = 64                   0.201      0.50       0 of 135
=============================================== ========== ========== ===============

With the logic before the registered dac_b (which shifts the noise draws by its extra sampling cycle)
the same runs gave 0.234, 0.71 and 5 of 135 before and 0.179, 0.40 and 0 of 135 with eight steps. The
logic bench's noiseless calibrations now keep 0.35 LSB where they kept 0.59 LSB. At the widest step
the smallest residue of bit 7 is 3.3 LSB and the largest 11.2 LSB, inside its 14.5 LSB of redundancy
with room for the noise.
