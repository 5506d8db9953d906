Enable switches kicked the reference at a wake
==============================================

bias_wake gave a full-scale error of 36% at the first sample at tt. Each leg was enabled above its
cascode, so in power-down the cascode's source fell to VSS and its channel filled from the pin. At
the wake, and again when the replica turned on and off, that charge was pushed into the pin, and
nref, which follows the pin through the 1.8 Mohm shift resistor, took microseconds to recover.

The enable switches now sit between each cascode and its bottom device, and the reference has an
always-on copy of the switch so that every bottom drain still matches. The replica's cascode and
sink gates are cut from the pin and nref when the replica leaves, so the charge their channels
release as they turn off stays on their own gates. The error at the first sample fell to 11% at tt.

The rest of the error had two causes, the slow reference loop and the filter's leakage drop, which
"Reference too slow to clear the wake's switching charge" and "Filter drop at the bypass opening"
describe.
