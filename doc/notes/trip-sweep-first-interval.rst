Trip sweep lost a crossing in its first interval
================================================

The shared trip-point script (``benches/common/trip.ngs``) finds the trip point with a
0.5 mV sweep around a guess and then a 5 uV sweep around the coarse crossing, each read
with ngspice's ``meas dc ... when v(out)=half cross=1``. On the recalibration drift bench
at slow_cold with +12 mV planted, the part calibrated at -20 C trips 1.2 mV below the line
at 105 C, so the coarse sweep from 2 mV below the line held its crossing between its
first two points (0.298 V and 0.2985 V). ngspice's meas returned 0.2848 V, well outside the
sweep, which is the straight line through the second and third points extended down to
half the rail. The fine sweep around that value held no crossing, and the run stopped.

The same call on the same data with the crossing one interval later gives the right value,
so the fault is in how meas treats a crossing between a sweep's first two points. No run
of the other benches had met it, because their guesses sit within a quarter of a step of
the crossing.

Fix
---

After each meas, the script checks whether the output crosses half the rail between the
sweep's first two points and, if so, interpolates that crossing itself. The figures are
unchanged wherever the crossing lay further in, since the measurement code reads the
written sweep with its own interpolation. The slow_cold case then ran through (trip error
-1.68 mV at 105 C before the slots and -0.12 mV after them). The meas line in the log still
prints ngspice's own value, and the script goes on from the interpolated one.
