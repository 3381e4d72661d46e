megsense-autotrim supply bench: trip point across 1.08 to 1.32 V at the calibrated code and at codes 0 and 63
.include $ROOT/cells/autotrim.spice

* rail and sense input, steady; the rail is stepped by alter on Vsup
Vsup vsup_src 0 {vsup}
Vsense sense_src 0 {vsense}
.include $ROOT/benches/common/channel_dc.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set root = $ROOT

* Plain Newton never converges from the initial guess here, so go straight to gmin stepping
option noopiter
op
let line = v(thr)
set vt = $&line

* search with both inputs on the line, at the corner's supply
source $ROOT/benches/common/calibrate.ngs
echo "code = $code"

* trip point in normal mode, within a step of the line
set guess = $vt
source $ROOT/benches/common/trip.ngs
wrdata trip_cal.dat v(sense) v(out) v(vdd) v(thr)

* every supply, at the calibrated code and the range ends
* Each case starts where its trip point is known, and each supply step moves it by
* well under a millivolt, so every later sweep starts from the last crossing.
set calibrated = $code
set calibrated_trip = $trip
foreach case cal code0 code63
  strcmp same $case "cal"
  if $same = 0
    set code = $calibrated
    set guess = $calibrated_trip
  end
  strcmp same $case "code0"
  if $same = 0
    set code = 0
    unset guess
  end
  strcmp same $case "code63"
  if $same = 0
    set code = 63
    unset guess
  end
  set point = 0
  foreach supply 1.08 1.14 1.2 1.26 1.32
    alter vsup dc = $supply
    source $ROOT/benches/common/code.ngs
    source $ROOT/benches/common/trip.ngs
    wrdata supply_{$case}_{$point}.dat v(sense) v(out) v(vdd) v(thr)
    set guess = $trip
    let next = $point + 1
    set point = $&next
  end
end
.endc
.end
