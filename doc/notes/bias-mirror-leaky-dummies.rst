Bias mirror dummies that leaked into the replica tail
=====================================================

The first bias mirror layout had four dummies between a signal strip and a rail strip,
each with its gate on the rail: one beside XMS (``upper`` to ``vdd``), one beside the odd
XMY finger (``side`` to ``vdd``) and two inside the NMOS bias row (``replica_tail`` to
``vss``). LVS matched once they were added to the schematic, but the DAC reference at
fast_hot rose from 4.1074 uA to 4.1281 uA, by 0.5%, both on the schematic with the dummies
and on the extracted netlist. With one dummy at a time made leaky in the schematic, the
two NMOS dummies gave 4.1274 uA and the PMOS ones about 0.01% each. At fast_hot an off lv
NMOS sinks enough current beside the replica tail to raise its current by about 0.5%, and
the difference current follows it.

Every dummy that touches a signal strip now has its drain and source on that strip. The
bias rows became ``SPPFFFFPP`` (XMS at the end) and ``TNNT``, and the odd XMY finger moved
to the end of the mirror row. The extracted DAC reference is now 5.0950, 5.9116 and 4.1078
uA at tt, slow_cold and fast_hot, within 0.01% of the schematic before the layout.
