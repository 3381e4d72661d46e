* megsense-autotrim offset plant shared by the benches on a part with a planted offset
* (large_offset, recal, recal_drift). The deck that includes it includes the channel top
* and its bench netlist first.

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
* second copy's source the plant level (12 mV unless a bench sets it) above the first's. The current that Bplant has to supply is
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

* plant level, with an optional step of plant_step at plant_step_at for the tracking case
* The recalibration bench sweeps and sets Vplant_base from its control block, with alter
* and no reset.
.param plant_step=0 plant_step_at=1
Vplanted planted plant_base PWL(0 {planted} {plant_step_at} {planted} {plant_step_at+1n} {planted+plant_step})
Vplant_base plant_base 0 0
Bplant plant_drive 0 V = v(reference) + v(planted)
Vplant plant_drive shifted 0
Fplant_n 0 xdut.xfront.fn Vplant {max(offset_sign, 0)}
Fplant_p 0 xdut.xfront.fp Vplant {max(-offset_sign, 0)}
