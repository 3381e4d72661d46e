Crossing runs
=============

The three sign-off corners hold process, supply and temperature together (slow at 1.08 V
and -20 C, fast at 1.32 V and 105 C). The specification's ranges also allow the crossings
below, so each block's shortest benches (``trim``, ``delay``, ``supply`` and ``ripple``)
were run once at each of them on nominal devices (``--samples 0``). These runs are outside
CI. Every figure comes from the schematic with estimated wire loads, on the revision whose
DAC reference settles within about 1 us of the supply ramp. Runs dated 2026-12-25.

Each case was made by::

    signoff sim signoff/autotrim.toml trim delay supply ripple --corner CORNER --at SETTING --samples 0 -j 4

Results
-------

Residual is the trip point at the calibrated code against the line, and range is the trip
point at codes 0 and 63. Headroom is the least of the follower, tail and pair figures with
the inputs 30 mV either side of the line. Supply shift is the worst of the calibrated code
and codes 0 and 63. Ripple margin is the least distance of ``out`` from half the local
supply.

.. list-table::
   :header-rows: 1
   :widths: 22 22 10 16 14 12 12 10

   * - Case
     - ``--corner`` and ``--at``
     - Residual (mV)
     - Range (mV)
     - Delay rise / fall (ns)
     - Supply shift (mV)
     - Ripple margin (mV)
     - Least headroom (mV)
   * - Slow process, hot
     - ``slow_cold``, ``temp=105``
     - 0.00
     - -27.1 / +26.1
     - 23.1 / 21.6
     - 0.38
     - 524
     - 233 (pair)
   * - Fast process, cold
     - ``fast_hot``, ``temp=-20``
     - -0.14
     - -19.5 / +18.4
     - 15.9 / 14.9
     - 0.29
     - 645
     - 289 (tail)
   * - Fast and hot at 1.08 V
     - ``fast_hot``, ``vdd=1.08``
     - -0.29
     - -28.2 / +26.4
     - 22.4 / 21.3
     - 0.37
     - 521
     - 296 (tail)
   * - Slow and cold at 1.32 V
     - ``slow_cold``, ``vdd=1.32``
     - -0.10
     - -18.8 / +17.9
     - 16.1 / 15.2
     - 0.31
     - 645
     - 383 (tail)

Every row of the specification and every own row that these benches feed was met in
these cases. The supply bench calibrates at the corner's supply and then sweeps 1.08 to
1.32 V itself, so at nominal devices its figure at 1.08 V equals the fast_hot one (both
end at code 32).

Passives against transistors
----------------------------

Neither ``--at`` nor ``-D`` can move the resistor and capacitor corners. ``--at`` sets
only the supply, the temperature and ``.param`` values, ``-D`` sets entries of
``[vars]``, and ``res`` and ``cap`` are fixed per corner in the locked limits. The case
would show nothing on this netlist in any event. The IP contains no kit resistor or
capacitor (only MOS devices, the bench's own sources and plain wire-estimate capacitors),
so the ``cornerRES`` and ``cornerCAP`` sections that a run loads bind to no device and a
run with them swapped gives the same figures. What the case is meant to catch, a wire
load against a fast or slow device, can only be shown after extraction, where the wire
capacitance comes from the drawn layout.
