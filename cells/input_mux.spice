* calibration input switches
.subckt input_mux vdd vss sense thr cal inp inn

Xinv cal_b cal vdd vss sg13g2_inv_1

* sense to inp, open while cal is high
XN1 sense cal_b inp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the 0.17 to 0.33 V range, under 4 kOhm at slow_cold
XP1 sense cal inp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nearly off at these levels, kept small for injection

* thr to inp, closed while cal is high
XN2 thr cal inp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as XN1, so both inputs see one switch
XP2 thr cal_b inp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as XP1

* thr to inn, always on
XN3 thr vdd inn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as XN1
XP3 thr vss inn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as XP1

* Dummy end fingers at both ends of every switch's diffusion, so the three gates see the
* same diffusion ends. Their gates are off on a rail and both strips sit on the end
* strip's net, so no current flows. LVS keeps them, since the gate is apart.
XDP1S sense vdd sense vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0 as=0.38p pd=0 ps=2.76u ; switch finger, outer strip only
XDP1D inp vdd inp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0 as=0.38p pd=0 ps=2.76u ; same
XDN1S sense vss sense vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0 as=0.38p pd=0 ps=2.76u ; same
XDN1D inp vss inp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0 as=0.38p pd=0 ps=2.76u ; same
XDP2S thr vdd thr vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0 as=0.38p pd=0 ps=2.76u ; same
XDP2D inp vdd inp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0 as=0.38p pd=0 ps=2.76u ; same
XDN2S thr vss thr vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0 as=0.38p pd=0 ps=2.76u ; same
XDN2D inp vss inp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0 as=0.38p pd=0 ps=2.76u ; same
XDP3S thr vdd thr vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0 as=0.38p pd=0 ps=2.76u ; same
XDP3D inn vdd inn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0 as=0.38p pd=0 ps=2.76u ; same
XDN3S thr vss thr vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0 as=0.38p pd=0 ps=2.76u ; same
XDN3D inn vss inn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0 as=0.38p pd=0 ps=2.76u ; same
.ends input_mux
