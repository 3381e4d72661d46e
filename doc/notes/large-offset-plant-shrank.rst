Large-offset plant shrank with the follower current
===================================================

The large-offset bench plants its offset as a bench current into one follower's source
(fp or fn), which raises that follower's Vsg as a threshold shift would. The current was
a fixed 2.8 uA, sized when each follower source had two bias units. When the sources went
to four units for the far-end delay, the same current became a smaller share of the
follower's bias, and the plant fell to 6.6 mV at slow_cold, 7.5 mV at tt and 8.9 mV at
fast_hot. The bench printed this as ``planted_mv``, but no row read it, so the channel
runs went on passing while the search covered about 13 codes either side instead of 17.

A fixed current cannot plant the same voltage at every corner in any case. The follower
runs in weak inversion, so the Vsg step is about n kT/q times the log of the current
ratio, and both the slope and the follower's bias move with corner and temperature.

Fix
---

The plant current now comes from a follower replica on the bench. Two copies of one
follower with its four-unit source sit on the bench current and the threshold line, and
a behavioural source holds the second copy's source 12 mV above the first's. The current
that this source supplies is exactly what a follower needs to carry at 12 mV more Vsg,
and a current-controlled source copies it into fp or fn. It follows corner, temperature,
supply and the bench current's arrival, and it is zero while the bench current is.

An operating point of the schematic channel with both inputs on the line gives 12.0 mV at
every corner, with 3.9 to 5.3 uA of plant current at 17 uA of bench current. The own row
``large_offset_plant``
holds the bench's ``plant_mv`` between 11 and 14 mV for both signs at every corner.
``plant_mv`` is the planted offset in the direction that the deck's ``plant_sign`` asks
for, so a plant of the right size on the wrong side fails the row as well.

With every block extracted and the logic cosimulated (revision 80e09b4, ``signoff sim
signoff/autotrim.toml large_offset --corner tt,slow_cold,fast_hot --samples 0``), the
bench planted 12.00 mV of either sign at tt, slow_cold and fast_hot. The search ended at
codes 14 and 49 at tt, 15 and 49 at slow_cold and 15 and 50 at fast_hot, about 17 codes
either side of mid-scale, and every trip error stayed within 0.72 mV. The fixed plant had
ended at codes 21 and 43 at tt, 22 and 41 at slow_cold and 19 and 46 at fast_hot.
