megsense-autotrim large-offset bench: the channel bench on a part with about 12 mV of planted offset
.include $ROOT/cells/autotrim.spice
.include $ROOT/benches/common/channel_tran.spice

* late bench current
* It reaches its value 0.8 us after reset release, the latest that the port table allows,
* so every large-offset run holds that statement.
.param bias_late=0.8u

* planted offset, positive for offset_sign=1
* The offset is planted as a bench current into one follower's source (fp or fn), which
* raises that follower's Vsg as a threshold shift would. Its node name is labelled in
* the drawn frontend's top cell, so the same deck serves the extracted netlist, where a
* device parameter name would not survive the renumbering.
.param offset_sign=1 planted=12m
Vplant_sign plant_sign 0 {offset_sign}

* plant sized by a follower replica
* The follower runs in weak inversion, so a fixed current plants a different voltage at
* each corner (2.8 uA gave 6.6 to 8.9 mV). Two bench copies of one follower with its
* four-unit source sit on the bench current and the threshold line, and Bplant holds the
* second copy's source 12 mV above the first's. The current that Bplant has to supply is
* the plant, copied into fp or fn by Fplant. It follows corner, temperature, supply and
* the bench current's arrival, and is zero while the bench current is. The replicas run
* from a copy of the rail, so that the channel's supply current leaves them out.
Ereplica replica_vdd 0 vdd 0 1
XRS1 reference ibias replica_vdd replica_vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRS2 reference ibias replica_vdd replica_vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRS3 reference ibias replica_vdd replica_vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRS4 reference ibias replica_vdd replica_vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRF 0 thr_src reference reference sg13_lv_pmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XPS1 shifted ibias replica_vdd replica_vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XPS2 shifted ibias replica_vdd replica_vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XPS3 shifted ibias replica_vdd replica_vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XPS4 shifted ibias replica_vdd replica_vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XPF 0 thr_src shifted shifted sg13_lv_pmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
Bplant plant_drive 0 V = v(reference) + {planted}
Vplant plant_drive shifted 0
Fplant_n 0 xdut.xfront.fn Vplant {max(offset_sign, 0)}
Fplant_p 0 xdut.xfront.fp Vplant {max(-offset_sign, 0)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
set vectors = ( v(vdd) v(rst_n) v(done) v(clk) v(out) v(sense) v(thr) i(vsup) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.xfront.fp) v(xdut.xfront.fn) v(plant_sign) i(vplant) )
save $vectors
tran 2n 12.7u
wrdata channel.dat $vectors
rusage time
.endc
.end
