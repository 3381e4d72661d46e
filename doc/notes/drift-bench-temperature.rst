Drift runs fall back to the corner temperature after a reset
============================================================

The trim bench calibrates at one end of -20 to 105 C and measures at the other, and
the search calls `reset` before every decision. A small trial deck showed that ngspice's
`reset` reloads the circuit at the deck's `.temp`, so a temperature set once with
`option temp` holds only until the next reset. Written that way, the drift runs would
have taken place at the corner temperature and reported almost no drift. The bench
therefore sets the temperature again after every `reset`.
