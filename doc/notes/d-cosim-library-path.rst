d_cosim library path in decks
=============================

A deck run with a wrong library path still ran to the end. d_cosim only prints
"Cannot open shared library" and leaves its outputs low, so the smoke deck printed
``code = 0`` as if a search had taken place. Every figure of the deck is now taken
relative to the rise of ``done``, which makes those measures fail when the logic is
missing.

ngspice expands neither environment variables nor control variables in the
``simulation`` string, and ``altermod`` cannot set a string parameter. The deck
therefore writes the path as ``$ROOT/build/cosim/autotrim_cal_cosim.so``, which signoff
replaces with the project root. For a run outside signoff, ``make cosim-smoke`` makes
the same replacement in a copy under ``build/cosim`` and runs that copy.
