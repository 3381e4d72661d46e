Metal3 spine below the minimum area
===================================

When the replica rows and the NMOS bias row were put into one band, DRC found a Metal3
piece of 0.075 um2 against the 0.144 um2 of M3.d. It was the spine of ``replica_tail``,
which now has a single track, so the spine shrank to the pad of its one Via2. A net whose
tracks all lie in one band is joined by its own track and needs no spine, so
``replica_tail`` is no longer in the spine lists.
