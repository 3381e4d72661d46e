* bias_mirror: bench reference to vbp, vbn and the DAC references of two channels
.subckt bias_mirror vdd vss ibias vbn idac idac_b

* PMOS diode, 17 uA from the bench
* Four units of 4.25 uA each. Long channel keeps the copies accurate at Vsd down to 0.3 V.
XMP1 ibias ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMP2 ibias ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMP3 ibias ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMP4 ibias ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* copy into the NMOS diode
XMF1 vbn ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMF2 vbn ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMF3 vbn ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMF4 vbn ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* NMOS diode for the tail
* Two units of 8.5 uA, the same unit as the frontend tail, so the tail carries twice this.
XMN1 vbn vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN2 vbn vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* DAC reference
* The input-referred trim step is the DAC unit over the pair's gm, and the pair runs near
* weak inversion, so gm falls about 1.5 times from -20 C to 105 C. The reference is
* therefore the difference current of a replica pair with a fixed voltage across its
* gates. It follows gm, and the step stays within about 10% over temperature instead.

* replica gate voltages
* The chain sits one follower Vsg plus about 0.25 V above ground, near the frontend's
* pair gates, so the replica tail works at the frontend tail's Vds over temperature.
XMS upper ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; one bias unit, 4.25 uA
XRD upper lower vss rppd w=1u l=26u ; 29 mV across the replica gates, about 0.4 of 2nkT/q at tt
XRC lower level vss rppd w=0.5u l=49.635u b=1 ; about 0.22 V, stands in for the threshold line below the followers, folded once to 100 um
XML vss vss level level sg13_lv_pmos w=50u l=1u ng=5 ad=11p as=11p pd=62.2u ps=62.2u ; half a follower at a quarter of its current, so the replica tail sits 10 to 30 mV below the frontend's

* replica pair
XMT1 replica_tail vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; two tail units, half the frontend tail
XMT2 replica_tail vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMA difference upper replica_tail vss sg13_lv_nmos w=50u l=1u ng=5 ad=11p as=11p pd=62.2u ps=62.2u ; half the pair device at half its current, same gm/Id
XMB side lower replica_tail vss sg13_lv_nmos w=50u l=1u ng=5 ad=11p as=11p pd=62.2u ps=62.2u

* difference current
* The replica's drains must sit within a few tens of millivolts of each other, because
* its 1 um devices have an Early voltage near 1 V. XMX is therefore the same device as
* XMY, and its difference current stays close to XMY's current at every corner.
XMY side side vdd vdd sg13_lv_pmos w=20u l=2u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u ; wide so the replica keeps 0.2 V of Vds at slow_cold
XMYC difference side vdd vdd sg13_lv_pmos w=20u l=2u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u ; takes the low side's current out of the high side
XMX difference difference vdd vdd sg13_lv_pmos w=20u l=2u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u ; same as XMY, carries the difference, about 6.3 uA at tt
XMR idac difference vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; 4/5 copy, about 5.1 uA at tt into the DAC's 32-unit diode
XMRB idac_b difference vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; the same copy for a second channel's DAC; left open in a one-channel tile, it carries no current

* dummies
* Every matched row ends in dummy fingers on the same diffusion, gates on the rail. Where
* the end strip is a signal net, the dummy has drain and source on that net and carries no
* current, but it stays in the extracted netlist and is listed here.
XDS upper vdd upper vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; end of the bias row, beside XMS
XDY side vdd side vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; end of the mirror row, beside the odd XMY finger
XDT1 replica_tail vss replica_tail vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; ends of the NMOS bias row
XDT2 replica_tail vss replica_tail vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDA1 difference vss difference vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; replica row ends, drain and source on the end strip
XDA2 difference vss difference vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XDA3 difference vss difference vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XDA4 side vss side vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XDA5 replica_tail vss replica_tail vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XDA6 replica_tail vss replica_tail vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XDA7 replica_tail vss replica_tail vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XDA8 replica_tail vss replica_tail vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
.ends bias_mirror
