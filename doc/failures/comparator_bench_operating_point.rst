Comparator bench operating point with the held node floating
============================================================

The comparator bench first read the DAC level at each input from a plain operating point, taken with
the track and calibration switches open, so the held node on Cs had no DC path but their off
resistance. At ss_cold, 6 of 20 seeds failed that operating point ('timestep too small', trouble with
node ibias) at one input, and the bisection then ran about the nominal level and not the DAC's. The
bench now reads the level from its first transient, whose initial point holds the node at the input
level through .ic, and no longer takes a plain operating point.
