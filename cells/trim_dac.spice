* 6-bit steered current trim DAC, typed out by cells/trim_dac.py
.subckt trim_dac vdd vss idac code0 code1 code2 code3 code4 code5 cal trim_p trim_n

* control complements
Xinv0 code0_b code0 vdd vss sg13g2_inv_1
Xinv1 code1_b code1 vdd vss sg13g2_inv_1
Xinv2 code2_b code2 vdd vss sg13g2_inv_1
Xinv3 code3_b code3 vdd vss sg13g2_inv_1
Xinv4 code4_b code4 vdd vss sg13g2_inv_1
Xinv5 code5_b code5 vdd vss sg13g2_inv_1
Xinv_cal cal_b cal vdd vss sg13g2_inv_1

* Every group sits under a wide cascode on the idac line, because a plain long sink
* reaches about 0.1 per volt of gds/I at 0.45 V in this kit. The reference diode has
* the same cascode, so every sink works at the diode's own Vds.

* The idac line must settle within about 1 us of the supply ramp, because the search
* may start there. Its gate load is held near 850 um2 and its diode takes four times
* the former reference current through four times the units, so the unit current
* and the step are unchanged.

* reference diode, 32 units
XCR idac idac sr vss sg13_lv_nmos w=128u l=1u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.8u ; 4 um per unit, W/L 4 against the unit's 1/45 leaves it 0.2 V of Vds
XR1 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 4 um2, the least for matching, narrow so its Vgs stays above the cascode's
XR2 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR3 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR4 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR5 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR6 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR7 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR8 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR9 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR10 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR11 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR12 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR13 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR14 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR15 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR16 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR17 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR18 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR19 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR20 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR21 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR22 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR23 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR24 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR25 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR26 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR27 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR28 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR29 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR30 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR31 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR32 sr idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 0
XU0_1 s0 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; unit sink
XC0 d0 idac s0 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode, one finger per unit
XSN0 trim_n code0 d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 0.5 um per unit, so every group drops the same
XSP0 trim_p code0_b d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 1
XU1_1 s1 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU1_2 s1 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC1 d1 idac s1 vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XSN1 trim_n code1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSP1 trim_p code1_b d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 2
XU2_1 s2 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU2_2 s2 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU2_3 s2 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU2_4 s2 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC2 d2 idac s2 vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XSN2 trim_n code2 d2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSP2 trim_p code2_b d2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bit 3
XU3_1 s3 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_2 s3 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_3 s3 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_4 s3 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_5 s3 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_6 s3 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_7 s3 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU3_8 s3 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC3 d3 idac s3 vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XSN3 trim_n code3 d3 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSP3 trim_p code3_b d3 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* bit 4
XU4_1 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_2 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_3 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_4 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_5 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_6 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_7 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_8 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_9 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_10 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_11 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_12 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_13 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_14 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_15 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU4_16 s4 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC4 d4 idac s4 vss sg13_lv_nmos w=64u l=1u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
XSN4 trim_n code4 d4 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XSP4 trim_p code4_b d4 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* bit 5
XU5_1 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_2 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_3 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_4 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_5 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_6 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_7 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_8 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_9 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_10 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_11 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_12 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_13 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_14 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_15 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_16 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_17 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_18 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_19 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_20 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_21 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_22 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_23 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_24 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_25 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_26 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_27 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_28 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_29 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_30 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_31 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XU5_32 s5 idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC5 d5 idac s5 vss sg13_lv_nmos w=128u l=1u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.8u
XSN5 trim_n code5 d5 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
XSP5 trim_p code5_b d5 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

* fixed unit, always on trim_p
XUF sf idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCF df idac sf vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSF trim_p vdd df vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; held on, matches the group switches

* centring unit, to trim_p during calibration and to vdd after it
XUC sc idac vss vss sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCC dc idac sc vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSC trim_p cal dc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSV vdd cal_b dc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends trim_dac
