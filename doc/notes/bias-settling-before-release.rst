Calibration started before the DAC reference had settled
========================================================

The first channel bench released reset 1.5 us after the supply ramp. The DAC's
reference node carries about 1,100 um2 of unit-sink gates, and the 1 uA copy from the
bias mirror needs 5.5 to 7.4 us to bring it within 1% of its final value (slow_cold to
fast_hot). A search that starts earlier decides its upper bits with too little trim
current. For example, a fast_hot part with 10.8 mV of offset kept bit 4 on a unit that
was still 13% short, ended at code 48 instead of 46 and tripped 2.13 mV high.

The channel bench now holds `rst_n` low until 8 us, which is 7.5 us after the supply
ramp ends, and the port table asks the same of the tile. A start-up boost on the
reference would shorten this and is left for a later revision.

This hold is gone. A later revision made the ``idac`` line settle within about 1 us of the
supply ramp, and the channel bench releases reset at the ramp end (see the note on the DAC
reference at the ramp end).
