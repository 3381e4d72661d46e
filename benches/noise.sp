megsense-autotrim noise bench: output noise at the gain node over the DC gain, at the trip point
.include $ROOT/cells/autotrim.spice

* rail steady; sense carries the AC source of the noise analysis
* The bench resistors of the shared netlist are noiseless, so the estimate is the channel alone.
Vsup vsup_src 0 {vsup}
Vsense sense_src 0 DC {vsense} AC 1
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

* DC gain and noise at the trip point
alterparam vsense = $trip
reset
op
ac dec 1 1 10
let dc_gain = abs(v(xdut.gain)[0])
set dc_gain = $&dc_gain

* From 1 Hz, since a tile watches its rail for about a second after calibration.
* onoise_total is already in volts rms. The spectrum of the same run, per root hertz,
* is in the analysis's first plot. The flicker noise per decade is read from it as the
* rms over 1 to 10 Hz.
noise v(xdut.gain) Vsense dec 20 1 10G
echo "onoise_total dc_gain" > noise.dat
echo "$&onoise_total $dc_gain" >> noise.dat
setplot previous
wrdata noise_spectrum.dat onoise_spectrum
.endc
.end
