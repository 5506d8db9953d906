Replica switch leakage into the vbp diode at ff_hot
===================================================

Widening the replica switch to 80 um with a 0.13 um channel, to make the slew faster, lowered full
scale at ff_hot by 1.9% against tt (dac_weights). The open switch sits between rep, held at VDD,
and bpd, and its leakage at 125 C takes current away from the vbp diode. The switch is now 40 um
with a 0.3 um channel (pmos) and 40 um with a 0.5 um channel (nmos), and full scale at ff_hot is
0.10% above tt.
