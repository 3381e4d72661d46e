Design review
=============

The plan was reviewed before design work started by readers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand (headroom and range at the worst corner, the logic's sequences, the budgets) and reported eight faults, each with its failing case. The plan was changed for each one and no requirement was eased. The table keeps the result and the run that now covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The delay bench stepped 50 mV below to 10 mV above the trip point and back, so the falling edge saw 50 mV of overdrive and came out about four times too fast.
     - major
     - Each edge is its own step, from 30 mV on the far side to 10 mV past the calibrated trip point.
     - ``delay`` bench (``delay_rise``, ``delay_fall``) at every corner, both edges at 10 mV overdrive into 50 fF.
   * - R2
     - Keeping the largest code whose trip point is below the threshold leaves a one-sided residual of up to a whole step (0.88 mV at fast_hot).
     - minor
     - A centring unit sinks from ``trim_p`` while ``cal`` is high and goes to vdd afterwards, so the result lands within half a step either side.
     - ``trim`` bench (``residual_offset``, ``residual_offset_tight``) on 20 mismatch samples at every corner, and the ``channel`` bench (``function``).
   * - R3
     - At slow_cold with the line at 0.3 V the first headroom stack left the pair either too little gm or no Vds.
     - blocker
     - Headroom stack from the kit's thresholds: weak-inversion followers, masters at Vsg of 0.48 V or less, the pair in moderate inversion, DAC unit sized from the resulting gm.
     - ``trim`` bench headroom figures (``follower_headroom``, ``tail_headroom``, ``pair_headroom``) with the inputs 30 mV either side of the line at every corner.
   * - R4
     - 1 um2 unit sinks give a DNL sigma near half a step at the MSB, and 100 ns per decision is close to the gain node's settling with a half-step input.
     - major
     - Unit sinks of at least 4 um2 and five clock cycles per bit, 40 cycles (4.0 us) in all.
     - ``trim`` bench on 20 samples, ``channel`` bench (``function``, ``calibration_time``) on 4 samples at every corner.
   * - R5
     - The trim step follows the pair's gm over temperature while most of the offset does not, so a part calibrated cold and used hot drifts.
     - major
     - Offset before trim held near 1 mV sigma with devices near 100 um2. The specification fixes the DAC's injection point, so no resistor is added to the follower leg.
     - Own row ``trim_drift`` of the ``trim`` bench, calibrating at -20 C and measuring at 105 C and the reverse, on 20 samples at every corner.
   * - R6
     - A trimmed part's sinks see the supply change through the masters' Vsg, and the inverter's own switching point moves with the supply.
     - major
     - Long unit sinks with output conductance below 0.04 per volt and DC gain of at least 55 dB.
     - ``supply`` bench (``supply_shift``) at the calibrated code and at codes 0 and 63 at every corner, and own row ``dc_gain`` from the ``noise`` bench.
   * - R7
     - ``done`` rose while ``cal`` was still high, so ``out`` still showed the calibration for a clock.
     - minor
     - ``cal`` falls after the last bit and ``done`` rises two cycles later. ``out`` is valid only while ``done`` is high.
     - ``channel`` bench, own row ``output_after_done`` (``out`` sampled at the first clock after ``done`` with sense 10 mV below the line), and the logic testbench.
   * - R8
     - The delay bench's pre-drive left the 0.2 to 0.3 V input range.
     - minor
     - 30 mV pre-drive, and the headroom stack is checked at 0.17 V and 0.33 V.
     - ``delay`` bench and the ``trim`` bench headroom figures at every corner.

The readers also worked through the typical operating point, the signal and trim polarity against the keep rule, the input switches in both modes, power-up with the bench's 17 uA sink, leakage at 105 C, charge injection at the mode change, ripple on a decided gain node, thermal noise, delay and CI time, and found no fault there.
