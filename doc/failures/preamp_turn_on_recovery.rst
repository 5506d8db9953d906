Held sample drift after the preamp's turn-on
============================================

At turn-on the tail's drain falls from VDD and the outputs rise from VSS. Both steps reach the gates
of the tail and the bleed sinks through their drain overlap, and the local diodes (about 5 uA) take
tens of ns to pull vtl and nb back through the gate capacitance of 1 um devices. The tail current and
the output level then drift while the conversion runs, and the held sample with them. At ff_hot and
0.1 V it moved by 1.0 to 1.3 mV between the first decision (18 ns after the hold edge) and the end of
the conversion, in a transient of the sampler with the preamp as its load.

The tail and its diode now have 0.5 um channels and the sinks 0.7 um, so both gate nodes carry a
quarter and a half of their former capacitance and settle before the first decision. The drift in the
same run is 0.9 mV, most of it from nb. Sinks of 0.5 um left 0.4 mV but took the gain at 0.06 V and
ff_hot to 4.9.
