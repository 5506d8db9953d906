Preamp output level across corners
==================================

With the bleed sinks taking a fixed share of the tail current, the load current is the difference of
two mirrored currents, and its corner spread doubles in the output level: 0.38 V at ff_hot against
0.26 V at ss_cold with 60% bled. The pair's threshold is lowest at ff_hot, so the pair left saturation
at 0.06 and 0.1 V there, and its gain fell to 0.7. A level low enough for ff_hot put the sinks in
triode at ss_hot.

The sinks' diode now takes an extra current from VDD through a PMOS diode and an rhigh resistor. It is
0.2 uA at ss_cold and 1.4 uA at ff_hot, because it grows with the supply and falls with the
thresholds, so the sinks bleed more where the output must sit lowest. preamp_op gives a worst margin of
11.3 mV at ff_hot and 59 mV at ss_hot over inputs from 0.06 to 0.44 V, with a gain of at least 5.09
(schematic).
