Replica switch leakage across the vbp filter
============================================

The open replica switch, with VDD on one side, leaked into the array side of the 200 kohm filter
and raised vbp by 7 mV at ff_hot, so full scale fell 3.7% below tt (dac_weights). The switch is now
a series pair whose middle node is pulled to the diode side while the boost is off, so the leakage
returns through the vbp diode and never crosses the filter. About 1 to 2.4 mV of drop is left,
which is the array's own gate leakage and the MOS capacitor's, and it moves little with the corner.
