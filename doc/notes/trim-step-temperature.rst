The trim step grew with temperature
===================================

A part calibrated at one end of -20 to 105 C and used at the other moved by about half
of its offset before trim. On the trim bench with the frontend extracted (20 samples),
the part with the largest offset (2.5 to 2.8 mV) drifted -1.26 mV at tt, -1.19 mV at
slow_cold and -1.39 mV at fast_hot, and missed the 1 mV drift row. A 3-sigma part would
drift about 1.5 mV.

The offsets come from threshold mismatch and hardly move with temperature. The trim step
is the DAC unit over the pair's gm, and the pair runs near weak inversion (gm/Id about 27
at tt), so gm follows 1/T. The DAC reference was a plain copy of the bench current, as
is the tail, so the step grew about 1.5 times from -20 C to 105 C.

The DAC reference now comes from a replica of the input pair inside ``bias_mirror``. Two
50 um by 1 um NMOS devices run from two tail units on ``vbn``, which is half the pair at
the pair's own current density. An rppd resistor carrying one bias unit (4.25 uA) puts
29 mV across their gates, and their difference current, about 6.3 uA at tt, is mirrored
into the DAC's 32-unit diode. That current is the replica's gm times a fixed voltage, so
the step follows the pair's gm. rppd moves only 2% over the temperature range, where
rhigh would move 17%. A second rppd and a PMOS at the followers' current density hold
the replica's gates near the pair's, so the replica tail works at the frontend tail's
Vds at every temperature.

Two effects kept the first cut from tracking well. The replica's 1 um devices have an
Early voltage near 1 V, so a difference of 30 mV between its two drains was worth several
percent of the difference current, and the PMOS diodes in strong inversion gave up to
60 mV. They are now wide (20 um by 2 um) and the diode on the difference node is the
same device as the one on the low side. A smaller gate voltage made matters worse,
because the drain error then stays while the wanted current shrinks.

The step now changes by about 10% over the temperature range instead of 50%. On the
trim bench with the frontend extracted (20 samples, the rest of the channel on the
schematic with estimated wire loads), the worst drift is -0.26 mV at tt, 0.25 mV at
slow_cold and -0.36 mV at fast_hot, and a straight line through drift against offset
before trim has a slope of 0.04 to 0.09 at the three corners. A nominal part at
fast_hot already drifts 0.2 mV from the frontend's own systematic offset, which the
step does not touch. With the frontend schematic and a 3 mV source planted in series
with one pair gate (a check outside the benches), the drift was 0.8 to 1.4 mV before
the change and 0.08 to 0.47 mV after it.

The trim range is now about 21 to 23 mV either side at every corner, and the supply
current rose from 147 uA to 169 uA. The supply shift at code 0 rose to 0.79 mV at
slow_cold (it was 0.38 mV at worst), because the difference current grows about 2.5%
from 1.08 V to 1.32 V as the replica's drains follow the supply, slightly more than the
pair's gm does.

Note that adding devices ahead of the frontend in the netlist changes every mismatch
draw, so a sample number no longer names the same part after such a change.
