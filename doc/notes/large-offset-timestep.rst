Large-offset bench: timestep too small at 10 ns steps
=====================================================

With the channel benches writing the solver's own points at steps of 10 ns at most,
the large-offset run at slow_cold with the negative plant stopped at 7.76 us, in the
falling ramp of ``sense``, with "timestep too small". The other five large-offset runs
and all thirteen channel runs finished. At 5 ns steps that case ran through, but
in the next CI run the tt case with the positive plant stopped at 10 ps, on the plant's
behavioural source. The bench is back at its former 2 ns steps, with the output
interpolated as before, which every CI run before these two had passed. The channel
bench keeps 10 ns.
