IBIAS switch too weak at ss_cold
================================

A 0.13 um NMOS in series with the IBIAS pin could not pass 10 uA at ss_cold, and the pin rose to 2.45 V.
A 1 um channel has a lower threshold in this kit and passes the current with the pin at 0.35 to 0.53 V.

The series switch no longer exists. The reference conducts IBIAS through power-down, so the pin
needs no switch.
