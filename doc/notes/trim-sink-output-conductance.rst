Trim DAC sinks needed a cascode
===============================

Plain long NMOS unit sinks did not reach the output conductance that the supply budget
allows (gds/I below 0.04 per volt). A 0.5 um by 30 um sink at about 0.12 uA showed 0.095
to 0.12 per volt at 0.45 V on the trim node and still 0.05 to 0.07 at 1.0 V across the
three corners, and going from 10 um to 40 um of length only halved it. At this current
the sinks run in weak to moderate inversion. The likely cause of the lost output
resistance is the drain-induced threshold shift of the pocket implants, which a longer
channel dilutes only slowly.

Each binary group now has its own NMOS cascode (4 um by 1 um per unit, one finger per
unit) with its gate on the idac line, and the reference diode has the same cascode. The
sinks keep about 0.2 V of Vds, and gds/I stays at or below 0.031 per volt over 0.45 to
1.0 V at every corner and crossing that was run. The current stays within 1% down to a
trim node of about 0.33 V.
