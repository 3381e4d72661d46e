megsense-autotrim trim bench: DC search, trip point, range, drift and headroom
.include $ROOT/cells/autotrim.spice

* rail and sense input, steady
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

* search with both inputs on the line
source $ROOT/benches/common/calibrate.ngs
echo "code = $code"

* trip point in normal mode, within a step of the line
set guess = $vt
source $ROOT/benches/common/trip.ngs
wrdata trip_cal.dat v(sense) v(out) v(vdd) v(thr)

* headroom at the calibrated code, both inputs 30 mV below and above the line
foreach level low high
  strcmp same $level "low"
  if $same = 0
    let shifted = $vt - 0.03
  else
    let shifted = $vt + 0.03
  end
  alter vthr dc = $&shifted
  alter vsense dc = $&shifted
  op
  wrdata headroom_{$level}.dat v(vdd) v(xdut.xfront.fp) v(xdut.xfront.fn) v(xdut.xfront.tail) v(xdut.trim_p) v(xdut.trim_n)
end
alter vthr dc = $vt
alter vsense dc = $vt

* range at codes 0 and 63, and the offset before trim at code 32
unset guess
foreach ends 0 32 63
  set code = $ends
  source $ROOT/benches/common/code.ngs
  source $ROOT/benches/common/trip.ngs
  wrdata trip_code{$ends}.dat v(sense) v(out) v(vdd) v(thr)
end

* drift, calibrated at one end of -20 to 105 C and measured at both
* Where the hot search lands on the cold search's code, its two trip points are those
* already swept, so their sweeps are written again rather than run twice.
set cold_code = -1
foreach calibrated cold hot
  strcmp same $calibrated "cold"
  if $same = 0
    set celsius = -20
  else
    set celsius = 105
  end
  source $ROOT/benches/common/calibrate.ngs
  set repeated = 0
  if $code = $cold_code
    set repeated = 1
  end
  strcmp same $calibrated "cold"
  if $same = 0
    set cold_code = $code
  end
  set guess = $vt
  foreach measured cold hot
    strcmp cold_end $measured "cold"
    if $repeated = 1
      if $cold_end = 0
        setplot $cold_sweep
      else
        setplot $hot_sweep
      end
    else
      if $cold_end = 0
        set celsius = -20
      else
        set celsius = 105
      end
      source $ROOT/benches/common/trip.ngs
      set guess = $trip
      if $cold_end = 0
        set cold_sweep = $curplot
      else
        set hot_sweep = $curplot
      end
    end
    wrdata drift_{$calibrated}_{$measured}.dat v(sense) v(out) v(vdd) v(thr)
  end
end
.endc
.end
