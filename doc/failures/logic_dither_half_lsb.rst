Weight measurement resolved only to the half-LSB grid without noise
===================================================================

The weight measurement steps its sample's lower bits L between measurements in quarter-LSB steps of the
target, so that the quantisation of the two residues averages out. Bits 0 to 6 are whole numbers of
half-LSB units (1, 1.5, 3 LSB at the bottom), so every L the engine can build is a multiple of 0.5 LSB,
and a target moved by a quarter LSB gives either the same L or one half an LSB away. Both residues of a
measurement therefore keep their position against the half-LSB grid, and without noise the mean of
V(B) - V(A) keeps an error of up to about half an LSB set by the weight's fraction of that grid.

The logic bench runs three full calibrations at N = 32 with no noise, upper weights of 58.3, 98.6,
182.7, 316.1 and 572.4 LSB and comparator offsets of 0, +3 and -7.4 LSB. Every weight and offset stayed
within the bound that the algorithm guarantees (a residue is 0 to 1 LSB, so a difference errs by under
1 LSB, plus the errors of the lower measured weights and the 1/16 LSB floor of the final shift). After
both sets were scaled to 1295.7 LSB the worst upper weight was 0.43, 0.43 and 0.59 LSB off, and w7 alone
was 0.55 LSB off at -7.4 LSB. The bench prints the worst of the three as
``noiseless_scaled_weight_error_lsb``.

Comparator and DAC noise of a few tenths of an LSB dither the residues across the grid, which the model's
weight_recovery row will show at each corner. A corner with little noise can still be left near the
0.59 LSB seen here. Finer steps of L would need a weight among bits 0 to 2 that is not a whole number of
half-LSB units.

The dither now steps L by 1.125 LSB over eight repeats, which moves the residues across the grid and
across different lower bits. The bench's noiseless calibrations keep 0.35 LSB with it
(``calibration_lower_bit_mismatch.rst``).
