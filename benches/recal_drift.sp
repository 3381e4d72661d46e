megsense-autotrim recalibration drift bench: a part with about 12 mV of offset, calibrated cold, re-trimmed hot by slot decisions at DC
.include $ROOT/cells/autotrim.spice

* rail and sense input, steady
Vsup vsup_src 0 {vsup}
Vsense sense_src 0 {vsense}
.include $ROOT/benches/common/channel_dc.spice

* planted offset
* The plant's replicas run at the bench's temperature and hold their sources 12 mV apart
* at every temperature, so the plant is a threshold shift that stays constant from -20 C
* to 105 C. A current into a follower's source, by contrast, grows with temperature.
.include $ROOT/benches/common/plant.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set root = $ROOT

option noopiter
op
let line = v(thr)
set vt = $&line

* start-up search and trip point at -20 C
set celsius = -20
source $ROOT/benches/common/calibrate.ngs
echo "cold_code = $code"
set guess = $vt
source $ROOT/benches/common/trip.ngs
wrdata trip_cold.dat v(sense) v(out) v(vdd) v(thr)

* the same code at 105 C, before any slot
set celsius = 105
set guess = $vt
source $ROOT/benches/common/trip.ngs
wrdata trip_hot_before.dat v(sense) v(out) v(vdd) v(thr)

* slots at 105 C, one decision each as the logic makes it
* An up test keeps the next code up when out is high, a down test drops the code when
* out is low at the present code. Both run in calibration mode with the inputs on the line.
set present = $code
set calmode = 1
foreach slot 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let odd = $slot - 2 * floor($slot / 2)
  let test = $present + odd
  if test > 63
    let test = 63
  end
  set code = $&test
  set up = $&odd
  source $ROOT/benches/common/code.ngs
  op
  if v(out) > 0.5 * v(vdd)
    if $up = 1
      set present = $code
    end
  else
    if $up = 0
      let lower = $present - 1
      if lower < 0
        let lower = 0
      end
      set present = $&lower
    end
  end
  echo "slot $slot test $code present $present"
end

* trip point at 105 C at the code the slots left
set code = $present
set calmode = 0
source $ROOT/benches/common/code.ngs
echo "hot_code = $code"
source $ROOT/benches/common/trip.ngs
wrdata trip_hot_after.dat v(sense) v(out) v(vdd) v(thr)
.endc
.end
