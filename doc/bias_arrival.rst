Bench current arrival
=====================

The search reads its first decision about 1.3 us after ``rst_n`` is released: eight
cycles of wait, five cycles for the MSB trial, and the two-flop synchroniser. Every
current in the channel, the DAC reference included, comes from the 17 uA that the tile
sinks from ``ibias``, so the bench current must have reached its value, and the frontend
and the DAC reference must have followed it, before that decision. A chip's bias
generator may well start after its power-on reset, so the port table states how late the
current may come.

``ibias`` must reach its value no later than 0.8 us after ``rst_n`` rises. An earlier
current, for example one that comes up with the supply, is always fine.

The sweep
---------

The ``large_offset`` bench was run with the bench current rising over 0.5 us and reaching
17 uA at ``bias_late`` after reset release (the deck parameter of
``benches/common/channel_tran.spice``), for both signs of the planted offset, at every
corner, with every analog block extracted. A run passes when the search ends at the code
that an early current gives and the ramps of ``sense`` trip within 2 mV. ::

    signoff sim signoff/autotrim.toml large_offset --corner CORNER --samples 0 -j 2 \
        --at bias_late=0.9u,1.1u,1.3u --at offset_sign=-1,1 --at plant_current=CURRENT

These runs were made on 2026-12-26 on revision b10b40b, whose large-offset bench planted
its offset as a fixed current into one follower's source. The current was set for each
corner to plant about 12 mV (4.7 uA at tt, 5.4 uA at slow_cold and 3.9 uA at fast_hot,
which planted 12.1 to 12.2 mV). Nominal devices, transistors with the logic cosimulated.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 16 16 18

   * - Corner
     - 0.9 us
     - 1.1 us
     - 1.2 us
     - 1.3 us
     - 1.5 us
   * - tt
     - codes 49, 14
     - codes 49, 14
     -
     - codes 49, 14
     - code 32 for +12 mV
   * - slow_cold
     - codes 49, 14
     - codes 49, 14
     - codes 49, 14
     - code 32 for +12 mV
     -
   * - fast_hot
     - codes 50, 15
     - codes 50, 15
     -
     - codes 50, 15
     - codes 50, 15

Codes are given for the negative and the positive plant. At each corner every passing
run ended at the same code with the same trip errors to the five digits printed, whatever
the arrival, and the worst trip error was 0.78 mV (fast_hot, positive plant). In both failing
runs the MSB trial was kept because ``out`` was still high when it was read, every later
trial was rejected, and the search ended at code 32, about 12 mV from the line, so the
ramps of ``sense`` never crossed.

The latest arrival that every corner survives is 1.2 us, and slow_cold fails at 1.3 us.
The stated 0.8 us leaves four clock cycles of margin. The ``large_offset`` bench now
brings its bench current up to reach its value exactly 0.8 us after release, so its rows
(``large_offset_function`` and ``large_offset_plant``) hold the statement at every corner
in every CI run.

A bias-ready input that holds the search until the current is present would remove the
limit. It is not built.
