Replica leaves before vbp settles at ss_hot
===========================================

With the replica in for the first 6 cycles of the wake only, vbp at ss_hot was still 11 mV from
its value when the boost ended, and the vbp diode alone, with a time constant of about 300 ns on
40 pF, left 5 mV at the first sample (bias_wake 4.9% at ss_hot). The replica now stays in for the
whole wake count and leaves after the bypass has opened, so vbp is held by eleven times the
diode's gm when the array side is cut off. bias_wake at ss_hot gave 1.3% (schematic). The boost
input of the bias block is no longer used.
