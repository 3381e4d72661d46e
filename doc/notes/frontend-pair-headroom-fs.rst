Frontend pair headroom with fast NMOS and slow PMOS
===================================================

The pair's Vds is the master node less the tail, and the tail sits one pair Vgs below the
follower outputs. At slow_cold (ss, 1.08 V, -20 C, both inputs at 0.33 V) the masters'
slow PMOS take the most Vsg, but the slow pair also needs more Vgs and pulls the tail down
with it, so the two partly cancel. With fast NMOS and slow PMOS (fs) the masters still take
their slow Vsg while the fast pair's low Vgs holds the tail up. The three sign-off corners
never combine the two, so the own row ``pair_headroom`` (150 mV) saw 161 mV while fs lost
the margin.

An operating point of the schematic channel at code 32, 1.08 V, -20 C and both inputs at
0.33 V gave the pair:

.. list-table::
   :header-rows: 1

   * - Process
     - 17 uA bench current
     - 19.55 uA (15% high)
   * - ss
     - 161.2 mV
     - 152.8 mV
   * - fs
     - 145.6 mV
     - 137.1 mV

Choice of lever
---------------

We compared the two levers on the same operating point (fs, 19.55 uA, schematic). Neither
costs supply current.

.. list-table::
   :header-rows: 1

   * - Change
     - Pair Vds (mV)
   * - none (masters and copies 64 um by 0.5 um, followers 100 um by 1 um)
     - 137.1
   * - masters and copies 80 um by 0.5 um
     - 146.8
   * - masters and copies 96 um by 0.5 um
     - 153.7
   * - masters and copies 128 um by 0.5 um
     - 165.2
   * - masters and copies 80 um by 0.4 um
     - 149.9
   * - masters and copies 64 um by 0.4 um
     - 141.1
   * - followers 150 um by 1 um
     - 150.4
   * - followers 200 um by 1 um
     - 161.1
   * - followers 100 um by 0.8 um
     - 142.9

The shorter masters have a higher threshold, so at 0.4 um the same W/L gives about 6 mV
less than at 0.5 um and a shorter device buys nothing.

Larger followers load the input behind its 10 kOhm source and add well area on fp, which
only the follower current source lifts on a rising step from the far end of the input
range (see "Frontend delay from the far end of the input range"). At 150 um the follower's
gate capacitance grows from 520 to 704 fF at tt for 13 mV of headroom. The masters' extra
gate sits on nodes that their own diodes drive. At 96 um the master node carries 433 fF of
master and copy gate instead of 319 fF, while the master's gm rises from 458 to 507 uS, so
its time constant grows by about a quarter. The larger masters also lower their flicker
noise, which the far-end fix had raised by shortening them.

Fix
---

The masters M4, M5 and their copies M11, M12 are 96 um by 0.5 um, drawn as the same eight
fingers per device at 12 um instead of 8 um, so the common-centroid pattern, the dummies
and the labels are unchanged. The frontend grows from 5,055 to 5,299 um2. On the schematic
at fs, 1.08 V, -20 C and 19.55 uA the pair keeps 153.7 mV, 16.6 mV more than before.

With every block extracted (revision 7219925, ``signoff sim signoff/autotrim.toml trim
delay supply ripple noise --corner tt,slow_cold,fast_hot --samples 0`` and the crossing
runs' fs cases), the pair keeps 177 mV at slow_cold (161 mV before), 170 mV at slow_cold
with 19.55 uA (153 mV in CI before), 162 mV at fs with 17 uA and 154 mV at fs with
19.55 uA. The delay grew by 0.2 to 1.8 ns. The worst step is still the falling one from the far end at fast_hot, now
30.6 ns (30.1 ns before), and 34.4 ns with the bench current 15% low (33.8 ns in CI). The
noise estimate at slow_cold fell from 187 to 181 uV, the DC gain rose from 60.2 to 60.5 dB,
and the frontend's systematic offset at fast_hot moved from -0.25 to -0.24 mV.
