megsense-autotrim pair bench: pair high, both channels calibrated by the logic, 10 mV steps of sense at every cycle around A's first slot
.include $ROOT/cells/autotrim_dual.spice
.include $ROOT/benches/common/dual_tran.spice

.param pair=1 period=2

* slot timing
* done rises 39 clock edges after the first edge past reset release. With period at 2
* B's first slot starts 32 cycles after done and A's 64 cycles after done.
.param clock=100n done_at={clock*(ceil(release/clock)+39)}
.param slot_a={done_at+64*clock}

* sense steps, A side only
* From the cycle before A's slot to cycle 16 of it, sense steps 80 ns into every
* cycle, alternately from 30 mV above the line to 10 mV below it and from 30 mV below to
* 10 mV above. Two pulse trains give that sequence from 30 mV above the line, one of
* 40 mV that makes the steps and one of 20 mV that moves sense on to 30 mV 40 ns before
* each step. B's slot, 32 cycles earlier, passes with sense parked. Each output decision
* rings the bench rail, so a second window around B's slot would double the run; the
* two multiplexers are the same cell and the logic testbench checks sel_b.
.param steps=18 edge=1n
.param window={slot_a-clock+80n}
Vparked parked 0 {vthr+30m}
Vstep step parked PULSE(0 -40m {window} {edge} {edge} {clock-edge} {2*clock} {steps/2})
Vpredrive sense_a_src step PULSE(0 -20m {window+60n} {edge} {edge} {clock-edge} {2*clock} {steps/2})

.csparam stop_at={window+(steps-1)*clock+60n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set vectors = ( v(vdd) v(rst_n) v(done) v(out_a) v(out_b) v(sense_a_src) v(thr_a_src) v(hold_a) v(hold_b) v(valid_a) v(valid_b) )
save $vectors
tran 1n $&stop_at 0 10n
wrdata pair.dat $vectors
rusage time
.endc
.end
