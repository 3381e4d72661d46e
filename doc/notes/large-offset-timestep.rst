Large-offset bench: timestep too small at 10 ns steps
=====================================================

With the channel benches writing the solver's own points at steps of 10 ns at most,
the large-offset run at slow_cold with the negative plant stopped at 7.76 us, in the
falling ramp of ``sense``, with "timestep too small". The other five large-offset runs
and all thirteen channel runs finished. The large-offset bench now steps at most 5 ns,
which ran that case through in 59 CPU seconds on an idle machine (the runs that finished
at 10 ns took 60 to 89 s with every core busy).
