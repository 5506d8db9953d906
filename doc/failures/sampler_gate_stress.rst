Bootstrapped gate above 1.65 V at ff_hot
========================================

With only the kit's smallest MIM as boot capacitor the boost came out at 0.92 of VDD, which put the
switch gate near 1.61 V at ff_hot with no margin for the edge overshoot. The first trim, an lv MOS
capacitor on the top plate, drew about 6 nA of gate tunnelling at 125 C and let the boosted node drift.

A thick-oxide MOS capacitor trims the boost, a series device blocks the recharge transistor's
subthreshold current while the gate sits below VDD, and the gate pull-down is stacked. sampler_stress
at ff_hot gives 1.49 V as the largest voltage across any device.

The boot capacitor has since grown to 9.5 by 9.5 um with the same trim, which puts the largest voltage
across a device at 1.61 V at ss with 1.32 V at 125 C (sampler_stress,
``doc/failures/sampler_tracking_distortion.rst``).
