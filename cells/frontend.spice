* frontend: source followers, NMOS pair, PMOS masters and the gain node
.subckt frontend vdd vss inp inn vbp vbn trim_p trim_n gain

* follower current sources, two bias units each (8.5 uA)
XM9A fp vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM9B fp vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM10A fn vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM10B fn vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* source followers, bulk on source in their own wells
* 100 um2 for matching. W/L of 100 puts them in weak inversion (Vsg 0.43 V at slow_cold).
XM7 vss inp fp fp sg13_lv_pmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XM8 vss inn fn fn sg13_lv_pmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

* tail, four bias units (34 uA)
XM1A tail vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1B tail vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1C tail vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1D tail vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* input pair
* 100 um2 for matching. W/L of 100 gives gm/Id near 27 at 17 uA, which sets the trim step.
XM2 trim_p fp tail vss sg13_lv_nmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XM3 trim_n fn tail vss sg13_lv_nmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

* mirror masters
* W/L of 80 holds Vsg at 0.485 V at slow_cold with 22 uA, which leaves the pair 0.17 V of Vds.
* Short channel keeps the master node fast, since its gate area sets the delay.
XM5 trim_p trim_p vdd vdd sg13_lv_pmos w=64u l=0.8u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
XM4 trim_n trim_n vdd vdd sg13_lv_pmos w=64u l=0.8u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u

* PMOS copies, same geometry as the masters
XM11 mid11 trim_p vdd vdd sg13_lv_pmos w=64u l=0.8u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
XM12 mid12 trim_n vdd vdd sg13_lv_pmos w=64u l=0.8u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u

* Every copy and the NMOS mirror get a cascode, so their Vds no longer follows vdd.
* Without them M11's Vsd moved 1:1 with the supply and shifted the trip point by 0.9 mV.

* PMOS cascodes
* Short and small because their gate charge swings with `gain`. At 32 um2 they pulled vcp
* down 0.1 V on every edge and added 15 ns to the delay.
XM15 mir vcp mid11 vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XM16 gain vcp mid12 vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* NMOS mirror
* 24 um2 in moderate inversion holds mir near 0.5 V, which leaves M15 room at 1.08 V.
* Drawn as two 3 um fingers each, same W and L, so the pair can be laid out common-centroid.
XM14 mid14 mir vss vss sg13_lv_nmos w=6u l=4u ng=2 ad=1.14p as=1.14p pd=6.76u ps=6.76u
XM13 mid13 mir vss vss sg13_lv_nmos w=6u l=4u ng=2 ad=2.28p as=1.14p pd=13.52u ps=6.76u

* NMOS cascodes
* M13 needs about 0.25 V of Vds, since below that its output resistance collapses and the
* gain drops from 61 dB to 52 dB. vcn is set for that at slow_cold.
XM17 mir vcn mid14 vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XM18 gain vcn mid13 vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* cascode bias
XM19 vcp vcp vdd vdd sg13_lv_pmos w=1u l=1.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; M11, M12 Vsd 0.14 to 0.2 V
XM20 vcp vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; half a tail unit
XM21 vcn vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; one bias unit
XM22 vcn vcn vss vss sg13_lv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; vcn near 0.7 V

* bias bypass
* MOS capacitors of about 1 pF hold vcp and vcn while `gain` swings. The bias diodes
* alone are too weak, and a kick left on vcn would bias the next calibration decision.
XM23 vdd vcp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM24 vss vcn vss vss sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends frontend
