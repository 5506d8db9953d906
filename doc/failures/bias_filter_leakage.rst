Replica switch leakage across the vbp filter
============================================

The open replica switch, with VDD on one side, leaked into the array side of the 200 kohm filter
and raised vbp by 7 mV at ff_hot, so full scale fell 3.7% below tt (dac_weights). The switch was
first made a series pair whose middle node was pulled to the diode side while the boost was off.
The replica now joins bpd itself, so its switch leaks into the vbp diode and never crosses the
filter. The drop left is the array's own gate leakage, 91 uV at tt and 170 uV at ff_hot across
the 50 kohm filter that "Filter drop at the bypass opening" describes.
