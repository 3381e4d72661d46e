megsense-autotrim delay bench: each edge its own step, from 30 mV and from the input range's far end, 10 mV overdrive into 50 fF
.include $ROOT/cells/autotrim.spice

* overdrive past the trip point, 10 mV for sign-off
* The control block reads it from the source Vod, because it can't see a .param.
.param overdrive=10m
Vod overdrive 0 {overdrive}

* rail steady; sense steps from vstart to vend at 20 ns with a 1 ns edge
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
let drive = v(overdrive)
set overdrive = $&drive

* The window grows below 10 mV, so a slow output still crosses inside it.
let window = 140e-9
if drive < 0.01
  let window = 20e-9 + 1.2e-9 / drive
end
set stop = $&window

* search with both inputs on the line
source $ROOT/benches/common/calibrate.ngs
echo "code = $code"

* trip point in normal mode
source $ROOT/benches/common/trip.ngs
wrdata trip_cal.dat v(sense) v(out) v(vdd) v(thr)

* rising edge, 30 mV below to the overdrive above the trip point
let level = $trip - 0.03
alterparam vstart = $&level
let level = $trip + $overdrive
alterparam vend = $&level
reset
tran 20p $stop 0 50p
wrdata delay_rise.dat v(sense) v(out) v(vdd)

* falling edge, 30 mV above to the overdrive below
let level = $trip + 0.03
alterparam vstart = $&level
let level = $trip - $overdrive
alterparam vend = $&level
reset
tran 20p $stop 0 50p
wrdata delay_fall.dat v(sense) v(out) v(vdd)

* the input range's far ends, 0.2 V below and 0.3 V above, where more than 30 mV away
let gap = $trip - 0.2
if gap > 0.03
  alterparam vstart = 0.2
  let level = $trip + $overdrive
  alterparam vend = $&level
  reset
  tran 20p $stop 0 50p
  wrdata delay_rise_far.dat v(sense) v(out) v(vdd)
end
let gap = 0.3 - $trip
if gap > 0.03
  alterparam vstart = 0.3
  let level = $trip - $overdrive
  alterparam vend = $&level
  reset
  tran 20p $stop 0 50p
  wrdata delay_fall_far.dat v(sense) v(out) v(vdd)
end
.endc
.end
