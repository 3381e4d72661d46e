Frontend delay from the far end of the input range
==================================================

The delay bench also steps `sense` from the far end of the 0.2 to 0.3 V input range
(rising from 0.2 V, falling from 0.3 V, each to 10 mV past the trip point) wherever that
end lies more than 30 mV from the trip point. With every block extracted, these steps took
38 to 39 ns at fast_hot with the nominal 17 uA bench current and 42.9 ns (falling, line
0.2 V) and 44.1 ns (rising, line 0.3 V) at 14.45 uA, 15% low, against the 40 ns limit.

What limited it
---------------

We reran the bench's deck at fast_hot and 14.45 uA with fp, fn, tail, mir, trim_p, trim_n
and gain written out. From the far end one side of the pair starts fully off, so every
node has a long way to go before `gain` starts to move.

| Node | Rising from 0.2 V | Falling from 0.3 V |
|---|---|---|
| fp, 90% of its 110 mV | 11.5 ns | 7.6 ns |
| trim_p, trim_n, 90% | 16 to 20 ns | 13 to 14 ns |
| mir, 90% | 25.6 ns | 27.6 ns |
| out crosses half the rail | 44 ns | 43 ns |

On a rise only the follower current source lifts fp, which carries the follower's well and
the pair gate, and at two bias units (8.5 uA) it took 11.5 ns. The master nodes then
settle on their own diodes, and mir follows M11's current into the M13 and M14 gates. The
gain node itself slews for about 20 ns after mir has settled, with only the overdrive's
share of the tail current. The extracted netlist put 35 fF of wiring on `gain`, 15 fF of
it to the mir spine and 11 fF to the vcp spine beside it, which is why the schematic came
out 10 to 12 ns faster (32 to 33 ns at the same point).

What was changed
----------------

- The follower current sources have four bias units each (17 uA), drawn abba twice.
- The masters M4, M5 and their copies M11, M12 are 64 um by 0.5 um (W/L 128, 32 um2),
  down from 64 um by 0.8 um. Their lower Vsg gives back the pair Vds that the higher
  follower current takes from it. With 0.8 um left in place, the pair kept only 149 mV
  at slow_cold on the schematic.
- The gain spine is placed outermost on its side of the block, next to mid13 only. Its
  wiring fell from 35 fF to 20 fF, with 2.5 fF left to mir and 3.4 fF to vcp.

Figures at fast_hot, 14.45 uA, extracted:

| Design | Rising, line 0.3 V | Falling, line 0.2 V |
|---|---|---|
| before | 44.1 ns | 42.9 ns |
| four follower units, 0.5 um masters | 36.8 ns | 38.3 ns |
| and the gain spine outermost | 31.7 ns | 33.8 ns |

Each came from `signoff sim signoff/autotrim.toml delay --corner fast_hot --at
bench_bias=14.45u --at vthr=0.2,0.3 --samples 0 -j 2`. The far-end steps at tt and
slow_cold stay under 28 ns over the whole bias range.

The cost is 17 uA more supply current (186 uA at tt), 26 mV less follower headroom
(298 mV) and 11 mV less pair headroom (161 mV) at slow_cold. The input noise at slow_cold
rose from 165 to 187 uV, against 200 uV. The new sizes alone gave 176 uV, most of the rise
from the shorter masters' flicker noise. Moving the gain spine added 11 uV, because the
faster gain node passes more noise below 10 GHz, where the estimate stops.

Keeping two follower units with the other two changes gave 36.7 ns rising and 36.8 ns
falling at the same point, with 191 uV of noise at slow_cold, so the four units buy both
delay margin and noise margin.
