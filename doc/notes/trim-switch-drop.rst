Unequal switch drops gave the DAC a systematic DNL
==================================================

In an early cut every group had the same 1 um switch and a 0.5 um long cascode. With no
mismatch the 31 to 32 transition came out 0.11 to 0.15 of a step short at typical, and
code 32 was not balanced. The 32-unit switch dropped about 0.1 V where the 1-unit switch
dropped almost nothing. Through the short cascode's DIBL this moved the sinks' Vds by
about 2 mV between groups, and the sinks then sat at only 0.12 V of Vds, where 2 mV is
worth about 1% of current.

Switch width now scales with the group current (0.5 um per unit), every cascode has one
4 um finger per unit and is 1 um long, so all groups work at the same current density.
The systematic DNL at 31 to 32 is now below 0.001 step at every corner.
