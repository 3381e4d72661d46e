Frontend layout: dummies kept by LVS and small via pads
=======================================================

The first layout of the frontend failed LVS with two more NMOS and two more PMOS than
the schematic. The dummies at the ends of the input pair, the NMOS mirror and the
follower rows shared the end strip of their row, so their source and drain sat on a
signal net (trim_p, mid13, fp) while the gate was tied to a rail. Such a device is not
shorted, and the match keeps it. Only a dummy with every terminal on one net, bulk
included, is dropped.

Where a row ends on a rail (the masters on vdd, the tail on vss) the dummies still share
the end strip, with the gate on that rail. Every other row now gets its dummies on their
own diffusion, 0.3 um from the row, with gate, strips and tap on the bulk net (vss, vdd,
or the follower's own well). LVS then matched 28 devices and 9 ports.

The next DRC run found Metal2 islands under the minimum area of 0.144 um2. These were the
pads of the Via1 and Via2 stacks that join a substrate tie to the vss or vdd spine, and
the short track pieces of nets that reach a single via. Both pads are now 0.6 um long,
and DRC is clean.
