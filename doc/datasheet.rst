megsense-autotrim datasheet
===========================

megsense-autotrim is a continuous-time threshold comparator with a start-up offset
calibration, built on sg13_lv devices in IHP SG13G2 for the supply-droop and temperature
monitor tiles. It compares a sense voltage of 0.2 to 0.3 V with a threshold line, and after
calibration its trip point sits within 2 mV of the line from a 1.2 V rail that switching
logic shares.

Matched PMOS source followers lift both inputs by one gate-source voltage into an NMOS
differential pair. Each side of the pair drives its own diode-connected PMOS master, and a
PMOS copy of one master and an NMOS mirror copy of the other sum into a high-gain node. A
kit inverter turns that node into a logic level. A 6-bit current DAC sinks trim current
from either master, and a successive-approximation search in SystemVerilog
(``autotrim_cal``) finds the code at start-up while transmission gates tie both inputs to
the line. The bias comes from 17 uA that the bench sinks from ``ibias``.

::

               +-----------+ inp  +------------------------------+
    sense ---->| input_mux |----->| frontend                     | gain  +-----+ decision +-------+
    thr ---+-->|           |----->| SF -> NMOS pair -> masters   |------>| inv |----+---->| latch |--> out
           |   +-----------+ inn  |   -> PMOS copy / NMOS copy   |       +-----+    |     +-------+
           |         ^ cal        +------------------------------+                  |         ^ hold
           |         |               ^ trim_p       ^ trim_n                        |         |
           |         |            +------------------------------+                  |         |
           |         |            | trim_dac                     |<-- idac          |         |
           |         |            +------------------------------+    |             |         |
           |         |                 ^ code[5:0], cal               |             |         |
           |   +-------------------------------------------+          |             |         |
           |   | autotrim_cal (SystemVerilog, SAR, slots)  |<---------|-------------+         |
           |   +-------------------------------------------+----------|-----------------------+
           |       ^ clk  ^ rst_n  ^ period     done, valid -->       |
    ibias -----> bias_mirror --> vbp, vbn, idac ----------------------+

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 24 52

   * - Port
     - Direction
     - Level
     - Notes
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - shared with switching logic
   * - sense
     - in
     - 0.2 to 0.3 V
     - input compared with the line
   * - thr
     - in
     - 0.2 to 0.3 V
     - threshold line
   * - ibias
     - in
     - 17 uA within 15%, drawn from the pin and sunk by the bench
     - PMOS diode at the pin, must reach its value no later than 0.8 us after rst_n rises
   * - clk
     - in
     - 10 MHz
     - calibration logic only
   * - rst_n
     - in
     - logic
     - low holds the code at 32, and calibration starts at its release
   * - period[3:0]
     - in
     - logic, static
     - background recalibration interval: 0 (or 1) for none, k = 2 to 15 for one slot every
       2^(k+4) clock cycles
   * - out
     - out
     - logic
     - high when sense is above thr, valid while valid is high, held at its last value during a slot
   * - done
     - out
     - logic
     - high once the start-up code is final and sense is connected
   * - valid
     - out
     - logic
     - high while out follows sense: done is high and no slot is running
   * - code[5:0]
     - out
     - logic
     - present trim code, for test

Operation
---------

Normal mode
~~~~~~~~~~~

Once ``done`` is high, ``sense`` and ``thr`` drive the two followers and ``out`` is high
while ``sense`` is above the trimmed trip point. The comparator is continuous-time, so
``out`` follows the input without a clock. With 10 mV of overdrive into 50 fF it answers
within about 24 ns rising and 30 ns falling at the worst corner (fast_hot), the falling
case on a step from the far end of the input range, and the delay plot gives smaller and
larger overdrives. With ``period`` at 0 the code stays fixed until the next reset.

Calibration
~~~~~~~~~~~

While ``rst_n`` is low the code is 32, ``cal`` is high and both follower gates sit on
``thr``. At code 32 the DAC sinks the same current from each master, so the trip point
is the untrimmed one. A bit set to 1 steers its units to ``trim_n`` and raises the trip
point, a bit at 0 steers them to ``trim_p``. One code step moves the trip point by about
0.7 mV, so the range is about plus and minus 22 mV.

After release the logic waits for the front end to settle and then tries each bit from
the MSB down. A bit is kept when the synchronised ``out`` is still high five clock cycles
after it was set, because with both inputs on the line a high output means the trip
point is still below the line. During the search a centring unit of half a step is sunk
from ``trim_p``, so the final trip point lands within half a step either side of the line
instead of up to one step below it. After the last bit ``cal`` falls and ``sense`` is
connected, and ``done`` rises two cycles later. The whole search takes 40 cycles, 4.0 us
at 10 MHz. Reset may be released as soon as the supply has ramped, because the first
wait covers the settling of the DAC reference.

The bench current must be there too. The MSB decision is read about 1.3 us after release,
and every current of the channel, the DAC reference included, comes from ``ibias``, so
``ibias`` must reach its value no later than 0.8 us after ``rst_n`` rises. A sweep of its
arrival on parts with 12 mV of planted offset passed up to 1.1 us at every corner and
failed at 1.2 us at slow_cold, where the MSB decision was read while the current was
still rising and the search ended about 12 mV from the line (``doc/bias_arrival.rst``). The ``large_offset``
bench brings its current up at exactly 0.8 us in every CI run.

Background recalibration
~~~~~~~~~~~~~~~~~~~~~~~~

A part calibrated cold drifts as the die heats, because the trim step grows by 7 to 10%
from -20 C to 105 C. A part that needed 12 mV of trim then trips about 1.2 mV off when hot.
With ``period`` set to k from 2 to 15 the logic re-trims the channel in short slots after
``done``, one every 2^(k+4) clock cycles, and each slot moves the code by at most one step.
Up and down tests alternate from slot to slot, the first one after ``done`` being an up
test. The comparator's own decision (``decision``, the output inverter) feeds the logic,
while a kit latch (``sg13g2_dllrq_1``) between ``decision`` and ``out`` holds ``out`` at its
last value for the length of the slot. ``valid`` is low while ``out`` is held.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cycle
     - Slot step (c is the present code)
   * - 0
     - ``hold`` and ``cal`` rise, and the code goes to a start code two steps past the test
       code on the side where the test keeps the code: c + 3 for an up test, c - 2 for a
       down test
   * - 4
     - the test code is applied: c + 1 (up test) or c (down test)
   * - 12
     - the synchronised ``decision`` is read: the up test keeps c + 1 when it is high, the
       down test sets c - 1 when it is low, otherwise the code returns to c. ``cal`` falls
   * - 14
     - ``hold`` falls and ``out`` follows ``decision`` again
   * - 15
     - ``valid`` rises
   * - 2^(k+4)
     - the next slot begins

Codes saturate at 0 and 63, so an up test at 63 and a down test at 0 keep the code. The
start code puts the gain node on the same side in every slot, whichever side ``sense``
was on before it, so a part that sits at its code keeps it. Its test then changes the code
only when the overdrive toward the change is larger than what the eight-cycle test wait
resolves from a rail, which the delay sweep in ``doc/slot_waits.rst`` puts below 0.1 mV.
Within two codes of either end the start code saturates and this no longer holds exactly.
Reset during a slot returns every output, ``hold`` included, to its reset state.

The blanking, from ``hold`` rising to ``valid`` rising, is 15 cycles (1.5 us at 10 MHz).
An event on ``sense`` during a slot reaches ``out`` when the latch opens, so the latency
grows to at most the blanking plus the normal delay. The blind share of the time falls
with k:

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - k
     - Slot interval
     - Blind share
     - Fastest tracking
   * - 2
     - 6.4 us
     - 23%
     - 55 mV/ms
   * - 4
     - 25.6 us
     - 5.9%
     - 14 mV/ms
   * - 6
     - 102.4 us
     - 1.5%
     - 3.4 mV/ms
   * - 8
     - 409.6 us
     - 0.37%
     - 0.85 mV/ms
   * - 9
     - 819.2 us
     - 0.18%
     - 0.43 mV/ms
   * - 10
     - 1.64 ms
     - 0.092%
     - 0.21 mV/ms
   * - 12
     - 6.55 ms
     - 0.023%
     - 53 uV/ms
   * - 15
     - 52.4 ms
     - 0.0029%
     - 6.7 uV/ms

The fastest tracking is one step of about 0.7 mV every second slot, since only every
other test moves the code in a given direction. A die heating from -20 C to 105 C in 10 ms
moves a 12 mV part by about 0.12 mV/ms, so k = 9 follows it with room to spare, and the
model's heating record (``doc/model_records.rst``) shows such parts ending within 0.56 mV
of the line where they end 0.7 to 1.3 mV off without slots. The bench and rows that hold
the slot on the transistors are described under the electrical characteristics.

Two-channel macro
~~~~~~~~~~~~~~~~~

``cells/autotrim_dual.spice`` holds two channels around one bias mirror, for a tile that
watches two rails or watches one rail without a blind slot. Each channel has its own input
switches, frontend, trim DAC, inverter and latch. The bias mirror feeds both frontends from
``ibias`` and ``vbn``, and gives each DAC its own reference: ``idac`` to channel A and a
second copy of the same device, ``idac_b``, to channel B. The one-channel tile leaves
``idac_b`` open, where it carries no current. One logic module, ``autotrim_dual_cal``, holds
both searches and the slot scheduler. Both channels calibrate at once from one reset and
raise one ``done`` after the same 40 cycles.

::

                   +-----------------------+ gain  +-----+   +-------+  held_a
     sense_a --+-->| channel A: input_mux, |------>| inv |-->| latch |----+------------->|0\
     thr_a --+-|-->| frontend, trim_dac    |       +-----+   +-------+    |              |  |--> out_a
             | |   +-----------------------+<-- idac            ^ hold_a  |   +--------->|1/
             | |                                                          |   |           ^ sel_a
             | +--[pair]-- sense_b                                        +---|--------->|1\
             +----[pair]-- thr_b                                              |          |  |--> out_b
                   +-----------------------+ gain  +-----+   +-------+        |  +------>|0/
     sense_b ----->| channel B             |------>| inv |-->| latch |--------+--+       ^ sel_b
     thr_b ------->|                       |       +-----+   +-------+  held_b
                   +-----------------------+<-- idac_b          ^ hold_b
     ibias ------> bias_mirror --> vbn and ibias to both frontends, idac, idac_b
     clk, rst_n, period, pair --> autotrim_dual_cal --> codes, cal and hold of each channel,
                                                        sel_a, sel_b, valid_a, valid_b

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Port
     - Direction
     - Notes
   * - sense_a, thr_a, out_a, valid_a
     - in, in, out, out
     - channel A, as the one-channel tile's sense, thr, out and valid
   * - sense_b, thr_b, out_b, valid_b
     - in, in, out, out
     - channel B. With ``pair`` high, ``sense_b`` and ``thr_b`` are tied to the A side
       and must be left undriven
   * - ibias, clk, rst_n, period[3:0]
     - in
     - shared, as in the one-channel tile (17 uA for both channels)
   * - pair
     - in, static
     - high ties the two channels to one input and makes each output cover the other's slots
   * - vdd, vss
     - supply
     - shared

Background slots interleave. The slot counter runs from ``done`` as in the one-channel tile,
and A's slot starts when its low k + 4 bits are all ones, B's half an interval earlier, so
with k = 2 B's first slot comes 32 cycles after ``done`` and A's 64 cycles after it. A slot
blanks its channel for 15 cycles and the shortest half interval is 32 cycles, so the two
channels are never blanked in the same clock cycle for any k from 2 to 15. The logic
testbench counts such cycles over every k and finds none.

The model (``model/autotrim_model.py``) describes one channel and applies to each channel
of the macro on its own. It has no term for coupling between the channels, which the
crosstalk row bounds on the transistors.

Pair mode
~~~~~~~~~

With ``pair`` high, transmission gates tie ``sense_b`` to ``sense_a`` and ``thr_b`` to
``thr_a``, so both channels watch the same input. A kit multiplexer
(``sg13g2_mux2_1``) in front of each output shows the other channel's latch while its own
channel is in a slot (``sel_a`` rises and falls with ``hold_a``). Since the two slots never
overlap, the other latch is always open then, and ``out_a`` answers a step on ``sense``
within the normal delay at any cycle of a slot. ``valid_a`` and ``valid_b`` stay high from
``done`` on.

A switch-over can glitch. Each channel trims to within half a step of the line, so the two
trip points can differ by up to one step (about 0.7 mV). When the select changes while
``sense`` lies between the two trip points, the port moves from one channel's decision to
the other's and back, a pulse as long as ``hold`` (1.4 us). With ``sense`` more than a step
from the line both channels agree and the switch-over is clean.

Electrical characteristics
--------------------------

The figures come from ``.ci/run`` on a fresh clone of revision b206c09 (2026-12-26):
``signoff run signoff/autotrim.toml`` and the four block configurations beside it. The
four block configurations ended SIGNOFF PASS. The channel's met every row it measured,
but one of its six large-offset runs stopped with "timestep too small"
(``doc/notes/large-offset-timestep.rst``), so the large-offset bench went back to its
former 2 ns steps, and its figures come from ``signoff sim signoff/autotrim.toml
large_offset --corner tt,slow_cold,fast_hot --samples 0`` on revision bf33663.
Every analog block is the drawn layout, extracted with its wiring capacitance. The kit's
cells (output inverter, control buffers, the inverters inside the DAC and the switches)
are the kit's own netlists. "Extracted" in the source column means
that netlist. The three corners are:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 16

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Threshold line
     - Resistors, capacitors
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - 0.25 V
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -20 C
     - 0.3 V
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 105 C
     - 0.2 V
     - bcs

Typ is the tt corner with nominal devices, and min and max are taken over the three
corners, with the corner in parentheses. Rows with mismatch take min and max over every
sample (20 per corner on the ``trim`` bench, 4 on the ``channel`` bench, 2 on the ``dual``
bench) and give the
sample standard deviation at tt as typ. The limits are the specification's, except those marked as
the project's own rows from its design review. Stretch rows are marked and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 8 12 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Residual offset after trim, at the line (``trim`` bench, mismatch)
     - -0.35 (slow_cold)
     - 0.19 (sigma)
     - 0.34 (slow_cold)
     - mV
     - within 2, stretch 1
     - extracted
   * - Offset before trim, code 32 (``trim`` bench, mismatch)
     - -2.19 (fast_hot)
     - 1.23 (sigma)
     - 2.35 (slow_cold)
     - mV
     - within 15
     - extracted
   * - Trip point at code 0 against the line
     - -22.83 (slow_cold)
     - -22.50
     - -22.42 (fast_hot)
     - mV
     - at most -15
     - extracted
   * - Trip point at code 63 against the line
     - 21.10 (fast_hot)
     - 21.76
     - 22.25 (slow_cold)
     - mV
     - at least 15
     - extracted
   * - Trim step, range over 63 codes
     - 0.691 (fast_hot)
     - 0.702
     - 0.716 (slow_cold)
     - mV
     - 
     - extracted
   * - Propagation delay, output rising, 10 mV overdrive into 50 fF, from 30 mV and from 0.2 V
     - 17.3 (slow_cold)
     - 20.2
     - 26.0 (fast_hot)
     - ns
     - at most 40
     - extracted
   * - Propagation delay, output falling, 10 mV overdrive into 50 fF, from 30 mV and from 0.3 V
     - 18.2 (slow_cold)
     - 21.1
     - 30.6 (fast_hot)
     - ns
     - at most 40
     - extracted
   * - Threshold shift across 1.08 to 1.32 V, calibrated code
     - 0.068 (fast_hot)
     - 0.073
     - 0.084 (slow_cold)
     - mV
     - at most 1
     - extracted
   * - Threshold shift across 1.08 to 1.32 V, codes 0 and 63
     - 0.021 (fast_hot)
     - 0.49
     - 0.75 (slow_cold)
     - mV
     - at most 1
     - extracted
   * - Output margin under 60 mVpp, 250 MHz supply ripple, 5 mV input
     - 525 (slow_cold)
     - 585
     - 644 (fast_hot)
     - mV
     - at least 0
     - extracted
   * - Whole channel trip error at tt alone, slow ramps of sense (``channel`` bench)
     - -0.37 (falling)
     - 
     - 0.35 (rising)
     - mV
     - within 2
     - extracted, logic cosimulated
   * - Whole channel trip error, every corner (``channel`` bench, mismatch)
     - -0.74 (slow_cold)
     - 0.40 (sigma)
     - 0.73 (fast_hot)
     - mV
     - within 2
     - extracted, logic cosimulated
   * - Calibration time from reset release
     - 3.97
     - 3.97
     - 3.97
     - us
     - at most 6
     - extracted, logic cosimulated
   * - Supply current after calibration
     - 184.4 (fast_hot)
     - 186.0
     - 186.6 (tt)
     - uA
     - at most 250 at tt
     - extracted, logic cosimulated
   * - Trip-point drift, calibrated at one end of -20 to 105 C and measured at the other (mismatch)
     - -0.43 (fast_hot)
     - 0.16 (sigma)
     - 0.43 (fast_hot)
     - mV
     - within 1 (own row)
     - extracted
   * - Trip error at 105 C, 12 mV part calibrated at -20 C, after sixteen slot decisions at DC (``recal_drift`` bench, both signs)
     - -0.36 (slow_cold)
     - 0.36
     - 0.36 (tt)
     - mV
     - within 0.5 (own row)
     - extracted
   * - The same part at 105 C without slots, for comparison
     - -1.68 (slow_cold)
     - -1.12
     - 1.20 (slow_cold)
     - mV
     - 
     - extracted
   * - Blanking of a background slot, ``hold`` rising to ``valid`` rising (``recal`` bench)
     - 1.5
     - 1.5
     - 1.5
     - us
     - at most 2.5 (own row)
     - extracted, logic cosimulated
   * - Code changes over four slots, part 0.05 mV from the boundary of code 32, ``sense`` 30 mV above, below or alternating
     - 1
     - 1
     - 1
     - 
     - at most 1 (own row)
     - extracted, logic cosimulated
   * - Trip error twelve slots after a 3 mV offset step, at k = 2
     - -0.20 (slow_cold)
     - -0.19
     - -0.15 (fast_hot)
     - mV
     - within 1 (own row)
     - extracted, logic cosimulated
   * - Latency of a 10 mV step on ``sense`` at any cycle of a slot, beyond the blanking
     - 
     - -80
     - -80 (every corner)
     - ns
     - at most 40 (own row)
     - extracted, logic cosimulated
   * - Two-channel macro, trip error of each channel on rising and falling ramps, nominal devices (``dual`` bench)
     - -0.68 (fast_hot)
     - 0.56
     - 0.56 (tt)
     - mV
     - within 2 (own row)
     - extracted, logic cosimulated
   * - The same, two mismatch samples at each corner
     - -0.50 (tt)
     - 0.48 (sigma)
     - 0.75 (fast_hot)
     - mV
     - within 2 (own row)
     - extracted, logic cosimulated
   * - Two-channel supply current after calibration, ``period`` at 0
     - 317.0 (fast_hot)
     - 321.0
     - 323.5 (slow_cold)
     - uA
     - at most 330 at tt (own row)
     - extracted, logic cosimulated
   * - Movement of B's trip point while A's ``sense`` toggles 20 mV either side of its line at 1 MHz (``crosstalk`` bench)
     - 1.10 (tt)
     - 1.10
     - 1.48 (slow_cold)
     - uV
     - at most 200 (own row)
     - extracted
   * - Pair mode, latency of a 10 mV step on ``sense`` to ``out_a`` at any cycle of A's slot (``pair`` bench)
     - 21.5 (slow_cold)
     - 22.7
     - 29.6 (fast_hot)
     - ns
     - at most 40 (own row)
     - extracted, logic cosimulated
   * - Pair mode, time with ``valid_a`` or ``valid_b`` low after ``done``
     - 0
     - 0
     - 0 (every corner)
     - ns
     - none (own row)
     - extracted, logic cosimulated
   * - Clock cycles in which both channels are blanked, every k from 2 to 15 (logic testbench)
     - 
     - 0
     - 
     - cycles
     - none (own row)
     - RTL
   * - DC gain from sense to the gain node
     - 60.5 (slow_cold)
     - 61.9
     - 62.7 (fast_hot)
     - dB
     - at least 55 (own row)
     - extracted
   * - Input-referred noise, 1 Hz to 10 GHz, estimate from ``.noise``
     - 40.3 (tt)
     - 40.3
     - 43.5 (fast_hot)
     - uV rms
     - stretch 200
     - extracted, estimate
   * - Input-referred noise above 1 kHz, estimate
     - 33.8 (tt)
     - 33.8
     - 36.4 (fast_hot)
     - uV rms
     -
     - extracted, estimate
   * - Input-referred noise from 1 Hz to 1 kHz, estimate
     - 21.2 (slow_cold)
     - 22.0
     - 23.8 (fast_hot)
     - uV rms
     -
     - extracted, estimate
   * - Input-referred flicker noise per decade, 1 to 10 Hz, estimate
     - 12.2 (slow_cold)
     - 12.7
     - 13.7 (fast_hot)
     - uV rms
     -
     - extracted, estimate
   * - Frontend systematic offset, nominal devices (``signoff/frontend.toml``)
     - -0.24 (fast_hot)
     - 0.06
     - 0.14 (slow_cold)
     - mV
     - within 0.5
     - extracted
   * - Trim DAC output difference within a quarter unit after the MSB step (``signoff/trim_dac.toml``)
     - 3.14 (tt)
     - 3.14
     - 3.25 (slow_cold)
     - ns
     - at most 300 (own row)
     - extracted
   * - DAC units' current within 1% of final after the supply ramp, the slower of both references, each loaded as in the two-channel macro (``signoff/bias_mirror.toml``)
     - 414 (slow_cold)
     - 489
     - 644 (fast_hot)
     - ns
     - at most 1000 (own row)
     - extracted
   * - Second DAC reference against the first, 100 (``idac_b`` / ``idac`` - 1), 10 mismatch samples a corner (``signoff/bias_mirror.toml``)
     - -1.35 (slow_cold)
     - 0.71 (sigma)
     - 0.74 (slow_cold)
     - %
     - within 3 (own row)
     - extracted
   * - ``inp`` within 0.1 mV of ``sense`` after ``cal`` falls (``signoff/input_mux.toml``)
     - 9.5 (tt)
     - 9.5
     - 10.2 (fast_hot)
     - ns
     - at most 200 (own row)
     - extracted
   * - Model trip point against the transistors, worst of 64 codes (``model`` bench)
     - 0.012 (tt)
     - 0.012
     - 0.029 (slow_cold)
     - mV
     - at most 0.4
     - model against extracted
   * - Trim DNL, worst code (``model_blocks`` bench)
     - 0.038 (fast_hot)
     - 0.057
     - 0.078 (slow_cold)
     - steps
     - within 0.5 (own row)
     - model
   * - Step change of the drawn DAC under a 60 mV/mm threshold gradient in x and y, and under a bowl reaching 60 mV/mm at the array's edge (``model_blocks`` bench)
     - -0.027 (slow_cold, bowl)
     - -0.025 (bowl)
     - 3.0e-5 (slow_cold, x)
     - steps
     - within 0.1 (own row)
     - model, drawn positions
   * - Residual offset over 10,000 mismatch draws with decision noise
     - -0.66 (slow_cold)
     - 0.207 (sigma)
     - 0.48 (tt)
     - mV
     - within 2, stretch 1
     - model, schematic blocks
   * - Two-channel calibration logic, setup slack with 5% derate (``flow`` bench)
     - 7.90 (slow library)
     -
     - 9.15 (fast library)
     - ns
     - at least 0
     - routed logic, extracted RC
   * - Two-channel calibration logic, hold slack with 5% derate (``flow`` bench)
     - 0.125 (fast library)
     -
     - 0.368 (slow library)
     - ns
     - at least 0
     - routed logic, extracted RC

The rows above also hold with the bench current 15% low or high (14.45 and 19.55 uA).
``signoff sim signoff/autotrim.toml trim delay supply ripple noise channel --corner
tt,slow_cold,fast_hot --at bench_bias=14.45u,19.55u --samples 0`` on revision 9912554
met every row of those benches on nominal devices. The tightest were the threshold shift
(0.91 mV against 1 mV) and the pair headroom (170 mV against 150 mV) at slow_cold with the
current high, and the falling delay from 0.3 V (34.6 ns against 40 ns) at fast_hot with
the current low. The supply current rises to 217 uA at tt with the current high.

The supply current includes the 17 uA of ``ibias``. Its min and max come from the four
mismatch samples at each corner of the ``channel`` bench, whose post prints the current at
every corner although the specification asks for it at tt only. The ripple margin is the
least distance of ``out`` from half the local supply while the rail carries 60 mVpp at
250 MHz behind 2 Ohm and 1 nH. The noise is an estimate because ngspice has no periodic
noise analysis and its devices are silent in transient. The ``noise`` bench takes the
integrated rms output noise at the gain node (``onoise_total``, which ngspice gives in
volts) from 1 Hz to 10 GHz at the calibrated trip point and divides it by the DC gain. The
band starts at 1 Hz because a tile watches its rail for about a second after calibration.
The parts above and below 1 kHz and the flicker noise from 1 to 10 Hz are read from the
spectrum of the same run, so an integrator can extend the band to a longer watching time
by adding about 13 uV rms in quadrature for every decade below 1 Hz. Before revision
85045fa the bench took the square root of ``onoise_total`` as if it were in squared volts
and started at 1 kHz, so it printed 169 to 187 uV, about four times the true figure.

The ``recal`` bench runs the whole channel with the logic cosimulated and ``period`` at 2,
a slot every 6.4 us, in four cases at every corner. Before the transient a DC sweep of the
plant (the follower replicas of the large-offset bench) finds the calibration-mode
boundary of code 32, and the part is planted 0.05 mV to the side where code 32 decides
high (own row ``recal_boundary``, within 0.1 mV). Cases 1 and 2 park ``sense`` 30 mV above
and below the line for four slots. Case 3 parks it above before each up test and below
before each down test, which is the phase in which a gain node left over from normal
mode would push every test toward a change (the plan's "alternating between slot pairs",
taken at its worst). In every case and corner the search ended at 31, since its trials do
not resolve 0.05 mV, the first up test moved the part to 32 and the code then held, one
change in four slots. Once outside CI, case 3 also ran at tt with ``sense`` above the line
for the first slot pair and below it for the second (a scratch copy of the stimulus on
revision efd970d), with the same result. Case 4 steps the plant by 3 mV after the search and runs fifteen
slots, and the trip point is taken as the mean of a rising and a falling ramp of
``sense`` after the twelfth. The code fell one step every second slot, from 31 to 27, and
the trip point ended within 0.20 mV of the line. Each slot also carries one latency step,
``sense`` moving from 30 mV on one side to 10 mV on the other, 80 ns into one cycle, and
the cases together cover every cycle from the one before ``hold`` rises to cycle 25. The
worst step is the one 20 ns before ``hold`` rises, which the latch closes on before the
comparator answers, so it reaches ``out`` 1.42 us later, 80 ns inside the blanking.
The twelve runs take about 2,300 CPU seconds, the longest (case 4) about 390 s.

The ``recal_drift`` bench repeats the start-up search at -20 C at DC on a part planted with
12 mV of either sign, heats it to 105 C and then makes sixteen slot decisions at DC as the
logic makes them, alternating up and down tests. The plant is a threshold shift that
stays constant over temperature, because the replicas that size it run at the bench's
temperature. Without slots the part trips 0.67 to 1.68 mV off at 105 C, and with them
within 0.36 mV.

The ``dual`` bench runs the two-channel macro with ``autotrim_dual_cal`` cosimulated
behind one d_cosim instance: the supply ramp, one reset release, both searches at once,
then ramps of ``sense_a`` and ``sense_b`` at 4 mV/us across their lines and back, in
opposite directions. It runs on nominal devices and two mismatch samples at every corner.
Both searches took 3.97 us and ended together, and every output was right at the first
clock after ``done``. The two channels draw 321.0 uA at tt with ``period`` at 0, against
186 uA for the one-channel tile, because they share the bias mirror. A DC operating point
of the schematic at tt, each block on a supply of its own (outside CI), puts 65 uA in the
bias mirror (the 17 uA of ``ibias``, its 17 uA copy into ``vbn``, the replica and the two
DAC references of 5.1 uA each) and 125 to 130 uA in each frontend with its DAC units.
That leaves 9 uA of the 330 uA row at tt, and 6.5 uA on the highest of the mismatch
samples (323.5 uA at slow_cold).

The ``crosstalk`` bench sets both codes by a DC search, finds B's trip point and the
slope of B's gain node with a DC sweep of ``sense_b`` in 5 uV steps, then holds
``sense_b`` 20 uV below that trip point for 4 us while A's ``sense`` toggles 20 mV either
side of A's line at 1 MHz with 1 ns edges. A deviation dV of the gain node flips B's
decision exactly when ``sense_b`` lies within dV over the slope of its trip point, so that
ratio is the trip point's movement while the node stays on the linear part of the sweep,
which the bench checks. The 20 uV keep B's output off its threshold, where it chattered
on every edge of A at fast_hot and took four times as long, and change the slope by about
a percent. A's edges kick B's gain node by at most 1.96 mV (fast_hot), which moves B's
trip point by at most 1.48 uV (slow_cold), under a hundredth of the 0.2 mV row. A's edges
also reach ``sense_b`` itself, about 1 mV for a nanosecond at tt behind its 10 kOhm
source, and the figure includes that.

The ``pair`` bench runs the macro with ``pair`` high and ``period`` at 2, ``sense`` and
``thr`` driven on the A side only. From the cycle before ``hold_a`` rises to cycle 16,
``sense`` steps 80 ns into every cycle, alternately from 30 mV above the line to 10 mV
below it and from 30 mV below to 10 mV above. ``out_a`` shows channel B throughout A's
slot and answered every step within 29.6 ns (fast_hot), the normal delay of an open
channel, and ``valid_a`` and ``valid_b`` never fell after ``done``. The bench steps around
A's slot only, because every decision edge of the two channels rings the bench rail for
a few nanoseconds at 10 ps steps and a second window would double its run time. B's
multiplexer is the same cell, and the logic testbench checks ``sel_b`` and ``valid_b``.

Stability and start-up
----------------------

No row for either applies. The IP contains no feedback amplifier, so there is no loop
whose phase margin could be shown. No block biases itself. Every current, the DAC
reference included, is derived from the 17 uA that the bench sinks from ``ibias``, so there is no
second operating point to start from. The ``channel`` bench ramps ``ibias`` with the supply,
and the calibration plot below shows the channel coming up and calibrating from that ramp.

Area
----

Every analog block is drawn. The area below is the sum of the drawn blocks' bounding boxes
and the placed logic's cell area, labelled as such because it leaves out the wiring between
the blocks, the output inverter, the output latch and the eight control buffers (kit
cells of about 93 um2 together, for each channel), and in the two-channel macro the
output multiplexers and the pair switches.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area
     - Source
   * - Frontend (followers, pair, masters, copies, NMOS mirror)
     - 5,299 um2
     - bounding box of the drawn layout
   * - Trim DAC (unit array, cascodes, switches, the kit's inverters)
     - 4,251 um2
     - bounding box of the drawn layout, 210.3 by 20.2 um
   * - Bias mirror (bias rows, replica pair, both DAC references, rppd resistors)
     - 2,812 um2
     - bounding box of the drawn layout, 68.1 by 41.3 um
   * - Input switches (three transmission gates, the kit's inverter)
     - 292 um2
     - bounding box of the drawn layout, 15 by 19 um
   * - Calibration logic with the background slots, one channel, placed and routed
     - 5,804 um2 of cell area (380 cells, fill cells not counted)
     - ``flow`` bench on revision 668e33a, stock flow at 45% core utilisation in a 145 by 145 um die
   * - Sum of the drawn blocks' bounding boxes and the placed logic, one channel
     - 18,458 um2
     - labelled sum, no wiring between blocks
   * - Two-channel logic (both searches, one slot counter), placed and routed
     - 10,317 um2 of cell area (715 cells, fill cells not counted)
     - ``flow`` bench on revision b206c09, stock flow at 50% core utilisation
   * - Two-channel macro: two frontends, two trim DACs, two input switches, one bias mirror and the two-channel logic
     - 32,813 um2
     - labelled sum, no wiring between blocks

The bounding boxes are the ``area_um2`` figures of ``signoff run`` on each block's own
configuration (frontend and trim DAC on revision 6ac3769, 2026-12-26, the input switches
on revision 3003542, the bias mirror with its second reference on revision b206c09), and
``layout/rules.py`` prints the same figures. The stock flow now places the two-channel
logic. The one-channel figure is from revision 668e33a. Since then the channel's search
and slot sequence have moved into a module that both tops use, and a yosys equivalence
check of the one-channel module against the former one matched on all 74 points (run
once, outside CI). The trim DAC's 97 long
unit sinks (0.3 by 13.5 um) sit in nine rows 1.56 um apart, with the rows in facing pairs
around one ``idac`` line and a substrate tie shared by each two rows. The group nets run on
Metal4 over the array, and one slice per group below it holds the group's cascode,
switches and kit inverter. The own row ``dac_area`` holds the DAC at 6,000 um2 at most.
The first drawing of the DAC took 24,356 um2, with gate and group tracks beside every row
and the group wiring at the block's edges.

Plots
-----

Every plot below is drawn by ``benches/datasheet_plots.py`` from the run folders named
with it. ``make plots`` reruns the transistor runs into ``build/plots/`` and draws every
plot, and ``make plots-transistors PLOT_RUNS= DELAY_RUNS=...`` draws from a recorded run
instead. A missing run folder or file stops the script with an error, and no picture is
written then. The plots up to the model's residual were made by ``make plots PLOT_JOBS=4`` on revision
6ac3769 (2026-12-26, 23 minutes on four cores), in which ``signoff sim`` extracted every
analog block from its drawn layout. That was before the output latch was added, which
moved the sign-off delays by less than 0.3 ns and left the calibration unchanged. The
slot and heating plots name their own runs.

Delay against overdrive
~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/delay_overdrive.png

   Propagation delay into 50 fF against the overdrive past the calibrated trip point, each
   edge stepping from 30 mV on the far side. Transistors, every analog block extracted.

Run ``signoff sim signoff/autotrim.toml delay --corner tt,slow_cold,fast_hot --at
overdrive=0.002,0.005,0.01,0.02,0.05 --samples 0 -j 2 --out build/plots/delay``. Below
10 mV the bench lengthens its transient so that a slow output still crosses inside it. At
10 mV the runs repeat the CI figures exactly. The delay rows are judged at every point of
the sweep, so the command reports them missed at 2 and 5 mV, where the 40 ns limit does
not apply.

Trip point against supply
~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/supply_trip_point.png

   Change of the trip point from its value at 1.2 V, at the code that the corner's own
   calibration found and at codes 0 and 63 (the legend gives each case's trip point
   against the line at 1.2 V). Transistors, every analog block extracted.

Run ``signoff sim signoff/autotrim.toml supply --corner tt,slow_cold,fast_hot --samples 0
-j 2 --out build/plots/supply``. Its figures equal those of the CI run.

Calibration at tt
~~~~~~~~~~~~~~~~~

.. figure:: plots/calibration_tt.png

   Whole channel at tt with the logic cosimulated: supply ramp, reset release, the search
   of the trim code, ``cal`` and ``done``, then slow ramps of ``sense`` across the line.
   Transistors, every analog block extracted.

Run ``signoff sim signoff/autotrim.toml channel --corner tt --samples 0 --out
build/plots/channel``. At tt with nominal devices the search keeps code 32: the MSB trial
leaves ``out`` high, and every later trial (48, 40, 36, 34, 33) takes it low.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/model_trip_points.png

   Trip point against the line at every code, transistors (whole channel, nominal devices)
   and model (normal mode and calibration mode), and the model's difference from the
   transistors. Model parameters from block simulations at each corner, every analog
   block extracted.

Run ``signoff sim signoff/autotrim.toml model --corner tt,slow_cold,fast_hot --samples 0
-j 4 --out build/plots/model`` (``make plots-model``). The worst difference is
0.010, 0.030 and 0.021 mV at tt, slow_cold and fast_hot. ``doc/model_records.rst``
describes the model and its records.

.. figure:: plots/model_residual.png

   Residual offset after calibration over 10,000 mismatch draws at each corner, with DAC
   unit mismatch and decision noise. Model, schematic blocks.

Run ``make model-residual`` (seed 20261225). No draw lies beyond 1 mV, and the worst is
-0.66 mV at slow_cold. The decision noise is the model's estimate from 1 Hz in volts
(44 to 47 uV). The record before revision 85045fa used four times that noise and had one
draw in 10,000 at -1.20 mV.

Background slot at tt
~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/recal_slot_tt.png

   The second slot of the ``recal`` bench's case 2 at tt, a down test at code 32 with
   ``sense`` parked 30 mV below the line: the start code 30 drives ``decision`` high, the
   test code 32 keeps it high (the part sits 0.05 mV on that side), the code stays, and
   ``out`` holds low until ``hold`` falls. The step of ``sense`` at 2 us is the slot's
   latency step, which lands after ``valid`` in this case. Whole channel, every analog
   block extracted, logic cosimulated.

Run ``signoff sim signoff/autotrim.toml recal --corner tt --at case=2 --samples 0 --out
build/plots/recal`` (part of ``make plots-transistors``). The plot was drawn by
``python3 benches/datasheet_plots.py recal`` from that run on revision 44ea37c, whose
bench, channel and logic are those of revision 668e33a.

Pair mode at tt
~~~~~~~~~~~~~~~

.. figure:: plots/pair_tt.png

   The ``pair`` bench at tt around A's first slot: ``sense`` steps across the line in
   every cycle, and ``out_a`` follows it throughout, showing channel B while ``hold_a`` is
   high. ``valid_a`` stays high. Two-channel macro, every analog block extracted, logic
   cosimulated.

Run ``signoff sim signoff/autotrim.toml pair --corner tt --samples 0 --out
build/plots/pair`` (part of ``make plots-transistors``). The plot was drawn by
``python3 benches/datasheet_plots.py pair`` from the ``pair`` run at tt of the CI's
``signoff run`` on revision b206c09.

Heating with background slots
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/model_heating.png

   Trip error of parts with 12 mV of offset of either sign, calibrated at -20 C while
   the die heats to 105 C in 10 ms, with slots at k = 9 and without. Model, schematic
   blocks.

Run ``make model-heating``. ``doc/model_records.rst`` gives the record and its figures.

Layout
~~~~~~

.. figure:: plots/blocks_layout.png

   The drawn blocks side by side with the kit's layer colours: frontend, trim DAC, bias
   mirror and input switches.

Drawn by ``make layout-plot`` from the four GDS files in ``build/layout/``, which the
scripts in ``layout/`` write.
