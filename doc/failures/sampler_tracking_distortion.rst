Sampler distortion of a sine near Nyquist
=========================================

The sampler_sine bench drives the sampler as the top level does, with trk and cal through
sg13g2_buf_2, 0.3 pF of preamp input and the top level's wire loads on VS, and VDAC held at 0.25 V
behind 2.5 kohm. A -1 dBFS sine at 968.75 kHz (31 cycles in 64 conversions) arrives through 1 kohm, VS
is read 3 ns after each hold edge, and a fit at the known frequency gives the SNDR of the held samples.
The first sampler gave 63.5 dB at tt, 56.3 dB at ss_cold, 58.0 dB at ss_hot and 68.5 dB at ff_hot
(``signoff sim signoff/tidycal_sar.toml sampler_sine --corner CORNER`` on commit 36438d7, schematic),
nearly all of it a second harmonic in quadrature with the input. The model had sampled ideally, and
with the sampler's term it gave 52.37 dB at ss_hot without mismatch (model bench, same commit).

The track switch's on-resistance at ss_hot rose from about 1.8 to 2.2 kohm between inputs of 0.1 and
0.4 V (sampler_track's estimate). Its bulk sat at VSS, so its threshold rose with the input, and the
boost fell by 0.12 V per volt of input through the boosted node's capacitance to fixed nodes, the hv trim
among them. With 2.3 pF on VS the
tracking delay then followed the input, which a static bench cannot show (sampler_linearity steps DC
levels and gave 0.076 LSB from a line at tt).

Attempts, each run with ``signoff sim`` or the same decks on a copy of the sampler, schematic:

1. A boot capacitor of 10 x 10 um instead of 7 x 7 um, and no trim. The boost at ss_hot rose from 0.90 to
   0.99 V and its fall with the input halved. The held samples gave 64.3 dB at ss_hot and 63.1 dB at
   ss_cold.
2. The switch in its own p-well, tied to the input while the switch is on and grounded once the gate is
   low, so its threshold no longer moves with the input. With the 10 um capacitor this gave 85.0, 79.4,
   79.1 and 85.1 dB at tt, ss_cold, ss_hot and ff_hot, but the largest voltage on a device pair was
   1.633 V at ss, 1.32 V, 125 C, 17 mV under the limit. With 9.5 um it gave 83.9, 78.0, 77.9 and
   84.6 dB and 1.619 V there, and this version went through a clean-clone run (commit 2f05d04). There
   the wake bench read the first code after the wake at ff_hot 1.38 LSB above the four before the
   power-down, and the next two 0.83 LSB above, so the wake at ff_hot took 1.58 us instead of 1.08 us
   and at ss_hot 2.08 us. The held sample itself agreed within 7 uV before and after the power-down. Runs
   of the same deck with one switch of each kind, with reltol 1e-4, and with the old boot circuit on the
   new well traced the shift to the trim's removal: with the hv trim kept, and with an 8 um capacitor
   and no trim, the codes after the rest matched those before it from the second conversion on. The
   mechanism was not found. The capacitor stays at 9.5 um with the trim, which gives 81.5, 75.2, 75.8
   and 83.0 dB and 1.614 V at ss, 1.32 V, 125 C.
3. A boot capacitor of 17 or 20 um with an NMOS capacitor from the gate to the bottom plate, so the boost
   falls less with the input at the same level. The lag term at ss_hot fell from 224 ps/V (attempt 2 with
   10 um) to 92 ps/V, but a second harmonic in phase with the input grew, and tt gave 79.7 dB (17 um)
   and ff_hot 76.8 dB (20 um). It was set aside.

A wider switch was not tried, because the off switch's leakage sets its width. A channel of 1 um leaks
0.26 nA at ff_hot with its gate at VSS and the far end of the range across it, against a hold budget of
0.34 nA. Each 0.1 V of gate voltage below the lower terminal divides that by about 7, so a wider switch
needs a gate below VSS while holding.

The isolated well's junctions to its ring (the kit's ``isolbox``) are not in the netlist. With the ring
the operating point stopped at ss_cold, in one of ten mismatch samples of the sine deck with the
well's nodeset and in several decks without it. Where both ran the held samples differed by under
0.1 dB at tt, ss_cold and ss_hot and by 0.7 dB at ff_hot (84.6 against 83.9 dB). A drawn sampler needs
the ring for LVS.

The change was read by a reviewer who had no part in it, given the specification, the plan and a sketch.
Its findings, each with the run that settles it:

- The hold budget was read from the stress bench, in which VDAC sits at VS and the calibration switch
  leaks nothing. In a conversion case (VS at 0.1 V, VIN stepped to 0.4 V, VDAC through a conversion's
  trials) both switches together leaked 0.341 nA at ff_hot with the 9.5 um capacitor and no trim, and
  leak 0.340 nA with the trim kept, against 0.336 nA for the first sampler in the same deck. The stress
  bench gives 0.334 nA.
- The ring can be kept with ``.option rshunt=1e13``. At ss_cold it moves the well's lowest point at the
  hold edge from -49 to -5 mV, and the held value fits a line within 5 uV either way. The option would
  change every bench's matrix, so it was not taken.
- The calibration and track switches leave different pedestals, so the offset capture leaves 1.4 to
  3.4 LSB of offset in the conversions. The plan counts that as a fixed offset, and dc_error includes
  it.
- The hold edge is clean. The gate-low detector grounds the well 0.26 to 0.46 ns after the edge, and
  grounding it adds about -110 uV per volt of input at ff_hot, close to linear.

The two new devices in each switch move the kit's mismatch draws of every device that follows the
sampler in a deck, so every sample's preamp and latch are new draws. Without the trim, weight_recovery
missed at ss_hot sample 3 with 0.545 LSB in the clean-clone run of commit 2f05d04, and with it every
sample meets the row. A model run at ff_hot sample 5 of the version with the 10 um capacitor, with its
comparator offsets shifted in 0.25 mV steps over +-4 mV, gave weight errors of 0.09 to 0.59 LSB, four of
33 above 0.5 LSB, so whether a sample meets weight_recovery turns on its offset and its noise.

With both switches open, the sine deck's operating point at ss_cold found no level for the held node at
one mismatch sample of the model bench, so the deck starts VS at 0.25 V.

In the clean-clone run of commit 36acac2 the wake at ff_hot took 1.08 us again, but at ss_cold the first
code after the wake came 1.38 LSB off and the wake took 1.58 us, and at ss_hot 2.08 us. In the same run
ngspice stopped one comparator seed (ss_hot sample 11) with 'timestep too small' at 2.53 ns, while the
track switch boosts, so the offset row was measured on 79 of its 80 seeds. Both stand in
``signoff/pending``.
