megsense-autotrim large-offset bench: the channel bench on a part with about 12 mV of planted offset
.include $ROOT/cells/autotrim.spice
.include $ROOT/benches/common/channel_tran.spice
.include $ROOT/benches/common/channel_sense.spice

* late bench current
* It reaches its value 0.8 us after reset release, the latest that the port table allows,
* so every large-offset run holds that statement.
.param bias_late=0.8u

.include $ROOT/benches/common/plant.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
set vectors = ( v(vdd) v(rst_n) v(done) v(clk) v(out) v(sense) v(thr) i(vsup) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.xfront.fp) v(xdut.xfront.fn) v(plant_sign) i(vplant) )
save $vectors
tran 2n 8.4u
wrdata channel.dat $vectors
rusage time
.endc
.end
