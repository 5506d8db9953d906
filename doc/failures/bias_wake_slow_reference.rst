Reference too slow to clear the wake's switching charge
=======================================================

bias_wake gave a full-scale error of 11.1, 56.5, 9.6 and 15.9% at the first sample (0.5 us after
PD release) at tt, ss_cold, ss_hot and ff_hot, and no settling within 5 us. nref is held by about
1% of IBIAS through XRshift into a small diode, so the reference loop has a time constant of about
2 us. At the wake the legs' and the replica's channels form and push charge into nref and the pin.
At tt the pin fell by 190 mV and nref rose by 26 mV, and 0.5 us after the release they were
still 200 mV and 13 mV off.

Putting nref on the current path does not fit. nref is only 0.15 V at ff_hot, less than the
saturation voltages of a bottom device and its cascode together. A larger shift current (25% of
IBIAS) cleared the charge several times faster but moved full scale by up to 1.1% against tt,
because the shift diode's drain sits at nref while every other bottom drain sits near 0.23 V.

The reference is now unchanged at DC, and two additions handle the charge:

- A 20 pF MIM capacitor between the pin and nref. A charge on either node is shared by both and
  cleared by the reference's own gm (about 60 ns). Only the small difference left between the two
  nodes decays through XRshift, and it moves nref by about 3% of itself.
- Dummy devices whose channels form or empty at the same moment as the switched ones: on nref for
  the three legs' bottom devices, on the pin for their cascodes, and on nrg and ncg for the
  replica's sink and cascode. A bottom device's dummy is a third to a half of the area of the
  devices it answers. A cascode's dummy, whose channel forms under the whole pin voltage, is an
  eighth or less.

bias_wake (schematic) then gave 0.36, 0.60, 1.30 and 0.79% at tt, ss_cold, ss_hot and ff_hot, with
the changes in "Filter drop at the bypass opening", "Filter bypass open at ss_cold" and "Replica
leaves before vbp settles at ss_hot". Much of the error at ss_cold and ss_hot lies in the
first nanoseconds after the bypass opens. A copy of the bench that splits its window gave 0.38,
0.11, 0.80 and 0.78% from 20 ns after the opening on. The dummies cancel only to a few percent. At
tt, the replica cascode's dummy at 60, 100 and 140 um gave -2.1, 0.2 and +2.3% at 1.49 us, so the
remaining error at each corner is mostly what the dummies leave.

The whole-converter wake bench still found no code within 1 LSB of the conversions before
power-down. The first code after the wake was 4.25 LSB low at tt and 7.0 LSB low at ss_cold, and
the two after it stayed 2.5 to 4.5 LSB low (schematic).
