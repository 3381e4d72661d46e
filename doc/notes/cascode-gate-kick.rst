Cascode gates kicked by the gain node
=====================================

The first cascoded frontend had 32 um by 1 um PMOS cascodes and 16 um by 1 um NMOS
cascodes, biased from diodes carrying 2 to 4 uA. The rising delay at fast_hot went from
23 ns to 37 ns. Waveforms showed vcp dropping 0.1 V while `gain` fell, because the
cascode's gate charge changes as it leaves the linear region, and the weak bias diode
then took tens of nanoseconds to pull vcp back.

The PMOS cascodes are now 16 um by 0.5 um and the NMOS cascodes 8 um by 1 um (with vcn
raised to keep M13 at about 0.25 V of Vds), the vcn branch carries twice the current, and
a MOS capacitor of about 1 pF sits on each bias node. The delay is now 16 to 23 ns at the three
corners. A kick left on vcn would also bias the next decision of the calibration search.
