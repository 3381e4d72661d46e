Recalibration bench: the logic at DC and after a reset
======================================================

The recalibration bench plants its part at the calibration-mode trip point of code 32,
which it finds with a DC sweep of the plant before the transient. The first sweep came
out with `decision` pinned high over the whole range. In a DC analysis the cosimulated
logic does not apply its reset and drives every output low, so the sweep ran at code 0
in normal mode. The bench now forces `code5` and `cal` high through 0.1 Ohm for the
sweep, against the logic's 200 Ohm. The resistors are 1 TOhm in the deck, and the
control block sets them back before the transient.

The first transient, which followed that sweep after a `reset`, ran 33 us with
`period` at 2 and no slot at all. The four `period` bits were constant sources into the
logic's input bridge, which then saw no event, so the logic read 0. The bits now come up
with the supply ramp, as a tile's tie-offs would. The bench also undoes its DC changes
with `alter` now, so the transient needs no `reset`.

With at most 20 ns steps, case 2 at tt then stopped 0.9 us into its first slot with
"timestep too small", 0.29 us after the test code was applied, with or without the
`reset`. It ran with at most 10 ns, which costs about 15% more time. Every run also prints one warning that
the logic's time ran ahead of ngspice's at 1.8 us, during the start-up search. The
search still takes the channel bench's 3.97 us from reset release to `done`.

Two further effects of the bench itself:

- With `option interp` and a maximum step above the print step, ngspice wrote garbage
  for the whole run (the rail at 386 V, `hold` at -48 kV) while the simulation itself
  was right. The bench writes the solver's own points, which the measurement
  interpolates.
- When `cal` switches the input, the `sense` and `thr` nodes ring by up to 15 mV for a
  few nanoseconds behind their 10 kOhm and 2 kOhm, and crossed each other in the first
  run. The latency steps are therefore timed at the bench's sources.
