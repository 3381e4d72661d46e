Frontend gain held down by the NMOS mirror and the copies
=========================================================

The frontend missed the 55 dB DC gain target to `gain` by a wide margin. With a single
long NMOS for M13 (8 um by 16 um) the gain was 40 dB at every corner, and the trip point
moved 1.2 to 1.7 mV across 1.08 to 1.32 V. Self-cascode composites on M13 and M14 only
brought this to 42 to 43.5 dB and a shift of 0.9 to 1.2 mV.

The sg13_lv NMOS has a low Early voltage at every length, 1.3 to 4.6 V in weak inversion
from 1 um to 16 um, and at best 12 to 15 V in strong inversion at 16 um to 32 um with
0.6 V on the drain. The likely cause is the pocket implants. Its output resistance also
falls steeply once Vds drops under about 0.25 V. The 64 um by 0.8 um PMOS copies have a
gds/Id near 0.09 per volt, so M12 set most of the output conductance (2 of 3.1 uS at tt).

Most of the supply shift did not come from the inverter at all. M11's drain sits at the
M14 diode, so its Vsd moves 1:1 with vdd, and its current rose about 2% over the supply
range. That is 0.4 uA, or about 0.9 mV at the input.

Every copy now has a real cascode: M15 and M16 on M11 and M12 from vcp, M17 and M18 on
M14 and M13 from vcn. Both bias voltages come from small diodes inside the frontend, fed
from vbn and vbp. The gain is now 61 to 62 dB and the worst supply shift 0.3 to 0.4 mV
(at code 63) at the three corners.
