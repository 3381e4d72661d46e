DAC array: lone units end their diffusions
==========================================

Every unit sink of the DAC is one finger with its source on ``vss``, so two neighbours on
one diffusion share a strip. A ``vss`` strip can be shared by any two units, but a drain
strip only by two units of the same group. On a diffusion that begins and ends on
``vss``, each group therefore appears an even number of times. A dummy does not help,
because LVS drops a dummy only when every terminal, bulk included, sits on one net, and
a dummy beside a drain strip has its drain on that group's net.

Bit 0, the fixed unit and the centring unit are alone in their groups, and bit 1 cannot
be a pair and still be centred in y with bit 0 in the centre cell. These five units get a
diffusion that ends on their own drain. In the centre row ``UF`` and ``U0`` share a
``vss`` strip with their drains at both ends of a short diffusion, and ``UC`` begins the
diffusion to its right. The bit 1 units sit one row above and one row below the centre,
each at the end of its diffusion. Every other diffusion end is a dummy on ``vss``, and
every group of two or more units keeps the array's centroid in x and y.

A break between diffusions costs 0.3 um of space and one more 0.38 um strip. The breaks
of the centre row sit on both sides of bit 0, and those of the rows above and below the
centre mirror each other, so the centroids stay exact.
