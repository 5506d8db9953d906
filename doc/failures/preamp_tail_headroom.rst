Preamp tail headroom at the top of the range
============================================

A tail mirrored from vbt's diode (4/1 um at 10 uA) needs about 0.19 V at ss_cold and 0.26 V at
ss_hot. With the pair's gate-source voltage near 0.5 V at ss_cold, a 0.44 V input leaves the tail out
of saturation at 1.08 V. The tail now mirrors a local PMOS diode at a quarter of vbt's density, fed
through an NMOS mirror from a 2/1 um copy of vbt. A diode at an eighth of the density was tried first,
but the mirror then sat in weak inversion and its ratio moved by 60% at ff_hot, so the quarter was
kept. preamp_op gives 15 mV of margin at 0.44 V at ss_cold (schematic).
