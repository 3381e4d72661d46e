Crossing runs
=============

The three sign-off corners hold process, supply, temperature and threshold line together
(slow at 1.08 V, -20 C and 0.3 V, fast at 1.32 V, 105 C and 0.2 V). The specification's
ranges also allow the crossings below, so the block benches (``trim``, ``delay``,
``supply``, ``ripple`` and ``noise``) are run once at each of them on nominal devices.
These runs are outside CI and are repeated with::

    make crossings

which runs, for each case, ::

    signoff sim signoff/autotrim.toml trim delay supply ripple noise --corner CORNER --at SETTING --samples 0 -j 2

and then the passives and process skew cases described further down. Logs land in
``build/crossings/``.

Every case below comes from the run of 2026-12-26 on revision 9912554, with every
analog block extracted (the 96 um masters, the compact DAC, the noise in volts from
1 Hz). The first four cases ran under ``make crossings`` itself, one after the other, and
the rest four at a time with the same commands. The passives and skew cases then ran
through two scripts that ``benches/crossing_sections.sh`` has since replaced. Rerun through
it, the slow_cold passives case and both fast_hot skews printed the same figures. Delay is the worst of the steps from 30 mV and from
the input range's far end.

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
     - 0.15
     - -25.0 / +24.4
     - 28.1 / 26.9
     - 0.40
     - 525
     - 58.1
     - 52.3
     - 242 (pair)
   * - Fast process, cold
     - ``fast_hot``, ``temp=-20``
     - -0.01
     - -20.7 / +19.9
     - 17.1 / 17.6
     - 0.50
     - 645
     - 63.7
     - 33.9
     - 313 (tail)
   * - Fast and hot at 1.08 V
     - ``fast_hot``, ``vdd=1.08``
     - -0.17
     - -22.2 / +21.1
     - 25.1 / 30.1
     - 0.17
     - 523
     - 59.5
     - 47.1
     - 330 (tail)
   * - Slow and cold at 1.32 V
     - ``slow_cold``, ``vdd=1.32``
     - 0.05
     - -23.6 / +22.8
     - 17.8 / 18.0
     - 0.75
     - 645
     - 62.5
     - 37.2
     - 407 (pair)
   * - Typical, line at 0.2 V
     - ``tt``, ``vthr=0.2``
     - 0.06
     - -22.8 / +22.0
     - 20.1 / 21.6
     - 0.50
     - 585
     - 62.0
     - 40.2
     - 327 (tail)
   * - Typical, line at 0.3 V
     - ``tt``, ``vthr=0.3``
     - 0.06
     - -22.2 / +21.5
     - 20.9 / 20.6
     - 0.49
     - 585
     - 61.8
     - 40.6
     - 357 (pair)
   * - Slow and cold, line at 0.2 V
     - ``slow_cold``, ``vthr=0.2``
     - 0.13
     - -23.5 / +22.8
     - 17.9 / 18.8
     - 0.78
     - 525
     - 60.7
     - 39.5
     - 264 (pair)
   * - Fast and hot, line at 0.3 V
     - ``fast_hot``, ``vthr=0.3``
     - -0.22
     - -21.9 / +20.7
     - 30.4 / 26.9
     - 0.17
     - 644
     - 62.6
     - 43.6
     - 423 (tail)

Every binding row of the specification and every own row that these benches feed was
met in every case, and so was the stretch row for input noise (at most 52 uV, slow and
hot). The supply bench calibrates at the corner's supply and then sweeps 1.08 to 1.32 V
itself, so at nominal devices its figure at slow_cold and 1.32 V equals the slow_cold one
(both end at code 32). The slowest step is the rising one from 0.2 V at fast_hot with the
line at 0.3 V (30.4 ns).

The run of 2026-12-25, on the revision before the four-unit follower sources and the
far-end steps, printed the noise in the old unit (123 to 220 uV) and missed the stretch
row in the slow and hot case. Read in volts, that run's figures are about a quarter as
large.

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
``benches/crossing_sections.sh`` therefore has ``signoff sim`` write the ``trim``,
``supply`` and ``delay`` decks at the corner, copies each run folder, changes the
``cornerRES`` and ``cornerCAP`` sections to the opposite extreme, reruns ngspice and reads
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
     - -19.1 / +18.7
     - 18.1 / 19.0
     - 0.53
     - 179 (pair)
   * - fast_hot with ``res_wcs`` and ``cap_wcs``
     - -0.21
     - -26.8 / +25.3
     - 25.7 / 30.1
     - 0.38
     - 336 (tail)

The lower resistor of the best-case section gives a smaller step, so the range at
slow_cold drops from about 23 mV to 19 mV either side. That is the smallest range of all
the runs, still 3.7 mV beyond the 15 mV row on nominal devices.

Process skews
-------------

The locked corners hold only tt, ss and ff, and ``--at`` does not set the process, so
the fast NMOS with slow PMOS (fs) and slow NMOS with fast PMOS (sf) skews need decks of
their own. The same script, ``benches/crossing_sections.sh``, has ``signoff sim`` write every
block bench's deck at ``slow_cold`` (1.08 V, -20 C, line at 0.3 V) or ``fast_hot``
(1.32 V, 105 C, line at 0.2 V), copies each run folder, changes the ``cornerMOSlv`` and
``cornerMOShv`` sections to ``mos_fs`` or ``mos_sf``, reruns ngspice and reads the result
with ``benches/measure.py``. The resistor and capacitor sections stay those of the
corner. The fs case at 1.08 V and -20 C is also run with the bench current 15% high
(``--at bench_bias=19.55u``), where the pair has least room. For example::

    benches/crossing_sections.sh slow_cold build/crossings/slow_cold-mos_fs-bench_bias_19_55u \
        "trim delay supply ripple noise" mos_fs bench_bias=19.55u

Delay is the worst of the steps from 30 mV and from the input range's far end. Least
headroom is as above, and the pair's own figure is given beside it because the skews were
added for it. Every figure is from the extracted channel.

.. list-table::
   :header-rows: 1
   :widths: 18 20 8 12 11 8 8 8 8 11 8

   * - Case
     - Corner and MOS section
     - Residual (mV)
     - Range (mV)
     - Delay rise / fall (ns)
     - Supply shift (mV)
     - Ripple margin (mV)
     - DC gain (dB)
     - Noise (uV)
     - Least headroom (mV)
     - Pair headroom (mV)
   * - Fast NMOS, slow PMOS, cold at 1.08 V
     - ``slow_cold``, ``mos_fs``
     - 0.11
     - -23.1 / +22.5
     - 17.5 / 17.5
     - 0.72
     - 525
     - 60.6
     - 39.5
     - 162 (pair)
     - 162
   * - The same, bench current 15% high
     - ``slow_cold``, ``mos_fs``, ``bench_bias=19.55u``
     - 0.13
     - -26.2 / +25.5
     - 15.8 / 16.1
     - 0.87
     - 525
     - 60.2
     - 40.4
     - 154 (pair)
     - 154
   * - Slow NMOS, fast PMOS, cold at 1.08 V
     - ``slow_cold``, ``mos_sf``
     - 0.08
     - -23.2 / +22.5
     - 17.0 / 18.2
     - 0.72
     - 525
     - 60.6
     - 39.1
     - 285 (pair)
     - 285
   * - Fast NMOS, slow PMOS, hot at 1.32 V
     - ``fast_hot``, ``mos_fs``
     - -0.12
     - -22.1 / +21.1
     - 27.2 / 30.7
     - 0.17
     - 644
     - 62.3
     - 45.2
     - 380 (tail)
     - 546
   * - Slow NMOS, fast PMOS, hot at 1.32 V
     - ``fast_hot``, ``mos_sf``
     - -0.05
     - -22.0 / +21.1
     - 26.1 / 31.6
     - 0.19
     - 645
     - 62.6
     - 43.9
     - 304 (tail)
     - 673

Every binding row and every own row that these benches feed was met in every skew case.
The pair keeps 154 mV in the tightest case (fs at 1.08 V and -20 C with 19.55 uA), where
it had 137.9 mV on the schematic before the masters were widened (see "Frontend pair
headroom with fast NMOS and slow PMOS"). The sf skew leaves the pair 285 mV at the cold end,
because there the slow pair's higher Vgs pulls the tail down while the fast masters take
less Vsg. At the hot end the tail is tightest, as at fast_hot, and the slowest step is the
falling one from the far end with sf (31.6 ns). The noise is the input-referred estimate
from 1 Hz in volts.
