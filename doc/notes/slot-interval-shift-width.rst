Slot interval wrapped for the long periods
==========================================

The slot interval's last count was written as ``(1 << (period + 4)) - 1``. The shift
amount is self-determined, so ``period + 4`` was a 4-bit sum and wrapped for k = 12 to 15
(16 to 19 became 0 to 3). At k = 12 the last count was 0, so a slot was due on every
edge after ``done`` and the channel stayed blanked nearly all the time, with ``hold`` back
high one cycle after each slot ended. Verilator's lint passed it. The testbench caught it
when the slot reference expected the first slot 2^16 cycles after ``done``.

The sum is now taken in five bits (``5'(period) + 5'd4``), which holds 19. The testbench
follows every k from 2 to 15, two intervals for the long ones.
