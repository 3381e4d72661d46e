The DAC reference was too slow for a release at the ramp end
============================================================

With reset released at the end of the supply ramp (0.53 us), the search makes its first
decision at 1.83 us and its second at 2.33 us. The ``idac`` line then carried about
1,500 um2 of unit, cascode and reference gate and was charged by a 1.24 uA copy. In
``benches/blocks/idac_settling.sp`` (schematic, trim nodes held at vdd - 0.5 V, code 48)
the 48 units sank only 44% to 46% of their final current at the first decision and 60% to
66% at the second, and reached 1% of final only at 5.2 us (slow_cold), 5.6 us (tt) and
6.6 us (fast_hot). A part with a large offset therefore kept its upper bits on short units
and ended several codes off. Holding reset until 8 us hid this in the channel bench, but a
tile with its own power-on reset will not hold it.

We made the line fast instead of making the logic wait. The unit sinks shrank from 0.5 by
30 um to 0.3 by 13.5 um (4 um2, still within the matching budget of the unit), and the
reference diode grew from 8 to 32 units fed by four copies of the old 1.24 uA device. The
unit current, and so the 0.67 mV step, is unchanged, while the gate load dropped to about
850 um2 and the charging current rose fourfold. The same deck now reaches 1% of final at
0.76 to 0.86 us and 0.1% at 0.91 to 1.08 us at the three corners, well before the first
decision. The supply current rises by 3.7 uA.

The channel bench now releases reset at the ramp end, and the ``large_offset`` bench runs
the whole channel on parts with about 12 mV of planted offset of either sign at every
corner.

The deck ``benches/blocks/idac_settling.sp`` predated the replica reference and ran at
typical only, so it was retired once the bias mirror was drawn. Its place is taken by the
bias mirror's own row, ``dac_reference_settling`` in ``signoff/bias_mirror.toml``, which
runs on the extracted mirror at every corner with the DAC's devices and its extracted
``idac`` wiring as the load. It reads the current in the DAC's sinks, because the mirror's
output settles within about 60 ns while the line's gate load is still charging. In that
row's run the sinks reach 1% of final 396 to 617 ns after the ramp's end.
