Model and transistors apart by a moving held sample
===================================================

On the six DC inputs at tt the transistors' codes ran 3.6% steeper than the noiseless model's, 29 LSB
apart at 0.385 V (convert, extracted DAC, clean-clone run of d26acd5). The model then took one captured
offset for every level.

A copy of the convert bench that saved VS and VDAC (tt, same stimulus, schematic blocks with the
extracted DAC) showed the cause. The held sample leaves the switch 6.3 to 7.9 mV above VIN and then moves
during the first four decisions, while the DAC swings about it, and settles where it stays to the last
decision. At the last latch edge it stood 2.15, 4.21, 6.20, 8.13, 10.84 and 12.80 mV above VIN at 0.114,
0.169, 0.222, 0.275, 0.328 and 0.383 V, a straight line of 3.9%. The preamp turns on against the
first trial (code 0x8a6), so the input pair's gate charge, and with it the charge left on Cs, depends
on how far the sample lies from that level. The comparator's own offset then adds its slope at the final
balanced state.

Three changes to the model's comparator were tried, each read at tt in a run of the model on the
weights and stimulus of that transistor run:

================================================= ============== =====================================
Offset given to the model                          Difference     Note
================================================= ============== =====================================
one captured offset (before)                       29 LSB         slope missing
offset run with the DAC at the level, 3 levels     11 LSB         slope 2.5%, kept
DAC at the first trial through the turn-on         6 LSB          bow of 0.45 mV, set aside
the same, the latch fired once before the level    8 LSB          slope 5.3%, set aside
================================================= ============== =====================================

The first-trial run came closest on the codes, 6 LSB in the convert bench itself
(``signoff sim signoff/tidycal_sar.toml convert --corner tt``), but its middle level sat 0.45 mV off the
line through the outer two, a bow that the transistors' codes do not show (0.86 LSB after the endpoint
fit), and with it the model's SNDR at ss_cold fell to 52.9 to 53.9 dB over five samples. A model that
distorts where the transistors do not misjudges the SNDR row, so the convert bench now gives the model
the three offsets of the same offset run as the model bench, with the DAC at each level. In the clean-clone run of
commit 067803a the convert bench gave 11.5, 12, 14 and 4 LSB at tt, ss_cold, ss_hot and ff_hot, and the
row model_agreement stays unmet. A model within 1 LSB needs an offset run that follows a conversion's trial
sequence to each level (twelve periods where the present run takes one, about fourteen times its time in
every model run), or a held sample that the DAC does not move, which is a change to the preamp's input.
