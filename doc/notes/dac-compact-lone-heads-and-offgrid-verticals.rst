Compact DAC: lone gate heads and off-grid verticals
===================================================

The first DRC run of the compact DAC found two faults, both in the drawing rather than
in the devices or their nets.

The Metal1 bar over the gate heads of a cascode or switch with one finger (``C0``,
``CF``, ``CC`` and the one-finger switches) was 0.30 by 0.22 um, under the Metal1 minimum
area of 0.09 um2 (M1.d). A bar over a single head is now drawn 0.36 um tall, which keeps
0.26 um to the strip metal above it.

The router placed a Metal3 vertical in the middle of an allowed span, and where the span
had odd ends that middle fell between the 5 nm grid points (metal2, via2, metal3 and
via3 Offgrid). The router now searches only x on a 10 nm grid, so every via centred on a
vertical stays on the 5 nm grid. DRC is clean after both fixes.
