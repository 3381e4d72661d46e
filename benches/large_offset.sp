megsense-autotrim large-offset bench: the channel bench on a part with about 12 mV of planted offset
.include $ROOT/cells/autotrim.spice
.include $ROOT/benches/common/channel_tran.spice

* planted offset, positive for offset_sign=1
* The offset is planted as a bench current into one follower's source (fp or fn), which
* raises that follower's Vsg as a threshold shift would. Its node name is labelled in
* the drawn frontend's top cell, so the same deck serves the extracted netlist, where a
* device parameter name would not survive the renumbering. 2.8 uA moves the untrimmed
* trip point by about 12 mV at tt.
.param offset_sign=1 plant_current=2.8u
Iplant_n 0 xdut.xfront.fn {plant_current*max(offset_sign, 0)}
Iplant_p 0 xdut.xfront.fp {plant_current*max(-offset_sign, 0)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
set vectors = ( v(vdd) v(rst_n) v(done) v(clk) v(out) v(sense) v(thr) i(vsup) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.xfront.fp) v(xdut.xfront.fn) )
save $vectors
tran 2n 12.7u
wrdata channel.dat $vectors
rusage time
.endc
.end
