Input switches: a via off the 5 nm grid on the inverter's input
===============================================================

The first DRC run of the input switches failed the kit's off-grid checks on Metal2 and
Via1 (metal2_drw_Offgrid, via1_drw_Offgrid). Everything else was clean, and LVS matched
at once with the kit's sg13g2_inv_1 placed as an instance.

We had centred the Via1 on the inverter's input pin at x = 467 nm in the cell, the middle
of the pin's Metal1. The edges of a 190 nm via and of its pads around that centre then
fall off the 5 nm drawing grid. The stub on the pin now sits at (470, 1690) nm, still
well inside the pin's Metal1, and DRC is clean. Since the via's and the pads' half sizes
are multiples of 5 nm, a stub centred on the grid keeps them all on it.
