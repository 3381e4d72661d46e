Design review
=============

The plan was reviewed before design work started, with only the requirements and the plan to hand. The review worked concrete cases by hand (headroom and range at the worst corner, the logic's sequences, the budgets) and reported eight faults, each with its failing case. The plan was changed for each one and no requirement was eased. The table keeps the result and the run that now covers each finding.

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
     - ``trim`` bench (``residual_offset``, ``residual_offset_tight``) on 20 mismatch samples at every corner, the ``channel`` bench (``function``), and the model's residual over 10,000 draws with decision noise (``make model-residual``, ``doc/model_records.rst``).
   * - R3
     - At slow_cold with the line at 0.3 V the first headroom stack left the pair either too little gm or no Vds.
     - blocker
     - Headroom stack from the kit's thresholds: weak-inversion followers, masters at Vsg of 0.48 V or less, the pair in moderate inversion, DAC unit sized from the resulting gm.
     - ``trim`` bench headroom figures (``follower_headroom``, ``tail_headroom``, ``pair_headroom``) with the inputs 30 mV either side of the line at every corner.
   * - R4
     - 1 um2 unit sinks give a DNL sigma near half a step at the MSB, and 100 ns per decision is close to the gain node's settling with a half-step input.
     - major
     - Unit sinks of at least 4 um2 and five clock cycles per bit, 40 cycles (4.0 us) in all.
     - ``trim`` bench on 20 samples, ``channel`` bench (``function``, ``calibration_time``) on 4 samples at every corner, own row ``model_dnl`` of the ``model`` bench, and the model's residual over 10,000 draws with DAC unit mismatch (``doc/model_records.rst``).
   * - R5
     - The trim step follows the pair's gm over temperature while most of the offset does not, so a part calibrated cold and used hot drifts.
     - major
     - Offset before trim held near 1 mV sigma with devices near 100 um2. The specification fixes the DAC's injection point, so no resistor is added to the follower leg. This fell short once the frontend was extracted, and the DAC reference now follows the pair's gm (R15).
     - Own row ``trim_drift`` of the ``trim`` bench, calibrating at -20 C and measuring at 105 C and the reverse, on 20 samples at every corner, and the model's drift for offsets within 3 sigma (``make model-drift``, ``doc/model_records.rst``).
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

The review also worked through the typical operating point, the signal and trim polarity against the keep rule, the input switches in both modes, power-up with the bench's 17 uA sink, leakage at 105 C, charge injection at the mode change, ripple on a decided gain node, thermal noise, delay and CI time, and found no fault there.

Review of the cascoded output branch and DAC
--------------------------------------------

Two changes were made to the plan during design. Plain long unit sinks reached 0.05 to 0.12 per volt of output conductance in this kit, so every DAC group got an NMOS cascode on the ``idac`` line. The frontend's plain copies gave 43 dB of gain and up to 1.3 mV of supply shift, so both copies and the NMOS mirror got cascodes, biased inside the frontend from ``vbn`` and ``vbp``. Both changes went through the same kind of review, apart from their design, with cases worked by hand and in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The channel bench released reset 1.5 us after the supply ramp, while the ``idac`` node (about 1,100 um2 of gate) still needed up to 7.4 us. A fast_hot part with 10.8 mV of offset decided bit 4 on a unit 13% short and ended at code 48 with a residual of 2.13 mV.
     - major
     - Reset was held until 8 us, 7.5 us past the supply ramp. This was replaced by the fix of R12, and the reset now comes at the ramp end.
     - ``channel`` bench (``function``, ``calibration_time``) on 4 samples at every corner.
   * - R10
     - At fast_hot and 1.08 V the NMOS cascodes M17 and M18 sit 0.05 to 0.10 V below saturation, because ``vcn`` does not follow ``mir``. The gain falls to 56.4 dB there, 1.4 dB above the plan's 55 dB.
     - minor
     - None at first, because the row held at the corners. The crossing runs then measured 54.9 dB in this case with the ``noise`` bench, below the 56.4 dB quoted here, and the fix is R14.
     - Own row ``dc_gain`` at every corner's own supply, and the ``noise`` bench in the crossing runs (``doc/crossings.rst``).
   * - R11
     - With the ripple row's 5 mV input, ``gain`` stops 0.18 to 0.30 V from the low rail, so the plan's 0.15 V swing figure holds only at larger overdrive.
     - minor
     - None. The inverter still resolves (``out`` under 0.4 mV low at fast_hot), and the swing is now quoted with the overdrive it was measured at.
     - ``ripple`` bench (``ripple_immunity``) at every corner.

That review also checked, and found sound: headroom of every copy, cascode and bias device at each corner and at both supply ends, the supply shift at codes 0, 32 and 63, the trim range, the recovery of ``vcp`` and ``vcn`` between calibration decisions (kicks of 11 to 15 mV, back within 0.24 mV after 450 ns), power-up at every corner (no node is self-biased), the bypass capacitors, the DAC cascodes' headroom at the lowest trim node, DAC leakage at fast_hot, and the offset that the new devices add (14 to 61 uV for 2 mV on a cascode gate).

Review of the landed channel
----------------------------

The channel that first met ``function_typical`` was read again with only the specification, the plan and the project to hand, and its figures were rerun from a clean clone. Every row was met on the schematic at the three corners, and the crossings that the corners do not hold missed no row. Two faults were found in the calibration loop, and the fixes below were checked by the runs named in the last column (schematic with estimated wire loads, the logic through Verilator).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The trim was right only if reset was held 7.5 us after power-up. The ``idac`` line (about 1,500 um2 of gate on a 1.24 uA copy) needed 5.5 to 7.4 us to settle. With reset released at the end of the supply ramp (0.53 us) a fast_hot part with +12 mV of follower offset ended at code 48 instead of 45 and tripped 2.7 mV off, and one with -12 mV ended at code 11 instead of 16 and tripped 4.6 mV off.
     - major
     - The unit sinks went from 15 um2 to 4 um2 (0.3 by 13.5 um, narrow so that they keep 0.2 V of Vds under the unchanged 4 by 1 um cascodes), and the reference diode from 8 to 32 units on four copies of the 1.24 uA device. The step is unchanged, the gate load is about 850 um2 and the line is within 0.1% at 0.91 to 1.08 us. The channel bench releases reset at the ramp end, and the 8 us hold is no longer needed. The logic is unchanged (4.0 us).
     - ``channel`` bench (``function``, ``calibration_time``) with reset at the ramp end at every corner, the ``large_offset`` bench (own row ``large_offset_function``), and ``benches/blocks/idac_settling.sp``.
   * - R13
     - No whole-channel run trimmed a large offset. The offset before trim is about 1 mV sigma, so every mismatch sample ended at codes 29 to 35, and the upper decisions of the search and the DAC's settling with several microamps steered were never exercised on the transistors. R12 went unseen for this reason.
     - major
     - A ``large_offset`` bench runs the whole channel with about 12 mV of offset of either sign (``offset_sign``), planted as a 2.8 uA bench current into one follower's source (``fp`` or ``fn``), which the drawn frontend labels in its top cell. The trim bench also prints the offset before trim (the trip point at code 32 in normal mode against the line) on its 20 samples.
     - Own rows ``large_offset_function`` (within the specification's 2 mV, at every corner, both signs) and ``offset_before_trim`` (within 15 mV, 20 samples at every corner).

Review of the channel with the frontend drawn
---------------------------------------------

The frontend is drawn by ``layout/frontend.py`` with the followers, the pair, the masters with their copies and the NMOS mirror each common-centroid with dummies, and the tail and current sources interdigitated. ``signoff run signoff/frontend.toml`` checks it with the kit's DRC and LVS decks and extracts it, and simulates its systematic input offset at every corner. ``layout/rules.py`` measures LU.b and the wide-metal spacing rules on the same GDS with our own code. A planted slip in the input pair's finger order (``tests/faults/pair_finger_order.patch``) is caught by LVS. The channel's rows now run on the extracted frontend with the other blocks on the schematic, and the crossing runs (``doc/crossings.rst``) include the ``noise`` bench. Two faults came out of these runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - At ss, 1.08 V and 105 C, and at ff, 1.08 V and 105 C, the output cascode M18 left saturation (0.172 V of Vds against 0.200 V of Vdsat), because ``vcn`` came from a strong-inversion diode that rose against ``mir`` when hot. The own row ``dc_gain`` read 53.8 dB and 54.9 dB there, against 55 dB. No row of the specification missed.
     - minor
     - ``vcn`` comes from a self-cascode (M25 on M22) at about M18's current density, and the mirror and cascodes are wider (M13 and M14 8 um, M17 14 um, M18 12 um) for lower Vdsat. The gain at those crossings is now 58.0 dB and 59.0 dB. The falling delay at fast_hot grew from 27.4 ns to 31.0 ns. See the note on cascode bias tracking.
     - Own row ``dc_gain`` at the three corners, and the ``noise`` bench at every crossing run.
   * - R15
     - On the extracted frontend the trim bench drew a part with 2.5 to 2.8 mV of offset before trim, which drifted -1.39 mV at fast_hot, -1.26 mV at tt and -1.19 mV at slow_cold when calibrated at one end of -20 to 105 C and measured at the other. The drift was about half the offset, because the DAC reference was temperature-flat while the step follows 1/gm of a pair near weak inversion. The schematic's draw had no part that large, so R5's budget had gone untested.
     - major
     - The DAC reference is the difference current of a replica of the pair (half the pair at its current density, two tail units) with 29 mV from an rppd resistor across its gates, so it follows the pair's gm. The step now changes about 10% over temperature. In the CI run of this revision the worst drift is 0.39 mV (fast_hot, 20 samples, frontend extracted) and the range is 21 to 23 mV at every corner. The supply shift at slow_cold rose to 0.78 mV and the supply current to 168 uA. See the note on the trim step and temperature.
     - Own row ``trim_drift`` on 20 samples at every corner, ``supply_shift``, ``trim_range_low`` and ``trim_range_high``, the passives crossing in ``doc/crossings.rst``, and ``benches/blocks/idac_settling.sp`` for the settling that R12 needs.

Review of the signed-off channel
--------------------------------

The signed-off channel (frontend drawn, the other blocks as schematics) was read again with the specification, the plan and the project to hand, and its CI was rerun from a clean clone. Further runs tried another mismatch seed, the bench current 15% low and high, ripple during the whole calibration, a line moved across 0.2 to 0.3 V after calibration, the supply bench on mismatch samples and steps from the input range's far end. Every binding row held. The reading found four smaller faults, and the far-end steps found a major one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The trim step grows 7 to 10% from -20 C to 105 C, so a part with 12 mV of offset calibrated cold lands about 17 codes from mid scale and trips about 1.2 mV off when hot. The own drift row passed at 0.39 mV only because its samples carry less than 2 mV of offset.
     - minor
     - Background recalibration, which trims the part again once it is hot, and a drift case on parts with about 12 mV of offset planted as a threshold shift.
     - ``recal_drift``: a part planted with 12 mV of either sign as a threshold shift that bench follower replicas hold constant over temperature, calibrated at -20 C and measured at 105 C after sixteen slot decisions at DC. Worst -0.36 mV with the slots (slow_cold, -12 mV) against -1.68 mV without them (slow_cold, +12 mV), on revision 668e33a. The model's heating record (``doc/model_records.rst``) follows such parts over a 10 ms heating at k = 9: within 0.56 mV with slots, up to 1.28 mV off without.
   * - R17
     - With the follower wells (nets ``fp`` and ``fn``) moved to 1.0 um apart on a copy of the frontend, the kit's DRC deck passed, although NW.b1 asks 1.8 um between n-wells of different nets.
     - tool
     - ``layout/rules.py`` measures NW.b1 itself. Each well takes its net from its ties through contact and metal, with the labels giving names. It runs on all four drawn blocks. The frontend's closest wells of different nets are 2.0 um apart. The 1.0 um copy gives two violations in the tests.
     - Own row ``nwell_spacing`` on the rules bench, and ``tests/test_rules.py``.
   * - R18
     - The dummies sat on diffusions of their own, so both end fingers of the input pair's abba row belonged to M2, and M7 had four island-end fingers to M8's two. A diffusion end shifts the threshold of its finger, and the extracted netlist does not model that.
     - minor
     - The pair, the followers, the current sources and the mirror now end in dummy fingers on their own diffusion, and the dummies that LVS keeps are in the schematic. The systematic offset is unchanged (0.06, 0.14 and -0.25 mV). The falling delay at fast_hot grew by about 1.7 ns from the added diffusion. The new blocks are drawn the same way. The DAC's one-unit groups (bit 0, the fixed and the centring unit) and the two bit 1 units cannot share a drain with a dummy, so those five units still end a diffusion (see the note on the DAC's lone units).
     - The layout scripts, and ``tests/test_trim_dac_layout.py`` and ``tests/test_bias_layout.py`` for the new blocks.
   * - R19
     - The delay bench stepped from 30 mV past the trip point, but the input range allows a step from 0.2 V or 0.3 V. At fast_hot such steps gave 36.1 and 36.7 ns against 40 ns, before the other blocks were extracted.
     - major
     - The delay bench also steps from the far end of the range (rising from 0.2 V, falling from 0.3 V, each to 10 mV past the trip point) wherever that end lies more than 30 mV away, and every value is judged. With every block extracted these steps still met 40 ns (38.6 ns at fast_hot with the line at 0.3 V), but 5% less bench current took them past it. The frontend was made faster: four bias units in each follower current source, masters and their copies at 0.5 um instead of 0.8 um, and the gain spine moved away from the ``mir`` and ``vcp`` spines. The worst step is now 30.1 ns at nominal current and 33.8 ns with the bench current 15% low (see the note on the far-end delay).
     - ``delay_rise`` and ``delay_fall`` at every corner, and ``tests/test_measure.py``.

Review of the plan beyond the specification
-------------------------------------------

The plan's part beyond the specification (every block drawn, background recalibration, a second channel sharing the bias, the CI budget) was reviewed before design in the same way, working cases by hand from the run folders. It found four major faults and one minor one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - In normal mode with ``sense`` 30 mV or more from the line the gain node sits near a rail, and a one-step test gives at most half a step of overdrive. A part 0.1 mV from a code boundary with ``sense`` on alternating sides between slots toggles its code every slot pair.
     - major
     - A slot first waits at the present code, its waits are sized from a delay sweep at 0.1 to 0.7 mV from 100 mV on the far side, and where that is not enough the gain node is first driven to one known side.
     - A delay sweep from 100 mV on the far side (``doc/slot_waits.rst``) gave 331 ns at 0.1 mV at fast_hot, so the slot waits four cycles at a start code two steps past the test code on the side where the test keeps the code, and eight at the test code, which leaves the comparator about 595 ns. ``recal_steady`` plants a part 0.05 mV from the boundary of code 32 with ``sense`` 30 mV above, below, or above before each up test and below before each down test: one code change in four slots in every case at every corner, the first up test correcting the search's code 31 to 32 and the code then holding (revision 668e33a).
   * - R21
     - The hold latch blinds ``out`` during a slot, and a slot that decided on the held port would keep every up test with ``sense`` 10 mV above the line and climb to code 63.
     - major
     - The inverter's output feeds the synchroniser and the latch, the latch feeds only ``out``, and ``valid`` rises one cycle after the latch opens.
     - The logic reads ``decision`` (the output inverter), and a kit latch between ``decision`` and ``out`` holds only ``out``. ``recal_latency`` steps ``sense`` from 30 mV on one side to 10 mV on the other at every cycle from the one before ``hold`` rises to cycle 25, one step a slot: worst 80 ns inside the blanking of 1.5 us (the step 20 ns before ``hold`` rises), at every corner (revision 668e33a). In the two-channel macro with ``pair`` high, ``pair_latency`` steps ``sense`` at every cycle from the one before ``hold_a`` rises to cycle 16, and ``out_a``, which shows channel B during A's slot, answered within 29.6 ns (fast_hot), with ``valid_a`` and ``valid_b`` high throughout (revision b206c09).
   * - R22
     - Once the DAC has a layout key, the benches simulate the extracted GDS, which a patch of ``cells/trim_dac.py`` does not touch, so both planted DAC faults would crash in LVS rather than be caught.
     - major
     - ``layout/trim_dac.py`` draws the array from the generator's device list, and both faults rebuild the netlist and the layout. A third fault wires a pair of bit 4 units into the MSB group in the layout alone, and LVS catches it.
     - Faults ``dac_msb_switches_swapped``, ``dac_group_unit_short`` and ``dac_pair_crossed``.
   * - R23
     - A capacitance-only extraction cannot move a DC figure, so a block's own row cannot judge its matching, and 97 units make no full rectangle with three one-unit cells at the centre.
     - minor
     - Each block's row shows that the extracted block still works, and the model judges the matching from the placed positions under a 60 mV/mm threshold gradient in x and in y. The drawn DAC moves no step by more than 3.2e-5 of a step, where the same units placed group by group move one by 0.12 to 0.31 step. The replica pair's offset is zero, against 0.71 mV for the same fingers side by side. Bit 0 takes the centre cell with the fixed and centring units beside it, and dummies fill the rectangle.
     - Own row ``gradient_dnl``, with the group-by-group and side-by-side figures printed beside it.
   * - R24
     - The CI budget left out its own run counts, so the recalibration and dual-channel rows would have taken CI to 31 or 32 minutes before extraction slowed anything.
     - major
     - The DC benches change sources with ``alter`` instead of ``alterparam`` and ``reset``, start each sweep where the trip point is known, and go straight to gmin stepping. The trim bench fell from 38 to 45 CPU seconds a run to 15 to 17, the supply bench from 36 to 52 to 20 to 24, with every nominal trip point within 0.01 uV of the former bench's. The 64-code model run takes about 85 CPU seconds where the former deck took 300 on the same netlists, and the block figures where the model fault lands run apart from it in about 30 s. For the second channel, the channel, large-offset and recalibration benches feed the clock and reset to the logic as digital signals, which took a channel run at tt from 219 to 78 CPU seconds, and the channel benches ramp 3 mV either side of the line and step at most 10 ns (78 to 50 s, 5 ns for the large-offset bench, see its note). The delay and ripple benches step at most 50 ps instead of 20 ps, which halved them and moved the delays by 0.02 ns at most at fast_hot. That paid for the two-channel rows (about 2,480 CPU seconds for nine ``dual`` runs, three ``crosstalk`` and three ``pair`` runs). The ``pair`` bench steps only around A's slot, because every decision edge rings the bench rail and a second window doubled its run. Runs start in the order of their rows, so the longest own benches' rows come first.
     - CI's wall and CPU time, reported with every landing (26 min 17 s and 193 CPU minutes on revision b206c09, 8 cores, the tests beside the sign-off).

Review of every analog block drawn
----------------------------------

The channel with all four analog blocks drawn and extracted was read again with the specification, the plan and the project to hand, with small decks run on scratch copies, and its CI was rerun from a clean clone. It found three major faults and two minor ones. One of them, in the noise figure, had been wrong since the first landing. The figures in the last two columns come from ``signoff run signoff/autotrim.toml`` on revision 6ac3769 (2026-12-26, every analog block extracted) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - ``benches/large_offset.sp`` planted its offset as 2.8 uA into one follower's source, sized when the follower sources had two bias units. With four the same current planted 6.6 mV at slow_cold, 7.5 mV at tt and 8.9 mV at fast_hot, so the search was no longer exercised over about 17 codes either side, and no row read the plant.
     - major
     - Two bench replicas of one follower with its four-unit source sit on ``ibias`` and the line, and a bench source holds the second replica's source 12 mV above the first. The current that this takes is copied into ``fp`` or ``fn``, so the plant follows the corner, the supply, the temperature and the bench current. It now measures 12.00 mV at every corner for both signs, and the searches end at codes 49 and 14 (tt), 49 and 15 (slow_cold) and 50 and 15 (fast_hot).
     - Own row ``large_offset_plant`` (11 to 14 mV, both signs, every corner) beside ``large_offset_function`` (worst 0.72 mV), and ``tests/test_measure.py``.
   * - R26
     - ngspice gives ``onoise_total`` as the integrated rms voltage (a 1 kOhm, 1 pF low-pass gives sqrt(kT/C), 64.4 uV), but the measurement took its square root before dividing by the DC gain, and its test assumed the same. The datasheet printed 169 to 187 uV where the spectrum of the same runs integrates to about 40 uV, and the model's decision noise was four times too large. The band started at 1 kHz, so the flicker wander after calibration was left out.
     - major
     - The input-referred noise is ``onoise_total`` over the DC gain, integrated from 1 Hz to 10 GHz. The bench writes the spectrum of the same run, and the measurement prints the parts above and below 1 kHz and the flicker noise over 1 to 10 Hz from it and fails when the spectrum's integral disagrees with ``onoise_total``. Now 40.4 to 43.4 uV (fast_hot), of which 34 to 36 uV lie above 1 kHz and 12 to 14 uV in each decade of flicker. The model's residual record was rerun with the corrected decision noise (worst of 10,000 draws 0.66 mV instead of 1.20 mV).
     - ``input_noise`` and the band figures of the ``noise`` bench, the ngspice kT/C test in ``tests/test_measure.py``, and the residual record in ``doc/model_records.rst``.
   * - R27
     - The drawn DAC was 229 by 106 um (24,356 um2, 72% of the labelled sum) for 393 um2 of unit gate, because every 6.1 um row carried gate tracks, up to eight group tracks and a tie, and Metal3 spines and Metal2 fan-out filled the edges and the lower 51 um.
     - major
     - The same units, centroids and dummies in rows 1.56 um apart that face each other across one ``idac`` line and share a tie between two rows. Each group net leaves its drain strip on a short Metal2 stub, rises on a Metal3 vertical and runs on a Metal4 track over the array. One slice per group below the array holds its cascode, switches and kit inverter. The DAC is now 210.3 by 20.2 um (4,251 um2), with 842 fF of wiring capacitance instead of 2,405 fF, and its MSB settles in 3.3 ns instead of 39 ns.
     - Own row ``dac_area`` (at most 6,000 um2, from ``layout/rules.py``), the DAC's own configuration (DRC, LVS, ``dac_msb_settling``, the ``dac_pair_crossed`` fault) and every channel row on the extracted DAC.
   * - R28
     - At 1.08 V and -20 C with both inputs at 0.33 V (schematic) the pair kept 161.9 mV of Vds at ss but 146.3 mV at fs (fast NMOS, slow PMOS) and 137.9 mV at fs with the bench current 15% high, against the own 150 mV row. The sign-off corners never combine a fast pair with slow masters.
     - minor
     - The masters and their copies are 96 um by 0.5 um instead of 64 um, in the same eight fingers, which lowers their Vsg. On the schematic at fs, 1.08 V, -20 C and 19.55 uA the pair keeps 153.7 mV, and 154 mV with every block extracted. The crossing runs take fs and sf at 1.08 V and -20 C and at 1.32 V and 105 C by rerunning the corner's decks with the kit's skewed MOS sections, and every row held in them. The wider masters cost about 2 ns of rising delay at fast_hot (24.2 to 26.2 ns) and 244 um2 of frontend area.
     - The crossing runs with the skews in ``doc/crossings.rst`` (outside CI), and ``pair_headroom`` at every corner (worst 177 mV at slow_cold).
   * - R29
     - The model's DNL row runs on nominal devices and shows only systematic DNL (0.078 step), while unit mismatch gives about 0.14 step of sigma at mid scale. The linear gradient cancels for every point-symmetric placement, so its figure could not fail. The crossing runs and the datasheet plots predated the drawn blocks and the faster frontend.
     - minor
     - The model records the DNL over 2,000 unit-mismatch draws per corner, 0.36 to 0.43 step at three sigma at the mid-scale step. The gradient figure adds a bowl that reaches 60 mV/mm at the array's edge, which the drawn DAC does not cancel (-0.027 step at worst). The crossings and the plots were rerun on the drawn channel.
     - ``doc/model_records.rst``, ``gradient_dnl``, ``doc/crossings.rst`` and the datasheet's plots.
   * - R30
     - Nothing stated when ``ibias`` must arrive. With reset released at 0.53 us and the bench current ramping from 1.5 to 2.0 us, the large-offset parts ended at wrong codes (up to 5 mV off), because the first decision comes about 1.3 us after release.
     - major
     - A sweep of the arrival at every corner (``doc/bias_arrival.rst``) passes up to 1.1 us after release at every corner and fails at 1.2 us at slow_cold. The port table states that ``ibias`` must reach its value within 0.8 us of release, and the large-offset bench brings its current up at exactly that limit.
     - ``large_offset_function`` and ``large_offset_plant`` at every corner, with the bench current reaching its value 0.8 us after release.
