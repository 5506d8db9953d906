Logic power far over its estimate
=================================

OpenSTA with its default activity of 0.1 on every input gave 3.1 mW for the synthesised logic, because
the register port and the calibration datapath were taken to toggle at 28 MHz. With only the comparator
decision moving, the logic took 403 uW at typical, 348 uW of it the clock power of 236 flip-flops that
were clocked on every cycle.

Only the sequencer needs the free clock while converting. The register file, the offset, the stored
weights and DOUT now take their clock through an sg13g2_lgcp_1 that opens on a register write or at the
end of a conversion, and the calibration accumulators through a second one that opens only in the wake
and calibration states. Both gates also open while RST_N is low, because a reset held from power-up
gives their flops no edge on RST_N and the cosimulation left them unset until that was added. The
power row now takes the logic's activity from a gate-level Icarus run of the synthesised netlist over
100 conversions (``flow/logic_activity.sv``), read by OpenSTA as a VCD. That run gives 181 uW at
typical (119 uW of it in the 58 flip-flops that stay on the free clock), against 403 uW before.

The gated logic was compared with the ungated one in a Verilator run of both side by side, with random
comparator decisions, register writes, PD, CAL and resets: 3 million cycles at each of three seeds, with
every output and register read equal in every cycle.
