A bench current arriving after reset release miscalibrated the channel
=======================================================================

The port table let ``rst_n`` rise as soon as the supply had ramped and said nothing of
``ibias``. A chip's bias generator may start after its power-on reset. With reset released
at 0.53 us and the bench current ramping from 1.5 to 2.0 us, the large-offset parts ended at
codes 48 and 15 at fast_hot (+2.2 and -3.4 mV) and further off at the other corners. The MSB
decision is read about 1.3 us after release, and with no current yet in the frontend
``out`` still sat high there, so the MSB trial was kept.

The port table and the datasheet now state that ``ibias`` must reach its value no later
than 0.8 us after ``rst_n`` rises. The channel benches take the arrival as the deck
parameter ``bias_late``, and the large-offset bench brings its current up at exactly 0.8 us,
so its rows hold the statement in every CI run. The sweep behind the limit is in
``doc/bias_arrival.rst``. A bias-ready input that holds the search until the current is
present would remove the limit and is left for a later revision.
