Model of the trip point and its records
=======================================

The model in ``model/autotrim_model.py`` gives the trip point of the channel at each trim
code from a handful of block figures. At the trip point the two masters carry the same
current, so both sit at one level, and the pair's differential current then balances the
DAC's::

    trip(k) = V_os,sys + V_pair^-1( dI_dac(k) ) / A_follower

    dI_dac(k) = sum over groups b of I_b * (+1 if bit b is set, else -1) - I_fixed - cal * I_centring

``V_pair^-1`` inverts the pair's large-signal transfer (I(M2) - I(M3) against the gate
difference fp - fn). The trim range is about 22 mV either side and the pair runs near weak
inversion, so its gm at the ends of the range is about 8% below that at the centre. A
small-signal gm would put code 0 out by about 0.65 mV at tt, beyond the 0.4 mV that the
model must meet. Code 0 steers every group to
``trim_p`` and gives the lowest threshold. During calibration the centring unit also goes to
``trim_p``, so the search runs half a step low and the result lands within half a step
either side of the line.

Parameters
----------

Every parameter comes from a block simulation at the corner the model is asked about. The
blocks are simulated through the corner's header and netlist, so under ``signoff`` every
analog block is extracted from its layout, and the kit cells are the kit's schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block deck
     - How it is read
   * - ``I_b``, ``I_fixed``, ``I_centring``
     - bias_mirror feeding trim_dac, ``trim_p`` and ``trim_n`` held at the masters' level
     - one operating point per group with only its bit set, and one with ``cal`` high
   * - ``V_os,sys``, masters' level
     - bias_mirror, input_mux, frontend and the output inverter, equal ideal loads of half the DAC's total on each master
     - the sense sweep of ``benches/common/trip.ngs``, then the masters at the trip point
   * - pair transfer, ``A_follower``
     - the same frontend with ``trim_p`` and ``trim_n`` held at the masters' level
     - a sense sweep of 40 mV either side of the line. The held sources' difference current is the pair's, because the masters carry equal currents. ``A_follower`` is the slope of fp - fn within 2 mV of the line
   * - input-referred noise
     - frontend with trim_dac at code 32, at its trip point
     - ``.noise`` at the gain node from 1 Hz to 10 GHz, ``onoise_total`` (rms volts) over the DC gain, an estimate read as on the noise bench

The DAC is first measured at 0.5 V below the supply, the loads of the frontend deck are set
from that, and the DAC is measured again at the masters' level that the frontend deck found.
The supply sensitivity repeats all of this at 1.08 and 1.32 V and keeps the code that the
search found at the corner's own supply.

The model benches
-----------------

Two benches run ``model/bench.py``. ``model_blocks`` characterises the blocks at the corner
and at both supply ends and prints the model's own figures, together with the drawn arrays'
figures under a threshold gradient (below). ``model`` characterises the blocks at the
corner's supply, runs the whole channel with nominal devices at every code in normal mode
(the trim bench's netlist), and prints the worst ``|model - transistors|`` as
``model.threshold_error_mv``. It also writes ``trip_points.csv`` (code, transistor, model
and model in calibration mode, in mV) for the datasheet's plot. The channel run sets each
code with ``alter`` and starts its sweep 0.15 mV either side of the trip point that the
last two codes point to, so it needs one short sweep per code. The planted DAC fault that
the model judges lands on the short bench only.

The figures below come from ``signoff run signoff/autotrim.toml`` on revision 6ac3769
(2026-12-26, six cores), with every analog block extracted, the 96 um masters and the
compact DAC. Every figure except ``threshold_error_mv`` comes from the model. The noise is
the model's estimate from 1 Hz with ``onoise_total`` read in volts. Before revision 85045fa
the model printed 152 to 187 uV here, from 1 kHz and with the square root of a total that
was already in volts taken once more.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Model against transistors, worst code (mV)
     - 0.010
     - 0.030
     - 0.021
   * - Mean step (mV)
     - 0.702
     - 0.715
     - 0.690
   * - Largest step (mV)
     - 0.743
     - 0.771
     - 0.716
   * - Worst DNL (steps)
     - +0.057
     - +0.078
     - +0.038
   * - Range, code 0 / code 63 (mV)
     - -22.50 / +21.75
     - -22.85 / +22.22
     - -22.40 / +21.10
   * - Residual after the search, nominal devices (mV)
     - +0.058
     - +0.137
     - -0.240
   * - Supply shift, 1.08 to 1.32 V, worst of the found code, 0 and 63 (mV)
     - 0.48
     - 0.73
     - 0.17
   * - Input-referred noise, 1 Hz to 10 GHz, estimate (uV)
     - 40.8
     - 40.8
     - 43.9
   * - DAC unit gm/Id (1/V)
     - 8.9
     - 9.5
     - 7.9
   * - Step change under 60 mV/mm, drawn DAC, x / y / bowl (steps)
     - 2.0e-5 / 0 / -0.025
     - 3.0e-5 / 0 / -0.027
     - 1.0e-5 / 0 / -0.022
   * - Step change under 60 mV/mm, units placed group by group, x / y / bowl (steps)
     - 0.140 / 0.073 / -0.056
     - 0.149 / 0.078 / -0.059
     - 0.125 / 0.065 / -0.050
   * - Replica pair offset under 60 mV/mm, drawn / side by side in x (uV)
     - 0 / -711
     - 0 / -711
     - 0 / -711

The group-by-group figure in y fell from about 0.29 to 0.07 step when the DAC was redrawn
compact, because its nine rows now span 14 um instead of 55 um. In x the same sites still
miss 0.1 step at every corner.

The former single bench took 173 to 199 s at each corner on schematic blocks, of which
its channel run at 2.5 s per code took about 160 s. Its channel deck, rerun on the extracted
netlist of tt, took 302 s where the ``model`` bench took 87 s on revision b55603c.

The own row ``model_dnl`` holds the model's worst DNL within half a step, because a missing
or doubled step at the code the search ends on doubles the residual. The planted fault
``dac_group_unit_short`` builds every DAC group one unit short, in the netlist and the
array alike. On schematic blocks the model then gave a worst DNL of +4.38 steps at tt and
+4.42 at fast_hot, and it still agreed with the transistors to 0.009 and 0.021 mV.

Matching of the drawn arrays
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A capacitance-only extraction moves no DC figure, so the layout's matching is judged here.
``layout/trim_dac.py`` gives the gate centre of every unit sink (``placement()``) and
``layout/bias_mirror.py`` every finger of the replica pair (``replica_fingers()``). Under a
linear threshold gradient ``g`` along x or y, a unit's threshold moves by ``g`` times its
coordinate. A linear gradient cancels for every group whose units share the array's
centroid, so the DAC is also put under a bowl about the centre of the placed sites' bounding
box (dummies included)::

    dVt = g * r^2 / (2 * R)

where ``r`` is the unit's distance from that centre and ``R`` the farthest site's. The bowl's
slope reaches ``g`` at the farthest site and is gentler everywhere inside, so it is nowhere
steeper than the linear case. It weighs each group by the spread of its units about the
centre instead of their centroid. Against the reference diode's mean, a unit's current moves by

    dI / I = -(gm / Id) * (dVt - mean of dVt over the 32 reference units)

and each group takes its units' mean, with ``gm/Id`` of the units read from the reference
line's move under 2% more current (``model/blocks.py``). The bench prints the largest
change of any step under the gradient (``gradient_dnl_steps`` in x, y and the bowl, own row
``gradient_dnl`` within 0.1 step on all three), and the same for the same sites filled group
by group in rows (``group_order_dnl_steps``). The replica pair's offset is the mean threshold of XMA's
fingers less XMB's, printed for the drawn fingers and for the same sites with XMA on one
side. The 60 mV/mm gradient was chosen so that the group-by-group array misses 0.1 step
at every corner, which shows that the row can fail.
The drawn DAC's groups are each centred on the array, so under the linear gradients only
the second-order spread of the lone units remains. The bowl does see the drawn array. Bits 0
and 1 sit at the centre, while the reference units lie about 46 um out (rms), so the two
small groups see about 0.65 mV less threshold than the reference and the bowl moves a step by
0.022 to 0.027 step. The group-by-group array moves by only 0.05 to 0.06 step under the
bowl, so its figure in x remains the one that shows the row can fail.

Curves for the logic testbench
------------------------------

``make model-curves`` (part of ``make all``) writes ``build/model/trip_<corner>.txt`` for tt,
slow_cold and fast_hot from the schematic blocks, with headers built from the
specification's corners. The first line is a comment, then one line per code gives the
code and the trip point minus the line in microvolts, first in calibration mode and then in
normal mode. The three corners take about 12 s.

Records
-------

These runs use the model with schematic blocks, characterised at each corner by the
commands below. They are too long or too wide for CI. Every record was run again on
2026-12-26 on the frontend with 96 um masters, and none failed.

Residual after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-residual`` draws 10,000 parts per corner with seed 20261225 and writes
``build/model/records/residual_<corner>.csv`` for the datasheet's histogram. Each part gets
three kinds of error.

- An input offset before trim, normal with the sample deviation of the trim bench's
  ``offset_before_mv`` over its 20 samples in the CI run of revision 647fa60 (2026-12-25, frontend extracted): 0.829, 0.836
  and 0.827 mV at tt, slow_cold and fast_hot. Twenty samples leave that sigma uncertain by
  about 16%.
- DAC unit mismatch. The kit's mismatch figures for sg13_lv_nmos (3.9 mV um on the
  threshold, 0.5% um on the current factor) with the unit's simulated gm/Id give the
  sigma of one unit, and a group of n units gets sigma over the square root of n.
- Decision noise on each of the six decisions, normal with the model's ``.noise`` estimate
  from 1 Hz to 10 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit sigma
     - Decision noise
     - Mean
     - Sigma
     - Worst
     - Beyond 1 mV
     - Beyond 2 mV
   * - tt
     - 1.70%
     - 44 uV
     - -0.002 mV
     - 0.207 mV
     - -0.575 mV
     - 0
     - 0
   * - slow_cold
     - 1.78%
     - 44 uV
     - -0.003 mV
     - 0.209 mV
     - -0.659 mV
     - 0
     - 0
   * - fast_hot
     - 1.52%
     - 47 uV
     - -0.000 mV
     - 0.203 mV
     - -0.561 mV
     - 0
     - 0

These figures come from ``make plots`` on revision 6ac3769 (2026-12-26), whose masters
and copies are 96 um wide, which lowered their flicker noise. The first record with the
corrected noise (revision 4f049ba, 64 um masters) had a decision noise of 46, 45 and 50 uV
and a worst part at -0.663 mV. The record of 2026-12-25 had a decision noise of 171, 186 and 172 uV, a sigma of
0.265, 0.276 and 0.262 mV and a worst part at -1.201 mV (slow_cold, the only one of 30,000
beyond 1 mV). Its noise was wrong in two ways. The model read ``onoise_total`` as square volts
and took its square root, although ngspice gives it in rms volts, which made the noise four
to five times too large, and its band started at 1 kHz, which left out the flicker noise. The
noise from 1 Hz in volts is about a quarter of the old figure, and the residual's sigma
fell by a fifth.

For comparison, the trim bench's residual over its 20 samples (transistors, no noise) has
a sigma of 0.22, 0.23 and 0.21 mV at the three corners.

Trim DNL over unit mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model_dnl`` row runs on nominal devices, so it holds only the systematic DNL.
``make model-dnl-mismatch`` draws 2,000 DACs per corner with seed 20261225, each group,
the fixed and the centring unit with its units' mismatch as in the residual record, and
finds the DNL of every step from the model's trip points. For each step it writes the
nominal DNL, the mean and sigma over the draws and the three-sigma DNL (the mean plus three
sigma, away from zero on the mean's side) to ``build/model/records/dnl_mismatch_<corner>.csv``.

The worst step is the middle one (code 31 to 32) at every corner. There the MSB group's 32
units are set against the 31 units of the smaller groups, so its sigma is about the square
root of 63 times the unit's sigma, in steps. The figures come from revision 373d770
(2026-12-26), which took 27 s for the three corners, and a rerun on revision 9912554 with
the wider masters gave the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit sigma
     - Nominal worst DNL
     - Middle step, mean / sigma
     - Middle step, three sigma
     - Worst single draw
     - Draws beyond 0.5 step
   * - tt
     - 1.70%
     - +0.057
     - -0.025 / 0.128
     - -0.408
     - -0.504
     - 1 of 2,000
   * - slow_cold
     - 1.78%
     - +0.078
     - -0.034 / 0.133
     - -0.432
     - -0.532
     - 2 of 2,000
   * - fast_hot
     - 1.52%
     - +0.038
     - -0.016 / 0.115
     - -0.362
     - -0.450
     - 0

DNL is in mean steps. The steps at codes 15 to 16 and 47 to 48 come next, with three-sigma
values of -0.29, -0.31 and -0.26 step at tt, slow_cold and fast_hot for 15 to 16. A part at
three sigma keeps within the 0.5 step that the ``model_dnl`` row holds on nominal devices,
by about 0.07 step at slow_cold. The residual record already carries this mismatch, so the
residual figures above include it.

Drift over temperature
~~~~~~~~~~~~~~~~~~~~~~

``make model-drift`` characterises the blocks at -20 C and 105 C at each corner, calibrates
at one end and finds the trip point at the other with the same code. It takes the input
offset as independent of temperature, which holds for threshold mismatch but not for the
part of the offset that comes from current mismatch in the mirrors. Offsets from -3 to +3
sigma were run in 13 steps, and ``build/model/records/drift_<corner>.csv`` lists each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift, no offset
     - Worst drift, offsets within 3 sigma
   * - tt
     - 0.07 mV
     - -0.33 mV (2.5 mV offset, calibrated cold)
   * - slow_cold
     - 0.011 mV
     - -0.30 mV (2.5 mV offset, calibrated cold)
   * - fast_hot
     - 0.23 mV
     - -0.44 mV (2.5 mV offset, calibrated cold)

These figures come from revision 9912554 (2026-12-26, 30 s), with the 96 um masters. The
trim bench's drift row on transistors, 20 samples, reached -0.36 mV at worst in the CI run
of revision 6ac3769.

Heating with background slots
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift record keeps the code that the search found at one end. With background
recalibration the logic re-trims the part in slots while it runs, and ``make
model-heating`` shows what that buys on a die that heats while the part is in use. A part
with 12 mV of offset, of either sign, is calibrated at -20 C, and the die then heats
linearly to 105 C in 10 ms. The offset is a constant input offset in the model, which
stands for a threshold shift that does not change with temperature. The search ends at
time zero, and a slot follows every 2^13 clock cycles (k = 9, 819.2 us at 10 MHz), twelve
in all. Process and supply are the corner's own, and only the temperature ramps.

A slot makes one decision on the calibration-mode trip points (centring unit on) at the
temperature of its moment, as the search does. The up test keeps c + 1 when the trip
point there, plus one draw of decision noise, lies more than the dead band below the
line. The down test drops to c - 1 when the trip point at c lies more than the dead band
above the line. Up and down tests alternate, the first slot after the search being an up
test, and the code stays at 63 on an up test and at 0 on a down test. The dead band comes
from the start code, which drives the gain node to the side on which the test keeps the
code, so the test wait must resolve the overdrive from a rail. The model takes it as
0.1 mV (``SLOT_DEAD_BAND``). The delay sweep of the channel at fast_hot
(``doc/slot_waits.rst``) gives 331 ns from a rail at 0.1 mV, its smallest overdrive,
against the 595 ns that the test wait leaves, so the true band is smaller. Note that at code 62 the up test's start code saturates at 63, which is the
test code itself, and the model applies the same dead band there.

The blocks are characterised at -20, 22, 64 and 105 C at each corner, and the trip points
in both modes and the decision noise are interpolated linearly in temperature between
those four. The kinks at 22 and 64 C in the fast_hot curves come from that interpolation.
Every case starts a generator of its own from seed 20261225, so the six cases see the
same draws, six for the search and one for each slot. The record writes ``build/model/records/heating_<corner>.csv`` (trip
error against time every 10 us, with and without slots, with the code and temperature)
and ``heating_summary.txt``, and draws ``doc/plots/model_heating.png``.

.. figure:: plots/model_heating.png

   Trip error against time on a die heating from -20 C to 105 C in 10 ms, for a part of
   +12 mV and -12 mV offset calibrated cold, with slots at k = 9 and without. Model,
   schematic blocks.

The figures below come from the model on schematic blocks, revision dc3f4b7
(2026-12-26), which took about 95 s on one core for the three corners. The worst error is taken
over the last millisecond (96 to 105 C).

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset
     - Worst error, no slots
     - Worst error, slots
     - Code, start to end
     - Code changes
   * - tt
     - +12 mV
     - -1.202 mV
     - -0.462 mV
     - 14 to 15
     - 1
   * - tt
     - -12 mV
     - +1.115 mV
     - +0.379 mV
     - 50 to 49
     - 1
   * - slow_cold
     - +12 mV
     - -1.019 mV
     - -0.235 mV
     - 15 to 16
     - 1
   * - slow_cold
     - -12 mV
     - +1.277 mV
     - +0.476 mV
     - 49 to 47
     - 2
   * - fast_hot
     - +12 mV
     - -1.245 mV
     - -0.552 mV
     - 13 to 14
     - 1
   * - fast_hot
     - -12 mV
     - +0.726 mV
     - +0.037 mV
     - 51 to 50
     - 1

Without slots the part drifts by 1.0 to 1.3 mV, because the step grows with temperature
and the code found cold sits 17 to 19 codes from the middle. The -12 mV part at fast_hot
drifts only 0.75 mV, because the systematic drift of about -0.2 mV there works against it.
With slots every part ends within 0.56 mV. Five of the six move by exactly one code,
and the -12 mV part at slow_cold by two. A part moves only once its trip point has
drifted by half a step plus the dead band (about 0.45 mV), and then waits for the next
test in its direction, which comes every second slot. The error therefore reaches about
0.6 mV just before a change.

Trim linearity
~~~~~~~~~~~~~~

``make model-linearity`` runs the model bench at each corner (its transistor trip points come
from that 64-code run, every analog block extracted) and compares the DNL and INL of the
transistors with those of the model on schematic blocks. It writes
``build/model/records/linearity_<corner>.csv``. The figures below come from revision
9912554 (2026-12-26), with the 96 um masters and the compact DAC.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source
     - Mean step
     - Steps
     - Worst DNL
     - Worst INL
   * - tt
     - model
     - 0.7024 mV
     - 0.685 to 0.743 mV
     - +0.057
     - +0.389
   * - tt
     - transistors
     - 0.7025 mV
     - 0.685 to 0.743 mV
     - +0.057
     - +0.384
   * - slow_cold
     - model
     - 0.7153 mV
     - 0.691 to 0.771 mV
     - +0.078
     - +0.518
   * - slow_cold
     - transistors
     - 0.7155 mV
     - 0.691 to 0.770 mV
     - +0.076
     - +0.494
   * - fast_hot
     - model
     - 0.6905 mV
     - 0.680 to 0.717 mV
     - +0.038
     - +0.266
   * - fast_hot
     - transistors
     - 0.6907 mV
     - 0.680 to 0.718 mV
     - +0.039
     - +0.280

DNL and INL are in mean steps, with the INL taken against the line through codes 0 and 63.
The INL is the bow of the pair's transfer, since the step shrinks as gm falls toward
both ends of the range.
