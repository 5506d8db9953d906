Reference cascode in triode at the hot corners
==============================================

With the shared cascode gate taken from the pin through a series resistor, the reference diode's
own cascode had its drain at the diode's gate voltage, only about 0.2 V, and went into triode at
ss_hot and ff_hot. The reference then sat 30 to 100 mV below the mirror legs' drains, and the vbp
leg's ratio moved from -1.1% to +3.2% against tt (operating points of bias and dac at the four
corners). The reference cascode is now diode-connected at the pin, and a current of about 1% of
IBIAS through an rhigh resistor and a small diode sets the gap between the pin and nref. Every
bottom drain sits at 0.23 to 0.26 V, and dac_weights gave full scale within 0.19% of tt at every
corner. With the MIM filter capacitor and the 50 kohm filter that followed, full scale is within
-0.74% to +0.10% of tt.
