Bench current arrival
=====================

The search reads its first decision about 1.3 us after ``rst_n`` is released: eight
cycles of wait, five cycles for the MSB trial, and the two-flop synchroniser. Every
current in the channel, the DAC reference included, comes from the 17 uA that the bench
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
corner, with every analog block extracted. The bench's plant follows the bench current,
so it comes up with it and plants 12 mV once the current is there. A run passes when the
search ends at the code that an early current gives and the ramps of ``sense`` trip
within 2 mV. ::

    signoff sim signoff/autotrim.toml large_offset --corner tt,slow_cold,fast_hot --samples 0 -j 7 \
        --at bias_late=0.9u,1.0u,1.1u --at offset_sign=-1,1

and the same with ``bias_late=1.2u,1.3u,1.5u``. These runs were made on 2026-12-26 on
revision 01e80fb, nominal devices, transistors with the logic cosimulated. Each cell gives
the final codes for the negative and the positive plant, or the plant whose search went
wrong.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 16 16

   * - Corner
     - 0.9 us
     - 1.0 us
     - 1.1 us
     - 1.2 us
     - 1.3 us
     - 1.5 us
   * - tt
     - 49, 14
     - 49, 14
     - 49, 14
     - 49, 14
     - positive fails
     - positive fails
   * - slow_cold
     - 49, 15
     - 49, 15
     - 49, 15
     - negative fails
     - positive fails
     - positive fails
   * - fast_hot
     - 50, 15
     - 50, 15
     - 50, 15
     - 50, 15
     - negative fails
     - positive fails

At each corner every passing run ended at the same code with the same trip errors to the
five digits printed, whatever the arrival, and the worst trip error was 0.72 mV
(slow_cold, positive plant). In every failing run the bench current was still rising when
the MSB decision was read. With the positive plant the MSB trial was kept, every later
trial was rejected, and the search ended at code 32. With the negative plant the MSB trial
was rejected and every later one kept, ending at code 31. Either way the trip point lay
about 12 mV from the line, and the ramps of ``sense`` never crossed. Which sign fails
near the boundary depends on where the current's ramp stands at the decision's clock edge,
so the failures are not monotonic in the arrival (slow_cold fails the negative plant at
1.2 us and passes it at 1.3 us).

The latest arrival that every corner survives is 1.1 us, and slow_cold fails at 1.2 us.
The stated 0.8 us leaves three clock cycles of margin. The ``large_offset`` bench brings
its bench current up to reach its value exactly 0.8 us after release, so its rows
(``large_offset_function`` and ``large_offset_plant``) hold the statement at every corner
in every CI run.

An earlier sweep on revision b10b40b, with 64 um masters, the first DAC drawing and a plant
of fixed current set for each corner (4.7, 5.4 and 3.9 uA, which did not follow the bench
current), passed up to 1.2 us at every corner and failed at 1.3 us at slow_cold and at
1.5 us at tt.

A bias-ready input that holds the search until the current is present would remove the
limit. It is not built.
