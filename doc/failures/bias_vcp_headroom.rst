No headroom for a cascoded sink below vcp
=========================================

vcp must sit about 0.29 V above VSS at ss_cold to keep the DAC's sources and cascodes saturated,
and a cascoded NMOS sink with its bottom drain at about 0.25 V cannot hang from that node. The vcp
leg's sink now draws from the top of its PMOS diode, and vcp is divided down from there by two
rhigh resistors. The cascode gate then falls a little more than before with a rising diode
voltage, which the cascodes absorb at ff_hot, and dac_op gave at least 54 mV of margin at every
corner. With the 50 kohm filter the least margin is 50.2 mV, on the reference's bottom device at
ff_hot.
