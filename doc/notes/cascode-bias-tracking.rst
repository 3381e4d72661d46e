NMOS cascodes out of saturation when hot
========================================

The NMOS cascode gate ``vcn`` came from one bias unit (M21, about 4.2 uA) into a 1 by
10 um diode (M22). That diode is in strong inversion while M13 and M14 are in moderate
inversion, so ``vcn`` rose against ``mir`` from 0.17 V at slow_cold to 0.24 V when hot.
At 1.08 V the gain node trips near 0.55 V, and at ss and 105 C this left M18 0.172 V of
Vds against a Vdsat of 0.200 V. The own row ``dc_gain`` then missed at two crossings
that the three corners do not hold. It was 53.8 dB with slow_cold at 105 C and 54.9 dB
with fast_hot at 1.08 V, against 55 dB.

A better ``vcn`` alone could not fix it. With ``vcn`` driven from a swept source in a
copy of ``benches/blocks/frontend_dc.sp`` (schematic, DAC stand-in at code 32), the best
gain at ss and 105 C was 54.2 dB. The fast case at 1.08 V also wanted ``vcn`` 80 mV lower
than the slow one, so no fixed level serves both. The reason is headroom. The gain node
sits at 0.55 V, and M13's Vdsat (0.33 V) and M18's (0.20 V) left about 20 mV to share.

The fix has three parts:

- M13 and M14 are 8 um wide instead of 6 um (still 4 um long), which brings their hot
  Vdsat to 0.30 V. M18 is 12 um wide instead of 8 um, for a Vdsat of 0.18 V.
- ``vcn`` comes from a self-cascode on the same 4.2 uA. M25 (2 by 1 um) copies M18 at
  about its current density and sits on M22 (now 1.5 by 10 um, gate also on ``vcn``), so
  their midpoint ``mid22`` stands where ``mid13`` does. The drop across M22 and M13's
  Vdsat both grow as the mobility falls, and ``mid13`` stays 34 to 57 mV above M13's
  Vdsat at every corner and crossing.
- M17 is 14 um wide. With ``mir`` lower it is in triode at fast_hot, and at 12 um
  ``mid14`` fell 22 mV below ``mid13``, which moved the frontend's systematic offset to
  -0.39 mV. At 14 um the two nodes stay within 11 mV of each other.

The operating points below come from the same block deck on the schematic, at the trip
point.

.. list-table::
   :header-rows: 1

   * - Case
     - M13 Vds / Vdsat (V)
     - M17 Vds / Vdsat (V)
     - M18 Vds / Vdsat (V)
   * - slow_cold
     - 0.239 / 0.205
     - 0.244 / 0.121
     - 0.303 / 0.124
   * - ss, 1.08 V, 105 C
     - 0.348 / 0.299
     - 0.147 / 0.178
     - 0.197 / 0.182

The gain figures come from ``signoff sim signoff/autotrim.toml trim delay supply ripple
noise --samples 0`` at each case, with the extracted frontend of each revision.

.. list-table::
   :header-rows: 1

   * - Case
     - ``--corner`` and ``--at``
     - Before (dB)
     - After (dB)
   * - Typical
     - ``tt``
     - 62.3
     - 62.2
   * - Slow and cold
     - ``slow_cold``
     - 61.3
     - 61.4
   * - Fast and hot
     - ``fast_hot``
     - 62.3
     - 62.3
   * - Slow process, hot
     - ``slow_cold``, ``temp=105``
     - 53.8
     - 58.0
   * - Fast and hot at 1.08 V
     - ``fast_hot``, ``vdd=1.08``
     - 54.9
     - 59.0
   * - Slow and cold at 1.32 V
     - ``slow_cold``, ``vdd=1.32``
     - 63.6
     - 63.6
   * - Fast process, cold
     - ``fast_hot``, ``temp=-20``
     - 64.4
     - 64.3

The larger mirror and cascodes cost some speed. On the extracted frontend the falling
delay at fast_hot went from 27.4 ns to 31.0 ns and the rising one from 29.7 ns to
30.8 ns. Doubling the ``vcn`` bypass changed the schematic delay by only 0.2 ns, so the
cost is the added gate area on ``mir`` and not a kick on ``vcn``. The systematic offset
of the drawn frontend is now 0.06, 0.12 and -0.22 mV at tt, slow_cold and fast_hot
(before -0.08, -0.01 and -0.32 mV). The estimated input noise at the two hot crossings
dropped from 312 and 280 uV to 224 and 205 uV, since M13 no longer runs near triode
there.
