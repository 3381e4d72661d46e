megsense-autotrim bias mirror bench: DAC reference settling after the supply ramp
* The idac line carries the DAC's reference diode and every unit sink and cascode gate,
* and vbn and ibias carry the frontend's bias gates, because those loads set the settling.

.param ramp=0.5u

* rail and bench bias sink, coming up together as in the channel bench
Vsup vsup_src 0 PWL(0 0 {ramp} {vdd})
Rrail vsup_src vdd 2
Ibias ibias 0 PWL(0 0 {ramp} 17u)
Rbias_out ibias 0 100meg

Xdut vdd 0 ibias vbn idac idac_open bias_mirror

* DAC reference diode, 32 units under the wide cascode
Vidac idac ref 0
XCR ref ref sr 0 sg13_lv_nmos w=128u l=1u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.8u
XR1 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR2 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR3 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR4 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR5 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR6 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR7 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR8 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR9 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR10 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR11 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR12 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR13 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR14 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR15 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR16 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR17 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR18 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR19 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR20 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR21 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR22 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR23 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR24 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR25 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR26 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR27 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR28 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR29 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR30 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR31 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR32 sr ref 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* the DAC's 65 unit sinks and their cascodes, merged finger for finger
* Their drains sit on a held trim level, as the masters hold trim_p and trim_n.
Vtrim trim_src 0 PWL(0 0 {ramp} {vdd-0.5})
Rtrim trim_src trim 1
XCU trim ref su 0 sg13_lv_nmos w=260u l=1u ng=65 ad=49.4p as=50.6p pd=284.7u ps=293.3u
XU su ref 0 0 sg13_lv_nmos w=19.5u l=13.5u ng=65 ad=6.63p as=6.63p pd=83.2u ps=83.2u

* the drawn DAC's wiring on idac, 0.79 pF in its extraction
Cdac_wiring ref 0 0.79p

* frontend bias gates: tail units and M20 on vbn, current sources and M21 on ibias
XFN vdd vbn 0 0 sg13_lv_nmos w=18u l=2u ng=5 ad=5.4p as=5.4p pd=30u ps=30u
XFP 0 ibias vdd vdd sg13_lv_pmos w=25u l=4u ng=5 ad=7.5p as=7.5p pd=40u ps=40u

* The figure is the last time the units' current leaves 1% of its final value, counted
* from the ramp's end at 0.5 us. It is read in the sinks, not in idac, because the mirror's
* output settles long before the line's gate load has charged. The run goes on to 8 us so
* that the final value is a settled one.
.control
set num_threads=1
tran 2n 8u
let iref = i(vtrim)
let final = iref[length(iref) - 1]
let error = abs(iref / final - 1)
meas tran last_out when error=0.01 cross=last
let settle_ns = (last_out - 0.5u) * 1e9
let idac_ua = i(vidac)[length(iref) - 1] * 1e6
print settle_ns
print idac_ua
.endc
.end
