Preamp output level at the ff crossings
=======================================

At ff and 125 C the preamp's output level must stay inside a window about 30 mV wide. The pair's
source at a 0.06 V input, less the pair's saturation voltage, bounds it from above (0.19 V at ff_hot).
The sinks' saturation voltage (0.15 V) bounds it from below, plus the 10 to 16 mV by which the level
falls towards a 0.44 V input, because the tail loses 2 to 3% of its current as its drain voltage
shrinks while the sinks keep theirs. Two crossings left that window or the gain inside it (preamp_op on
the schematic before this change). The extra bleed current was read from an operating point of the
same deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level at 0.06 V
     - Extra bleed current
     - Gain at 0.06 V
     - Least margin
   * - ff_hot (1.32 V, bcs)
     - 0.174 V
     - 1.40 uA
     - 5.09
     - 11.3 mV, sinks at 0.44 V
   * - ff_hot_low (1.08 V, bcs)
     - 0.180 V
     - 1.06 uA
     - 4.95
     - 10.5 mV, pair at 0.06 V
   * - ff_hot_slow_passives (1.32 V, wcs)
     - 0.196 V
     - 0.89 uA
     - 4.92
     - -9.1 mV, pair at 0.06 V

The extra current that sets the sinks' gate came through an rhigh resistor. From ff_hot to
ff_hot_slow_passives it fell by a factor of 1.58, while IBIAS, set by an rppd resistor like the loads,
fell by 1.18. The pair and load currents scale with IBIAS, so their product with the load resistance
keeps still over the resistor corners, but the extra current does not, and the sinks copy it about 11
times into the load. With wcs passives the level rose by 22 mV and the pair left saturation at 0.06 V.

At 1.08 V the extra current falls with the supply as intended and the pair keeps 10.5 mV, but the gain
at 0.06 V is held down by three output conductances of similar size: the pair at the edge of saturation
(58 uS), the 0.7 um sinks (58 uS) and the load (88 uS), against a pair transconductance of 1.01 mS. With
XRx in rppd and 0.7 um sinks, no XRx length from 1000 to 1300 um gave more than 5.00 there, because the
pair or the sinks ran out of margin first.

The change tried put XRx in rppd (0.5/1250 um, 0.65 Mohm at tt), so the extra current follows the
load's corner, made the sinks and their diode 0.9 um long, which lowers the sinks' output conductance,
and narrowed the load capacitors from 84 to 82 um, so the ss_hot pole stayed at 32.3 MHz. Sinks of unchanged
gate area (93/0.9 um and 84/1.0 um) were tried first, but their higher saturation voltage closed the
window at ff_hot.

.. list-table::
   :header-rows: 1

   * - Bench, figure (bound)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - preamp_op, gain_min (5)
     - 6.94 to 7.22
     - 8.36 to 8.54
     - 5.88 to 6.11
     - 5.09 to 5.27
   * - preamp_op, margin_min_mv (0)
     - 94.1 to 94.7
     - 15.4 to 15.8
     - 59.1 to 39.5
     - 11.3 to 7.9
   * - preamp_op, bw_min_mhz
     - 36.5 to 36.6
     - 32.7 to 33.0
     - 32.3 to 32.3
     - 42.7 to 42.0
   * - comparator_noise, noise_uv (100)
     - 65.9 to 65.5
     - 51.8 to 51.9
     - 83.6 to 83.0
     - 92.9 to 91.7
   * - trial_settle, margin_min_lsb (0)
     - 0.299 to 0.298
     - 0.202 to 0.207
     - 0.198 to 0.192
     - 0.392 to 0.382
   * - comparator, offset_mv (15), 20 seeds
     - 8.33 to 8.33
     - 7.83 to 7.95
     - 6.47 to 6.53
     - 11.27 to 10.92

Each cell gives the figure before and after the change, from ``signoff sim signoff/tidycal_sar.toml
BENCH --corner tt,ss_cold,ss_hot,ff_hot --schematic`` on commit 9db0af7, and for the comparator with
``--samples 20`` after the change. The offsets before it are those of the datasheet's run of commit
d26acd5, whose netlists and benches are unchanged on 9db0af7. At the crossings the gain at 0.06 V rose to 5.11 at ff_hot_low and 5.39 at ff_hot_slow_passives, whose
margin became 7.8 mV, and every other crossing kept its bounds (preamp_op, comparator_noise and
trial_settle, ``signoff sim signoff/crossings/crossings.toml BENCH --schematic``).
latch_hold, which has no preamp, read the same. The preamp's supply current at tt and a 0.06 V input
rises from 137.0 to 137.3 uA.

The change costs some margin at ff_hot, where the sinks now keep 7.9 mV at 0.44 V. The rppd body takes
about 625 um2 where the rhigh one took 160 um2, and nb carries 29% more gate capacitance. In a nominal
transient at ff_hot of the comparator bench's circuit held at 0.1 V, the held sample moved 0.14 mV
between the latch edge and 440 ns, against 0.15 mV before. The extra current now varies less between
corners (0.88 uA at tt and 1.47 uA at ff_hot, where it was 0.56 and 1.40 uA), so the level at tt and the
cold corners sits lower (0.232 V against 0.257 V at tt), which those corners have room for.

The change was set aside. With it the wake at ss_hot took 2.08 us against 1.58 us before
(``signoff sim signoff/tidycal_sar.toml wake --corner ss_hot``, schematic with the extracted DAC), on a
row that is already unmet. The bleed gate's node is slower with the 0.65 Mohm rppd body and the larger
sinks' gate capacitance, so it is likely what the first code after the release waits for, but that run
was not probed. The preamp stays as it was, and both crossings stay open.
