Frontend delay set by the mirror gate area
==========================================

The first frontend sizing took 45 to 74 ns from a 10 mV overdrive step to the inverter
output, against a 25 ns target on the schematic. Waveforms showed the M14 node settling
over about 100 ns. M13 and M14 were 128 um2 each (8 um by 16 um), about 2.5 pF on a
diode with 150 uS, and the masters with their copies put another 1.5 pF on each master
node.

M13 and M14 became small composites in strong inversion (8 um by 1 um over 3 um by
4 um), where matching per unit of gate area is better than in weak inversion, and the
masters and copies were cut to 64 um by 0.8 um. The delay is now 18 to 24 ns at the three
corners, and the mismatch sigma at tt stays near 1 mV.

M13 and M14 have since become plain 6 um by 4 um devices under NMOS cascodes, which
brought the gain up. How the cascodes were kept from slowing the stage is in "Cascode
gates kicked by the gain node".
