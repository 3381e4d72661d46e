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

Cw_cal_b cal_b vss 2f ; wire estimate
.ends input_mux
