Last pad of a multi-finger device left open
===========================================

A device of nf fingers has nf + 1 source and drain pads, but the generator labels only the first nf,
and the layout script first found its pads by those labels. The last pad of every cascode and
switch with an even finger count was left unwired, so LVS saw 78 devices against 51 and an open
node on each such device. Pads are now taken as the metal1 columns over the device's active area,
and LVS matches 187 devices and 29 ports (signoff run, lvs).
