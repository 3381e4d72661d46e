megsense-autotrim slot delay sweep: steps from 100 mV on the far side to 0.1 to 0.7 mV past the trip point
.include $ROOT/cells/autotrim.spice

* sense steps from vstart to vend at 20 ns with a 1 ns edge
.param vstart={vthr} vend={vthr}
Vsup vsup_src 0 {vsup}
Vsense sense_src 0 DC {vsense} PWL(0 {vstart} 20n {vstart} 21n {vend})
.include $ROOT/benches/common/channel_dc.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set root = $ROOT
op
let line = v(thr)
set vt = $&line

* search with both inputs on the line
source $ROOT/benches/common/calibrate.ngs
echo "code = $code"

* trip point in normal mode
source $ROOT/benches/common/trip.ngs
wrdata trip_cal.dat v(sense) v(out) v(vdd) v(thr)

* each overdrive in uV, each edge from 100 mV beyond the trip point
* The window is about twice the delay that the review found at small overdrive (23 ns
* plus 120 ns mV over the overdrive), so that the slowest edge still crosses inside it.
foreach microvolts 100 150 200 300 400 500 700
  let window = 40e-9 + 0.25e-3 / $microvolts
  set stop = $&window
  foreach edge rise fall
    strcmp same $edge "rise"
    if $same = 0
      let level = $trip - 0.1
      alterparam vstart = $&level
      let level = $trip + $microvolts * 1e-6
      alterparam vend = $&level
    else
      let level = $trip + 0.1
      alterparam vstart = $&level
      let level = $trip - $microvolts * 1e-6
      alterparam vend = $&level
    end
    reset
    tran 50p $stop
    wrdata step_{$edge}_{$microvolts}.dat v(sense) v(out) v(vdd)
  end
end
.endc
.end
