valid rose a cycle after done
=============================

The first slot logic set ``valid`` only in the idle phase of the slot sequence, from
``hold`` being low. After the start-up search that took one extra edge, so for one cycle
``done`` was high with no slot running and ``valid`` still low, and with slots off
``valid`` trailed ``done`` by a cycle. The testbench checks ``valid`` against ``done`` on every
edge of the search.

The search now sets ``valid`` in the same edge as ``done``. After a slot it still rises one
cycle after ``hold`` falls, when the output latch has had a cycle to pass ``decision``.
