The model's agreement looked like a unit slip
============================================

The first run of the model bench at tt printed ``threshold_error_mv = 0.0104`` and signoff
did not judge it. A figure that small against a limit of 0.4 mV looks to signoff like a
value printed in volts under a millivolt name, so the row came back as not measured.

The figure is right. The model and the channel see the same pair with its drains at the
same level, and the trip points agree to 10 to 25 uV at every corner. The bench now lists
the figure in ``as_printed``, which tells signoff that it is in millivolts as printed.

The noise block deck failed on its first run too, because its sense source had no AC value.
ngspice then stops the noise analysis with "Too many iterations without convergence",
which says nothing about the missing source. The deck now gives the source ``AC 1``, as the
noise bench does.
