Crossing runs
=============

The three sign-off corners hold process, supply, temperature and threshold line together
(slow at 1.08 V, -20 C and 0.3 V, fast at 1.32 V, 105 C and 0.2 V). The specification's
ranges also allow the crossings below, so the block benches (``trim``, ``delay``,
``supply``, ``ripple`` and ``noise``) are run once at each of them on nominal devices.
These runs are outside CI and are repeated with::

    make crossings

which runs, for each case, ::

    signoff sim signoff/autotrim.toml trim delay supply ripple noise --corner CORNER --at SETTING --samples 0 -j 4

and then the passives cases described further down. Logs land in ``build/crossings/``.
The figures below come from the run of 2026-12-25 on the revision with the vcn
self-cascode and the replica DAC reference. The frontend is the extracted layout, and
the other blocks are schematics with estimated wire loads.

Results
-------

Residual is the trip point at the calibrated code against the line, and range is the trip
point at codes 0 and 63. Supply shift is the worst of the calibrated code and codes 0 and
63. Ripple margin is the least distance of ``out`` from half the local supply. Least
headroom is the smallest of the follower, tail and pair figures with the inputs 30 mV
either side of the line.

.. list-table::
   :header-rows: 1
   :widths: 18 20 9 13 12 9 9 9 9 11

   * - Case
     - ``--corner`` and ``--at``
     - Residual (mV)
     - Range (mV)
     - Delay rise / fall (ns)
     - Supply shift (mV)
     - Ripple margin (mV)
     - DC gain (dB)
     - Noise (uV)
     - Least headroom (mV)
   * - Slow process, hot
     - ``slow_cold``, ``temp=105``
     - 0.14
     - -25.2 / +24.6
     - 30.2 / 30.6
     - 0.43
     - 525
     - 58.3
     - 220
     - 233 (pair)
   * - Fast process, cold
     - ``fast_hot``, ``temp=-20``
     - -0.01
     - -20.9 / +20.1
     - 21.1 / 21.2
     - 0.51
     - 645
     - 64.0
     - 123
     - 289 (tail)
   * - Fast and hot at 1.08 V
     - ``fast_hot``, ``vdd=1.08``
     - -0.19
     - -22.5 / +21.3
     - 29.7 / 30.6
     - 0.18
     - 523
     - 59.6
     - 194
     - 296 (tail)
   * - Slow and cold at 1.32 V
     - ``slow_cold``, ``vdd=1.32``
     - 0.06
     - -23.8 / +22.9
     - 21.5 / 21.6
     - 0.78
     - 645
     - 62.8
     - 138
     - 383 (tail)
   * - Typical, line at 0.2 V
     - ``tt``, ``vthr=0.2``
     - 0.06
     - -23.0 / +22.2
     - 24.5 / 24.7
     - 0.51
     - 585
     - 62.2
     - 150
     - 299 (tail)
   * - Typical, line at 0.3 V
     - ``tt``, ``vthr=0.3``
     - 0.06
     - -22.4 / +21.7
     - 24.0 / 24.3
     - 0.51
     - 585
     - 62.0
     - 153
     - 351 (pair)
   * - Slow and cold, line at 0.2 V
     - ``slow_cold``, ``vthr=0.2``
     - 0.13
     - -23.7 / +23.0
     - 21.8 / 22.3
     - 0.80
     - 525
     - 60.9
     - 160
     - 259 (pair)
   * - Fast and hot, line at 0.3 V
     - ``fast_hot``, ``vthr=0.3``
     - -0.23
     - -22.1 / +20.8
     - 30.9 / 31.2
     - 0.18
     - 644
     - 62.7
     - 153
     - 390 (tail)

Every binding row of the specification and every own row that these benches feed was
met in every case. The stretch row for input noise (200 uV) was missed in the slow and
hot case (220 uV). It gates nothing, and the noise figure is an estimate from ``.noise``
in any event. The supply bench calibrates at the corner's supply and then sweeps 1.08 to
1.32 V itself, so at nominal devices its figure at slow_cold and 1.32 V equals the
slow_cold one (both end at code 32).

The first runs of this kind with the frontend extracted, on the revision before the vcn
self-cascode, missed the own row ``dc_gain`` in two cases: 53.8 dB in the slow and hot
case and 54.9 dB fast and hot at 1.08 V, against 55 dB. The noise estimate there was 312
and 280 uV. That is finding R14 of the design review, and the note on cascode bias
tracking gives the fix.

Passives against transistors
----------------------------

The DAC reference carries two rppd resistors, so the trim step follows the resistor
corner. The locked corners fix ``res`` and ``cap`` for each corner (worst case with
slow, best case with fast), and neither ``--at`` nor ``-D`` moves them. The script
``benches/crossing_passives.sh`` therefore has ``signoff sim`` write the ``trim``,
``supply`` and ``delay`` decks at the corner, changes the ``cornerRES`` and
``cornerCAP`` sections to the opposite extreme in each deck, reruns ngspice and reads
the result with ``benches/measure.py``. The IP contains no kit capacitor, so only the
resistor section moves a figure.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 14 14 12

   * - Case
     - Residual (mV)
     - Range (mV)
     - Delay rise / fall (ns)
     - Supply shift (mV)
     - Least headroom (mV)
   * - slow_cold with ``res_bcs`` and ``cap_bcs``
     - 0.12
     - -19.2 / +18.8
     - 21.7 / 22.3
     - 0.55
     - 174 (pair)
   * - fast_hot with ``res_wcs`` and ``cap_wcs``
     - -0.22
     - -27.1 / +25.5
     - 30.9 / 31.1
     - 0.38
     - 303 (tail)

The lower resistor of the best-case section gives a smaller step, so the range at
slow_cold drops from about 23 mV to 19 mV either side. That is the smallest range of all
the runs, still 3.8 mV beyond the 15 mV row on nominal devices.
