Power straps of the logic's flow need a 60 um core
==================================================

The first flow runs on the calibration logic used 30% core utilisation, which gave a
109 um square die for about 90 cells. Raising it to 55% gave a core 54 um wide, and the
flow stopped in the power grid step with PDN-0185: the platform's TopMetal2 straps,
75.6 um apart and starting 13.6 um in from the core edge, found too little width. At 45%
the core is about 60 um on a side, the grid is built, and the die is 95 um square. We
kept the platform's grid rather than writing our own for one small block.
