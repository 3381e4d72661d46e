megsense-autotrim ripple bench: 5 mV either side of the line under 60 mVpp, 250 MHz rail ripple
.include $ROOT/cells/autotrim.spice

* rail with ripple of amplitude ripple (off while calibrating), sense steady
.param ripple=0
Vsup vsup_src 0 DC {vsup} SIN({vsup} {ripple} 250meg)
Vsense sense_src 0 {vsense}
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

* normal mode, ripple on
alterparam ripple = 0.03
foreach side high low
  strcmp same $side "high"
  if $same = 0
    let level = $vt + 0.005
  else
    let level = $vt - 0.005
  end
  alterparam vsense = $&level
  reset
  tran 20p 260n 0 50p
  wrdata ripple_{$side}.dat v(out) v(vdd)
end
.endc
.end
