megsense-autotrim bias mirror bench: DAC reference settling after the supply ramp
* Each of idac and idac_b carries a DAC's reference diode and every unit sink and cascode
* gate, and vbn and ibias carry the bias gates of two frontends, as in the two-channel macro,
* because those loads set the settling.

.param ramp=0.5u

* rail and bench bias sink, coming up together as in the channel bench
Vsup vsup_src 0 PWL(0 0 {ramp} {vdd})
Rrail vsup_src vdd 2
Ibias ibias 0 PWL(0 0 {ramp} 17u)
Rbias_out ibias 0 100meg

Xdut vdd 0 ibias vbn idac idac_b bias_mirror

* channel A's DAC reference diode, 32 units under the wide cascode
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

* channel B's DAC, the same on idac_b
Vidac_b idac_b ref_b 0
XCRB ref_b ref_b sr_b 0 sg13_lv_nmos w=128u l=1u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.8u
XRB1 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB2 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB3 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB4 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB5 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB6 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB7 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB8 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB9 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB10 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB11 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB12 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB13 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB14 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB15 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB16 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB17 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB18 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB19 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB20 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB21 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB22 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB23 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB24 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB25 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB26 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB27 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB28 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB29 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB30 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB31 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRB32 sr_b ref_b 0 0 sg13_lv_nmos w=0.3u l=13.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Vtrim_b trim_b_src 0 PWL(0 0 {ramp} {vdd-0.5})
Rtrim_b trim_b_src trim_b 1
XCUB trim_b ref_b su_b 0 sg13_lv_nmos w=260u l=1u ng=65 ad=49.4p as=50.6p pd=284.7u ps=293.3u
XUB su_b ref_b 0 0 sg13_lv_nmos w=19.5u l=13.5u ng=65 ad=6.63p as=6.63p pd=83.2u ps=83.2u
Cdac_wiring_b ref_b 0 0.79p

* bias gates of both frontends: tail units and M20 on vbn, current sources and M21 on ibias
XFN vdd vbn 0 0 sg13_lv_nmos w=18u l=2u ng=5 ad=5.4p as=5.4p pd=30u ps=30u
XFP 0 ibias vdd vdd sg13_lv_pmos w=25u l=4u ng=5 ad=7.5p as=7.5p pd=40u ps=40u
XFNB vdd vbn 0 0 sg13_lv_nmos w=18u l=2u ng=5 ad=5.4p as=5.4p pd=30u ps=30u
XFPB 0 ibias vdd vdd sg13_lv_pmos w=25u l=4u ng=5 ad=7.5p as=7.5p pd=40u ps=40u

* The settling figure is the last time a DAC's units leave 1% of their final current, counted
* from the ramp's end at 0.5 us, for the slower of the two. It is read in the sinks, not in
* idac, because the mirror's output settles long before the line's gate load has charged.
* The run goes on to 8 us so that the final values are settled ones.
.control
set num_threads=1
tran 2n 8u
let last = length(time) - 1

let iref = i(vtrim)
let error = abs(iref / iref[last] - 1)
meas tran last_out when error=0.01 cross=last
let iref_b = i(vtrim_b)
let error_b = abs(iref_b / iref_b[last] - 1)
meas tran last_out_b when error_b=0.01 cross=last

let settle_ns = (last_out - 0.5u) * 1e9
if last_out_b > last_out
  let settle_ns = (last_out_b - 0.5u) * 1e9
end
let idac_ua = i(vidac)[last] * 1e6
let idac_b_ua = i(vidac_b)[last] * 1e6
let reference_mismatch_pct = 100 * (idac_b_ua / idac_ua - 1)
print settle_ns
print idac_ua
print idac_b_ua
print reference_mismatch_pct
.endc
.end
