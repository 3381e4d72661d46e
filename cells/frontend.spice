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
XM11 mir trim_p vdd vdd sg13_lv_pmos w=64u l=0.8u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
XM12 gain trim_n vdd vdd sg13_lv_pmos w=64u l=0.8u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u

* NMOS mirror
* M13 and M14 are each a composite of a wide top device over a long bottom device with one gate.
* A single NMOS of any length here tops out near 14 V of Early voltage and costs about 3 dB of gain.
* Strong inversion (Vgs about 0.66 V) keeps their mismatch small at 12 um2 for the bottom device.
XM14T mir mir mid14 vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM14 mid14 mir vss vss sg13_lv_nmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM13T gain mir mid13 vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM13 mid13 mir vss vss sg13_lv_nmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* wire estimates
Cw_fp fp vss 10f
Cw_fn fn vss 10f
Cw_tail tail vss 10f
Cw_trim_p trim_p vss 15f
Cw_trim_n trim_n vss 15f
Cw_mir mir vss 10f
Cw_gain gain vss 5f
.ends frontend
