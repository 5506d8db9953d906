Filter bypass open at ss_cold
=============================

At ss_cold vbp settles near 0.49 V with VDD at 1.08 V. The 0.13 um bypass switches then have
0.59 V (nmos) and 0.49 V (pmos) of gate drive, about their thresholds, so the array side of vbp
followed the diode only through the filter resistor. bias_wake gave 57% at the first sample at
ss_cold, with the old and the new reference alike.

The bypass and the replica switch now have an nmos with a 0.5 um channel, whose threshold is lower
in this kit, beside the pmos that carries the start of the slew from VDD. Half-size dummies with
the opposite gate take back the charge the switches release, on the array side for the bypass and
on bpd for the replica switch. bias_wake at ss_cold gave 0.60% (schematic).
