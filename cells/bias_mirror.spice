* bias_mirror: bench reference to vbp, vbn and the DAC reference
.subckt bias_mirror vdd vss ibias vbn idac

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
* Four copies of a scaled unit (1.32/5 of 4.25 uA) give about 4.96 uA into the DAC's
* 32-unit diode, so the DAC unit of I_ref/32 is a 0.67 mV step at tt through the pair gm.
* The fourfold current charges the idac gates within about 0.6 us of the supply ramp.
* Keep idac below about vdd - 0.3 V to hold these devices saturated.
XMR1 idac ibias vdd vdd sg13_lv_pmos w=1.32u l=4u ng=1 ad=0.4488p as=0.4488p pd=3.32u ps=3.32u
XMR2 idac ibias vdd vdd sg13_lv_pmos w=1.32u l=4u ng=1 ad=0.4488p as=0.4488p pd=3.32u ps=3.32u
XMR3 idac ibias vdd vdd sg13_lv_pmos w=1.32u l=4u ng=1 ad=0.4488p as=0.4488p pd=3.32u ps=3.32u
XMR4 idac ibias vdd vdd sg13_lv_pmos w=1.32u l=4u ng=1 ad=0.4488p as=0.4488p pd=3.32u ps=3.32u

.ends bias_mirror
