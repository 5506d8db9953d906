Enable switches kicked the reference at a wake
==============================================

bias_wake gave a full-scale error of 36% at the first sample at tt. Each leg was enabled above its
cascode, so in power-down the cascode's source fell to VSS and its channel filled from the pin. At
the wake, and again when the replica turned on and off, that charge was pushed into the pin, and
nref, which follows the pin through the 1.8 Mohm shift resistor, took microseconds to recover.

The enable switches now sit between each cascode and its bottom device, and the reference has an
always-on copy of the switch so that every bottom drain still matches. The replica's cascode and
sink gates are cut from the pin and nref when the boost ends, so the charge their channels release
as they turn off stays on their own gates. The error at the first sample fell to 11% at tt.

It is still far from 0.02%, for two reasons. The shift resistor makes the reference loop slow
against any charge that reaches the pin or nref. And the gate leakage of the array and of the MOS
capacitor drops 1.0 to 2.5 mV across the 200 kohm filter (operating points with the bypass closed
and open), so vbp moves by that much, with the filter's 8 us time constant, when the bypass opens
at the end of the wake count. That alone is a full-scale error of 1 to 2.5% at the first sample.
