megsense-autotrim input switches bench: inp settling to sense after cal falls, follower gate loads

* rail and bench bias sink
Vsup vsup_src 0 {vdd}
Rrail vsup_src vdd 2
Ibias ibias 0 17u
Rbias_out ibias 0 100meg

* follower bias as in the channel: the bias mirror's PMOS diode and the frontend's current sources
XMP1 ibias ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMP2 ibias ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMP3 ibias ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMP4 ibias ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM9A fp ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM9B fp ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM10A fn ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM10B fn ibias vdd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* follower gates on inp and inn, source and well on their own current source
XM7 0 inp fp fp sg13_lv_pmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XM8 0 inn fn fn sg13_lv_pmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

* sense 15 mV below and thr 15 mV above the line, behind the channel's source impedances
Vsense sense_src 0 {vthr-15m}
Rsense sense_src sense 10k
Vthr thr_src 0 {vthr+15m}
Rthr thr_src thr 2k

* cal from the logic's bridge edge through the channel's kit buffer, falling at 1 us
Vcal cal_src 0 PWL(0 {vdd} 1u {vdd} 1.0002u 0)
Rcal cal_src cal_in 200
Xbuf_cal cal cal_in vdd 0 sg13g2_buf_1

Xdut vdd 0 sense thr cal inp inn input_mux

.control
set num_threads=1
save inp cal sense_src vdd
tran 0.05n 2u

* settled is within 0.1 mV of sense for good, checked at the end of the run
meas tran supply find v(vdd) at=0.9u
let half = supply / 2
meas tran t_fall when v(cal)=$&half fall=1
let error = abs(v(inp) - v(sense_src))
meas tran error_end find error at=2u
meas tran t_settled when error=100u cross=last from=1u to=2u
if error_end < 1e-4
  let settle_ns = 1e9 * (t_settled - t_fall)
else
  let settle_ns = 1000
end
print settle_ns
.endc
.end
