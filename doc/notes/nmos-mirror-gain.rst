Frontend gain held down by the NMOS mirror
==========================================

The frontend missed the 55 dB DC gain target to `gain` by a wide margin. With a single
long NMOS for M13 (8 um by 16 um) the gain was 40 dB at every corner, and the trip point
moved 1.2 to 1.7 mV across 1.08 to 1.32 V, because the inverter's switching point moves
about 0.12 V over that range and only the gain divides it down.

The sg13_lv NMOS has a low Early voltage at every length, 1.3 to 4.6 V in
weak inversion from 1 um to 16 um, and at best 12 to 15 V in strong inversion at 16 um to
32 um with 0.6 V on the drain. We put this down to the pocket implants. The PMOS reaches
50 to 90 V at 8 um to 16 um, so M13 sets the output resistance.

M13 and M14 are now each a wide top device over a long bottom device with one shared
gate, and the pair runs in weak inversion (gm/Id near 27). This gives 42.1 to 43.5 dB and
a supply shift of 0.88 to 0.97 mV. Longer PMOS copies add about 2 dB but slow the master
nodes past the delay budget, so the 55 dB target is still open.
