Slot waits from the small-overdrive delay sweep
===============================================

A background slot makes one decision at a single code step, so its test sees at most half
a step of overdrive and often much less (0.35 mV at fast_hot for a part half a step from
a boundary, and nothing at all on the boundary). Before the slot the channel is in normal
mode with ``sense`` 30 mV or more from the line, so the gain node sits at a rail, and which
rail depends on the side ``sense`` was on. A test that starts from the wrong rail has to
slew the gain node across at that small overdrive. We therefore measured how long that
takes and sized both waits of the slot from it.

The sweep
---------

``make slot-delay`` runs ``benches/slot_delay.sp`` through ``signoff sim
signoff/records.toml slot_delay --corner fast_hot``, on the channel with every analog block
extracted from its layout. The deck calibrates at DC, finds the trip point in normal mode,
and then steps ``sense`` with a 1 ns edge from 100 mV on the far side of the trip point to
0.1, 0.15, 0.2, 0.3, 0.4, 0.5 and 0.7 mV past it, rising and falling. The delay runs from
the input's midpoint to the output inverter at half the rail, into the benches' 50 fF. The
sweep ran before the output latch was added, when the inverter drove ``out`` directly. It
now drives ``decision``, which the logic reads, so the figures hold for the slot. fast_hot is the
corner that the plan names, where the pair's gain is lowest, and it is the slowest here too.

Revision b3898bc (2026-12-26) gave, at fast_hot (about 30 minutes on one core), and at
slow_cold for comparison (``make slot-delay SLOT_DELAY_CORNERS=slow_cold`` on revision
03886a4, whose deck and channel are the same):

============  ===============  ===============  ===============  ===============
Overdrive     fast_hot rise    fast_hot fall    slow_cold rise   slow_cold fall
============  ===============  ===============  ===============  ===============
0.1 mV        331 ns           307 ns           164 ns           198 ns
0.15 mV       277 ns           257 ns           133 ns           165 ns
0.2 mV        242 ns           226 ns           114 ns           143 ns
0.3 mV        199 ns           187 ns           91 ns            117 ns
0.4 mV        172 ns           163 ns           77 ns            100 ns
0.5 mV        154 ns           146 ns           67 ns            89 ns
0.7 mV        129 ns           124 ns           55 ns            73 ns
============  ===============  ===============  ===============  ===============

The delay follows about 130 ns plus 20 ns mV over the overdrive, so it is shorter at small
overdrive than the 23 ns plus 120 ns mV that was estimated for the channel before its
masters were widened and its blocks drawn. A step from 100 mV saturates the followers and
the mirrors more than a slot's start code does, so these figures are an upper bound for
the slot.

Start code
----------

Even 0.1 mV resolves well inside the blanking, but the dead band must still be the same in
every slot, whichever rail the gain node starts on. The slot therefore first applies a
start code two steps past the test code on the side where the test keeps the code (c + 3
for the up test at c + 1, and c - 2 for the down test at c). A part at its code sees at
least two steps there, about 1.3 mV, so the gain node reaches that rail within the 129 ns
of 0.7 mV from either side. A test then changes the code only when its overdrive toward
the change exceeds what the test wait resolves from that rail, and a steady part keeps its
code whichever side ``sense`` was on.

Waits
-----

The logic holds the start code for ``SLOT_START_WAIT`` = 4 cycles (400 ns), three times
the 129 ns of 0.7 mV. The test code then stands for ``SLOT_TEST_WAIT`` = 8 cycles. The
decision is read through the two-flop synchroniser, so the value taken is the one at the
clock edge two cycles before the decision, about 595 ns after the test code reaches the DAC
(its drivers and settling take about 5 ns). That is 264 ns more than the 331 ns of 0.1 mV,
so the dead band lies below 0.1 mV, and the model takes 0.1 mV as its bound.

``cal`` falls with the decision, ``hold`` two cycles later and ``valid`` one cycle after
that, so the blanking from ``hold`` rising to ``valid`` rising is 4 + 8 + 3 = 15 cycles,
1.5 us at 10 MHz.

Start-up search
---------------

A search trial lasts five cycles, and its decision is also read two cycles before the
decision edge, so the comparator has about 295 ns after each code change. The sweep
resolves 0.15 mV from a rail in 277 ns (rising) and 257 ns (falling), a margin of 18 ns,
and 0.1 mV needs 331 ns, 36 ns more than a trial has. A trial with less than about 0.12 mV
of overdrive can therefore keep the previous trial's decision. That moves the final code
by at most one step for a part within about 0.12 mV of a boundary, which the residual rows
include, since they run the search on the transistors at every corner.
