Resistor pads left open in the bias mirror layout
=================================================

After XRC was folded, LVS found ``lower`` joined to ``level`` and an rppd end on a net of
its own. The routing took a resistor's lower pad as one terminal and its upper pad as the
other, which holds for a straight bar, but a folded rppd has both pads at the same end.
Once the pads were taken from the PCell's Metal1 from left to right, LVS still found XRD's
left pad open, and DRC flagged M2.c1 at it. The Metal2 stub to the spine was drawn from
the spine towards larger x only, so a pad left of its spine got a Via1 with no Metal2 over
it. The stub now spans from the pad to the spine in either direction, and LVS and DRC are
clean.
