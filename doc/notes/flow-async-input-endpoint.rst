Asynchronous inputs left an endpoint without a clock
====================================================

The constraints first bounded ``out`` and ``rst_n`` with ``set_max_delay
-ignore_clock_latency`` alone, since neither has a clock to be timed against. The timer
did time both bounds, but ``check_setup`` still listed the first flop of the ``out``
synchroniser as an unconstrained endpoint. A path delay with no clocked start point
does not count as a constraint there, while ``rst_n`` got away with it because its
endpoints are recovery checks. The constraints now also give both inputs a zero input
delay on ``clk``, which gives the endpoint a clock. The 10 ns bound still replaces the
single-cycle setup check, and their hold and removal checks stay dropped. The slack
script requires ``check_setup`` to be clean at both corners.
