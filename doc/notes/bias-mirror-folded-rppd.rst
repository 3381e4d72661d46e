Folding XRC with the kit's rppd PCell
=====================================

XRC was first drawn straight, as its schematic gave it (0.5 by 100 um). Beside about 30 um
of transistors the bar set the height of the block, so we folded it. The rppd PCell with
three bends and a poly space of 0.4 um stopped inside its own code (``NameError: name 'w'
is not defined`` in ``rppd_code.py``), and KLayout wrote the part it had drawn. DRC then
failed pSD.b and EXTB.b beside the resistor, and LVS found one rppd instead of two, with
``lower`` and ``level`` shorted. With three bends at the least poly space of 0.18 um the
PCell pushes the contacts out of the body and changes the leg lengths, so its drawn length
no longer follows its ``l``.

XRC now has one bend at the default poly space, with legs of 49.635 um. The kit's model
counts a bend as 2 w / 1.85 + ps, so the folded resistor has 99.997 um of effective length
against 100 um before. Magic extracts it as ``l=49.635u w=0.5u b=1 ps=0.18u``, and the
schematic states the same. Both resistors lie across the top of the block and the area is
2,382 um2.
