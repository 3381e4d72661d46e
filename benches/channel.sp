megsense-autotrim channel bench: supply ramp, reset release, calibration by the logic, slow ramps of sense
.include $ROOT/cells/autotrim.spice
.include $ROOT/benches/common/channel_tran.spice
.include $ROOT/benches/common/channel_sense.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set vectors = ( v(vdd) v(rst_n) v(done) v(clk) v(out) v(sense) v(thr) v(cal) i(vsup) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) )
save $vectors
tran 1n 8.4u 0 10n
wrdata channel.dat $vectors
rusage time
.endc
.end
