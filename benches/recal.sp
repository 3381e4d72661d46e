megsense-autotrim recalibration bench: slots every 64 cycles on a part planted at a code boundary, steady, tracking and latency cases
.include $ROOT/cells/autotrim.spice
.include $ROOT/benches/common/channel_tran.spice

* late bench current, as in the large-offset bench
.param bias_late=0.8u

* case 1 to 3: steady with sense parked above, below, or alternating; case 4: tracking
.param case=1 period=2
Vcase case_number 0 {case}

* slot timing
* done rises 39 clock edges after the first edge past reset release, the fixed length of
* the start-up search, and the slots follow every interval after it.
.param clock=100n interval={clock*pow(2, period+4)}
.param done_at={clock*(ceil(release/clock)+39)}

* plant
* The control block sets Vplant_base boundary_offset from the calibration-mode trip point
* of code 32, on the side where that code decides high. The tracking case adds 3 mV once
* the trip point before the step has been taken.
.include $ROOT/benches/common/plant.spice
.param planted=0 boundary_offset=50u
.param plant_step={case == 4 ? 3m : 0}

* code 32 and cal high for the boundary sweep
* In a DC analysis the cosimulated logic holds every output low. The sweep therefore
* forces code5 and cal through 0.1 Ohm, against the logic's 200 Ohm, and puts these
* back to 1 TOhm from 0 V before the transient.
Vforce force_high 0 0
Rforce_cal force_high cal 1e12
Rforce_code5 force_high code5 1e12

.include $ROOT/benches/common/recal_stimulus.spice

* values that the control block reads
.csparam supply={vdd} current={bench_bias} side_offset={boundary_offset} stop_at={tran_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* code 32 boundary at DC, supply and bench current at their values
alter vsup = $&supply
alter ibias = $&current
alter vforce = $&supply
alter rforce_cal = 0.1
alter rforce_code5 = 0.1
dc Vplant_base -4m 4m 0.1m
let half = v(vdd)[0] / 2
meas dc coarse when v(decision)=half cross=1
let flo = coarse - 0.15m
let fhi = coarse + 0.15m
dc Vplant_base $&flo $&fhi 2u
let half = v(vdd)[0] / 2
meas dc boundary when v(decision)=half cross=1
wrdata boundary.dat v(decision) v(vdd) v(cal) v(code5)
let last = length(v(decision)) - 1
let high_side = 1
if v(decision)[0] > v(decision)[last]
  let high_side = -1
end
let level = boundary + high_side * side_offset

* slots, from the transient's own start
* The sweep's changes are undone with alter. The DC values go back to 0 V, the start of
* each PWL, because ngspice takes a source's DC value for an operating point where one
* is given.
alter vplant_base = $&level
alter vsup = 0
alter ibias = 0
alter vforce = 0
alter rforce_cal = 1e12
alter rforce_code5 = 1e12
set vectors = ( v(vdd) v(rst_n) v(done) v(hold) v(valid) v(cal) v(decision) v(out) v(sense) v(thr) v(sense_src) v(thr_src) v(planted) v(case_number) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) )
save $vectors
set stop = $&stop_at
* Steps of at most 10 ns: at 20 ns the solver stopped in the first slot of case 2 at tt
* with 'timestep too small'.
tran 1n $stop 0 10n
wrdata recal.dat $vectors
rusage time
.endc
.end
