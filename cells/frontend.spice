* frontend: source followers, NMOS pair, PMOS masters and the gain node
.subckt frontend vdd vss inp inn vbp vbn trim_p trim_n gain

* follower current sources, four bias units each (17 uA)
* Only this source lifts fp when the input rises, and fp carries the follower's well and the
* pair gate. At two units a rise from the far end of the input range took 11 ns to settle fp
* at fast_hot and 15% low bias, and the delay reached 44 ns.
XM9A fp vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM9B fp vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM9C fp vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM9D fp vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM10A fn vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM10B fn vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM10C fn vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM10D fn vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* Dummy end fingers of the drawn rows, off, with both strips on the end strip's net.
* They keep every matched finger away from a diffusion end. LVS keeps those whose gate
* is apart from their strips, so they are listed here. The dummies at the fp ends of M7
* and at both ends of M8 have every terminal on their well's net and are dropped.
XMD9A fp vdd fp vdd sg13_lv_pmos w=5u l=4u ng=1 ad=0 as=1.9p pd=0 ps=10.76u ; M9's end fingers, outer strip only
XMD9B fp vdd fp vdd sg13_lv_pmos w=5u l=4u ng=1 ad=0 as=1.9p pd=0 ps=10.76u ; same

* source followers, bulk on source in their own wells
* 100 um2 for matching. W/L of 100 puts them in weak inversion (Vsg 0.45 V at slow_cold).
XM7 vss inp fp fp sg13_lv_pmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XM8 vss inn fn fn sg13_lv_pmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XMD7A vss fp vss fp sg13_lv_pmos w=10u l=1u ng=1 ad=0 as=3.8p pd=0 ps=20.76u ; dummy at the vss end of each M7 half, as a finger
XMD7B vss fp vss fp sg13_lv_pmos w=10u l=1u ng=1 ad=0 as=3.8p pd=0 ps=20.76u ; same

* tail, four bias units (34 uA)
XM1A tail vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1B tail vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1C tail vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1D tail vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* input pair
* 100 um2 for matching. W/L of 100 gives gm/Id near 27 at 17 uA, which sets the trim step.
XM2 trim_p fp tail vss sg13_lv_nmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XM3 trim_n fn tail vss sg13_lv_nmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XMD2A trim_p vss trim_p vss sg13_lv_nmos w=10u l=1u ng=1 ad=0 as=3.8p pd=0 ps=20.76u ; dummy at each end of the pair row, as a finger
XMD2B trim_p vss trim_p vss sg13_lv_nmos w=10u l=1u ng=1 ad=0 as=3.8p pd=0 ps=20.76u ; same

* mirror masters
* W/L of 192 in 12 um fingers. With fast NMOS and slow PMOS at 1.08 V, -20 C and the bench
* current 15% high, W/L 128 left the pair 137 mV of Vds, because the fast pair's low Vgs
* holds the tail up. The masters' lower Vsg gives back 17 mV (154 mV there, schematic).
* At 0.4 um long the threshold is higher, and the same W/L gave 6 mV less.
XM5 trim_p trim_p vdd vdd sg13_lv_pmos w=96u l=0.5u ng=8 ad=18.24p as=21.84p pd=99.04u ps=123.64u
XM4 trim_n trim_n vdd vdd sg13_lv_pmos w=96u l=0.5u ng=8 ad=18.24p as=21.84p pd=99.04u ps=123.64u

* PMOS copies, same geometry as the masters
XM11 mid11 trim_p vdd vdd sg13_lv_pmos w=96u l=0.5u ng=8 ad=18.24p as=21.84p pd=99.04u ps=123.64u
XM12 mid12 trim_n vdd vdd sg13_lv_pmos w=96u l=0.5u ng=8 ad=18.24p as=21.84p pd=99.04u ps=123.64u

* Every copy and the NMOS mirror get a cascode, so their Vds no longer follows vdd.
* Without them M11's Vsd moved 1:1 with the supply and shifted the trip point by 0.9 mV.

* PMOS cascodes
* Short and small because their gate charge swings with `gain`. At 32 um2 they pulled vcp
* down 0.1 V on every edge and added 15 ns to the delay.
XM15 mir vcp mid11 vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XM16 gain vcp mid12 vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* NMOS mirror
* 32 um2 in moderate inversion. At 8 um wide its Vdsat is 0.3 V hot, down from 0.33 V at
* 6 um, which M18 needs at 1.08 V where the gain node trips near 0.55 V.
* Drawn as two 4 um fingers each, same W and L, so the pair can be laid out common-centroid.
XM14 mid14 mir vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.52p as=1.52p pd=8.76u ps=8.76u
XM13 mid13 mir vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=3.04p as=1.52p pd=17.52u ps=8.76u
XMD13A mid13 vss mid13 vss sg13_lv_nmos w=4u l=4u ng=1 ad=0 as=1.52p pd=0 ps=8.76u ; dummy at each end of the mirror row, as a finger
XMD13B mid13 vss mid13 vss sg13_lv_nmos w=4u l=4u ng=1 ad=0 as=1.52p pd=0 ps=8.76u ; same

* NMOS cascodes
* M13 needs its Vdsat plus about 30 mV, since below that its output resistance collapses
* and the gain drops by 5 to 10 dB. At 1.08 V the gain node trips near 0.55 V, which leaves
* M18 about 0.2 V when hot, so M18 is wide enough for a Vdsat of 0.18 V.
* M17 is wider than M18 because mir sits only 0.43 V up at fast_hot and M17 is in triode
* there. At 14 um it holds mid14 within 11 mV of mid13 at every corner. At 12 um mid14 fell
* 22 mV short and the systematic offset reached -0.39 mV.
XM17 mir vcn mid14 vss sg13_lv_nmos w=14u l=1u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u
XM18 gain vcn mid13 vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* cascode bias
XM19 vcp vcp vdd vdd sg13_lv_pmos w=1u l=1.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; M11, M12 Vsd 0.14 to 0.2 V
XM20 vcp vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; half a tail unit
XM21 vcn vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; one bias unit

* vcn self-cascode
* A single diode in strong inversion let vcn climb 70 mV against mir from cold to hot, and
* M18 left saturation at 1.08 V. M25 works at about M18's current density, so mid22 sits
* where mid13 does. The drop on the long M22 grows with temperature as M13's Vdsat does,
* and holds mid13 35 to 55 mV above that Vdsat at every corner.
XM25 vcn vcn mid22 vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; M18 density
XM22 mid22 vcn vss vss sg13_lv_nmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; sets mid13

* bias bypass
* MOS capacitors of about 1 pF hold vcp and vcn while `gain` swings. The bias diodes
* alone are too weak, and a kick left on vcn would bias the next calibration decision.
XM23 vdd vcp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM24 vss vcn vss vss sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends frontend
