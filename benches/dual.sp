megsense-autotrim two-channel bench: supply ramp, one reset, both searches by the logic, slow ramps of both senses
.include $ROOT/cells/autotrim_dual.spice
.include $ROOT/benches/common/dual_tran.spice

* senses
* A sits 10 mV below its line and B 10 mV above until the idle current has been taken,
* then both ramp at 4 mV/us across their lines and back, in opposite directions.
.param settle=5.4u ramp_time=1.5u span=3m
Vsense_a sense_a_src 0 PWL(0 {vthr-10m} {settle} {vthr-10m} {settle+1n} {vthr-span}
+ {settle+ramp_time} {vthr+span} {settle+2*ramp_time} {vthr-span})
Vsense_b sense_b_src 0 PWL(0 {vthr+10m} {settle} {vthr+10m} {settle+1n} {vthr+span}
+ {settle+ramp_time} {vthr-span} {settle+2*ramp_time} {vthr+span})

.csparam stop_at={settle+2*ramp_time}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set vectors = ( v(vdd) v(rst_n) v(done) v(clk) v(out_a) v(out_b) v(sense_a) v(thr_a) v(sense_b) v(thr_b) i(vsup) v(code_a0) v(code_a1) v(code_a2) v(code_a3) v(code_a4) v(code_a5) v(code_b0) v(code_b1) v(code_b2) v(code_b3) v(code_b4) v(code_b5) )
save $vectors
tran 1n $&stop_at 0 10n
wrdata dual.dat $vectors
rusage time
.endc
.end
