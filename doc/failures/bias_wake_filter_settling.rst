vbp filter settling after the wake at ss_cold
=============================================

The first code after the wake was 1.38 LSB of the DAC off the conversions before PD at ss_cold and
4.14 LSB at ss_hot, so the wake took 1.58 us at ss_cold and 2.08 us at ss_hot (wake, schematic with
the extracted DAC, clean-clone run of 36acac2). The row ``wake_first_code`` now prints that error at
every corner against 1 LSB.

Copies of the wake deck that saved vbp and nref showed the cause. At ss_cold vbp stood 0.17 mV below its
level before PD during the first conversion after the wake, while nref was back within 3 uV. At ss_hot
vbp stood 0.77 mV high in the first conversion and 0.19 mV high in the second. Once the bypass opens at
the end of the wake count, vbp settles through XRf (about 2 kohm) and the diode's 1/gm (4.5 to 7 kohm)
into vbp's 40 pF, 0.26 to 0.36 us, and the first conversion starts as the count ends. At ss_hot the
error that vbp starts from is the reference's, nref being low during the wake ("Reference recovery sets
the wake at ss_hot"). The same deck at reltol 1e-4 gave the same codes at ss_cold and +4.69 LSB at
ss_hot, so the error is not numerical. A copy of the bias-only wake bench gave the opposite sign at
ss_cold, so it does not stand in for the converter here.

Attempts, each a run of the wake and dac_noise benches at the four corners on 53fcc58 with the bias
changed as named (schematic with the extracted DAC; dac_noise on the extracted DAC):

- XRf at about 0.5 kohm (rhigh 2 by 0.5 um) with XCcap at 20 pF: first codes 0, 0.28, 3.03 and
  0.55 LSB off at tt, ss_cold, ss_hot and ff_hot, the wake 1.08 us at every corner except ss_hot
  (2.08 us). dac_noise 135.8, 138.1, 141.5 and 131.3 uV.
- The same with XCcap at 15 pF: the same codes and wake times; dac_noise 138.5, 141.2, 143.6 and
  133.4 uV.
- The same with XCcap at 10 pF: first codes 0, 0.28, 3.03 and 0 LSB off, the wake 1.08 us at every
  corner except ss_hot (1.58 us), where the second code is valid; dac_noise 142.1, 145.6, 146.5 and
  136.1 uV, against 132.1, 132.4, 139.2 and 129.4 uV with 2 kohm and 20 pF.

The filter is now about 0.5 kohm and XCcap 10 pF: the smallest of the three that brings ss_hot's wake
back to 1.58 us, at 5% more on the worst dac_noise figure, a row already unmet. The first code at ss_hot
stays 3.03 LSB off, the reference's part of the error, so ``wake`` and ``wake_first_code`` stay pending
there.

The whole-converter rows moved with the filter too (clean-clone run of c0e2a81, against that of 8db476e
with 2 kohm and 20 pF). function_tt went from 0.72 to 1.34 LSB and model_agreement from 9.4 to 10.5 LSB
at tt and from 13.5 to 14.6 LSB at ss_hot; the convert and calibrate benches of the 20 pF attempt gave
the same figures, so the resistor moved them. dc_error at ss_hot went from 1.27 to 0.83 LSB (1.27 with
20 pF). Through the DAC node's noise the model's worst sndr fell from 54.42 to 54.12 dB (54.29 dB with
20 pF) and weight_recovery rose from 0.402 to 0.456 LSB at ss_cold; both rows hold.
