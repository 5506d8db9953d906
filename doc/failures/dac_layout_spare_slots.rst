Spare slots of the array on the source gate
===========================================

The array's grid of 16 by 188 slots holds 3008 fingers, six more than the 3002 units of the sources.
Those six were first drawn as dummies inside the active area, where the shared gate poly is vbp, so
each became a PMOS from vdd to vdd with its gate on vbp. It is not a shorted dummy, and LVS counted it
as an extra device. The six slots farthest from the centre, at the corners of the active area, are
now left without diffusion under the continuous gate poly, and LVS matches (signoff run, lvs).
