DAC layout: inverter via stubs and one-track spines
===================================================

The first DRC run of the drawn DAC found 86 errors in four rules, all in the wiring of the
kit's inverters and of the two output nets. LVS matched on the same run.

The Via1 on each inverter's input pin sat at 467 nm from the cell origin, off the 5 nm
drawing grid (metal2_drw_Offgrid, via1_drw_Offgrid). The Metal2 stubs from the pins to
their tracks also ended only 35 nm past the via, where M2.c1 asks for 50 nm at an end.
The input via now sits at 465 nm, and every stub runs 150 nm past its via.

The spines of ``trim_p`` and ``trim_n`` reach one track each, in the switch band, so the
Metal3 piece was only 0.26 by 0.29 um and failed the minimum area M3.d (0.144 um2). A
spine on a single track is now drawn 0.6 um long. The frontend has no such spine, and its
GDS is unchanged. DRC is clean after both fixes.
