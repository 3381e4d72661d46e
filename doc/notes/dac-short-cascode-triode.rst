Short DAC units left their sinks in triode
==========================================

The first lighter DAC used 0.5 by 8 um unit sinks under 1 by 0.5 um cascodes, both with
their gates on ``idac``. In ``benches/blocks/trim_dac_dc.sp`` the 63 sinks reached 99% of
their current only above 0.50 to 0.61 V on the trim node, and gds/I at 0.45 V was 0.13 to
0.23 per volt against the 0.016 to 0.027 of the 0.5 by 30 um units. Keeping the 4 by 1 um
cascode with the 0.5 by 8 um unit still gave 0.038 to 0.047 per volt.

Because both gates sit on ``idac``, a unit's Vds is its own Vgs minus the cascode's. A
shorter unit has a lower Vgs, and a 0.5 um cascode has no lower Vgs than a 1 um one (the
pocket implants raise the threshold of short devices), so the units were left with about
0.1 V. We kept the 4 by 1 um cascode and made the 4 um2 unit narrow and long instead (0.3
by 13.5 um, W/L of 1/45 against the cascode's 4). The units now keep 0.18 to 0.24 V of
Vds, gds/I at 0.45 V is 0.022 to 0.023 per volt, and the sinks reach 99% of their current
at 0.22 to 0.31 V on the trim node at the three corners.
