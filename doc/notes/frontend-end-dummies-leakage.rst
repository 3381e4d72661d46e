Frontend end dummies: outer strips on the end strip's net, not on the rail
==========================================================================

The matched rows of the frontend (input pair, followers, current sources, NMOS mirror)
now end in dummy fingers on their own diffusion, so that no device of a pair owns a
diffusion end. The end strips of these rows are signal nets (trim_p, fp, mid13), so a
dummy that shares them cannot be shorted on every terminal, and LVS keeps it.

In a first cut the outer strip of each dummy went to the rail that holds its gate (vss
for the NMOS rows, vdd for the current sources). Each dummy is then an off transistor from
a signal net to a rail. LVS matched, but the systematic offset at fast_hot moved from
-0.25 mV to -2.37 mV, and the delay bench's search ended at code 35 instead of 32. At
105 C on the ff corner the dummies' off current unbalances the two sides, since only
trim_p, fp and mid13 carry a dummy. Typical and slow_cold moved by 0.03 mV or less.

The outer strip now repeats the end strip's net, so source and drain of every dummy are
one net and no current flows. The offset is back to -0.253 mV at fast_hot (0.059 mV at tt,
0.138 mV at slow_cold, the same as with the dummies on islands of their own). The extra
diffusion and gate overlap on trim_p, fp and mid13 cost about 1.2 ns on the rising and
1.7 ns on the falling delay at fast_hot (32.7 and 33.5 ns against the 40 ns limit).
