megsense-autotrim supply bench: trip point across 1.08 to 1.32 V at the calibrated code and at codes 0 and 63
.include $ROOT/cells/autotrim.spice

* rail and sense input, steady; the rail is stepped by alterparam vsup
Vsup vsup_src 0 {vsup}
Vsense sense_src 0 {vsense}
.include $ROOT/benches/common/channel_dc.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let line = v(thr)
set vt = $&line

* search with both inputs on the line, at the corner's supply
source $ROOT/benches/common/calibrate.ngs
echo "code = $code"

* trip point in normal mode
source $ROOT/benches/common/trip.ngs
wrdata trip_cal.dat v(sense) v(out) v(vdd) v(thr)

* every supply, at the calibrated code and the range ends
set calibrated = $code
foreach case cal code0 code63
  strcmp same $case "cal"
  if $same = 0
    alterparam code = $calibrated
  end
  strcmp same $case "code0"
  if $same = 0
    alterparam code = 0
  end
  strcmp same $case "code63"
  if $same = 0
    alterparam code = 63
  end
  set point = 0
  foreach supply 1.08 1.14 1.2 1.26 1.32
    alterparam vsup = $supply
    source $ROOT/benches/common/trip.ngs
    wrdata supply_{$case}_{$point}.dat v(sense) v(out) v(vdd) v(thr)
    let next = $point + 1
    set point = $&next
  end
end
.endc
.end
