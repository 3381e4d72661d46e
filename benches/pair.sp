megsense-autotrim pair bench: pair high, both channels calibrated by the logic, 10 mV steps of sense at every cycle around each channel's first slot
.include $ROOT/cells/autotrim_dual.spice
.include $ROOT/benches/common/dual_tran.spice

.param pair=1 period=2

* slot timing
* done rises 39 clock edges after the first edge past reset release. With period at 2
* B's first slot starts 32 cycles after done and A's 64 cycles after done.
.param clock=100n done_at={clock*(ceil(release/clock)+39)}
.param slot_b={done_at+32*clock} slot_a={done_at+64*clock}

* sense steps, A side only
* From the cycle before B's slot to 25 cycles into A's, sense steps 80 ns into every
* cycle, alternately from 30 mV above the line to 10 mV below it and from 30 mV below to
* 10 mV above. The sum of two square waves gives that sequence, one of 20 mV that makes
* the steps and one of 10 mV that moves to 30 mV 40 ns before each step.
.param first_step={slot_b-clock+80n} steps=60 edge=1n
Vstep step_mid 0 PULSE(20m -20m {first_step} {edge} {edge} {clock-edge} {2*clock} {ceil(steps/2)})
Vpredrive sense_a_src step_mid PULSE({vthr+10m} {vthr-10m} {first_step+60n} {edge} {edge} {clock-edge}
+ {2*clock} {ceil(steps/2)})

.csparam stop_at={first_step+(steps-1)*clock+60n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set vectors = ( v(vdd) v(rst_n) v(done) v(clk) v(out_a) v(out_b) v(sense_a_src) v(thr_a_src) v(hold_a) v(hold_b) v(valid_a) v(valid_b) v(sel_a) v(sel_b) )
save $vectors
tran 1n $&stop_at 0 10n
wrdata pair.dat $vectors
rusage time
.endc
.end
