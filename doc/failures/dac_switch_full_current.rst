Switch source above 0.58 V at full current
==========================================

Once the full scale no longer fell at ss_cold, the sources carried their typical current there,
and X2 reached 0.5804 V with VDAC held at 0.44 V (dac_op), over the 0.58 V budget. The steering
pairs of bits 2 and 4 were widened from 0.15 to 0.2 um and from 0.5 to 0.6 um, and X is at most
0.576 V at ss_cold.
