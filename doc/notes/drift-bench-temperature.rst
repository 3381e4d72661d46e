Drift runs fall back to the corner temperature after a reset
============================================================

The trim bench calibrates at one end of -20 to 105 C and measures at the other, and
the search calls `reset` before every decision. A small trial deck showed that ngspice's
`reset` reloads the circuit at the deck's `.temp`, so a temperature set once with
`option temp` holds only until the next reset. Written that way, the drift runs would
have taken place at the corner temperature and reported almost no drift. The bench
therefore sets the temperature again after every `reset`.

When the search and the trip-point sweep moved into the control scripts that the DC
benches share, the `option temp=$celsius` line in a sourced script made every `reset`
fail with "bad type given for option temp", even in benches that never reach the line:
ngspice replays the option lines of a sourced script at each reset, before `$celsius`
exists. The scripts set the temperature with `set temp = $celsius` instead. The trim
bench at tt printed the same figures, drift included, to every printed digit, before
and after the change (`signoff sim` of the trim bench, schematic, nominal and 20 samples).
