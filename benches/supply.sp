megsense-autotrim supply bench: trip point across 1.08 to 1.32 V at the calibrated code and at codes 0 and 63
.include $ROOT/cells/autotrim.spice

.param code=32 calmode=1 vsense={vthr} vthr_line={vthr} vsup={vdd}
.param bit0={vsup*(code-2*floor(code/2))} bit1={vsup*(floor(code/2)-2*floor(code/4))}
.param bit2={vsup*(floor(code/4)-2*floor(code/8))} bit3={vsup*(floor(code/8)-2*floor(code/16))}
.param bit4={vsup*(floor(code/16)-2*floor(code/32))} bit5={vsup*(floor(code/32)-2*floor(code/64))}

* rail behind its source impedance
Vsup vsup_src 0 {vsup}
Rrail vsup_src vdd_l 2
Lrail vdd_l vdd 1n

* bench bias sink
Ibias ibias 0 17u
Rbias_out ibias 0 100meg

* inputs
Vsense sense_src 0 {vsense}
Rsense sense_src sense 10k
Vthr thr_src 0 {vthr_line}
Rthr thr_src thr 2k

* code and cal, as the logic drives them
Vc0 c0_src 0 {bit0}
Rc0 c0_src code0 200
Vc1 c1_src 0 {bit1}
Rc1 c1_src code1 200
Vc2 c2_src 0 {bit2}
Rc2 c2_src code2 200
Vc3 c3_src 0 {bit3}
Rc3 c3_src code3 200
Vc4 c4_src 0 {bit4}
Rc4 c4_src code4 200
Vc5 c5_src 0 {bit5}
Rc5 c5_src code5 200
Vcal cal_src 0 {vsup*calmode}
Rcal cal_src cal 200

Xdut vdd 0 sense thr ibias code0 code1 code2 code3 code4 code5 cal out autotrim
Cload out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let line = v(thr)
set vt = $&line
let edge = $vt - 0.04
set lo = $&edge
let edge = $vt + 0.04
set hi = $&edge

* search with both inputs on the line
set code = 0
set bit = 32
while $bit >= 1
  let trial = $code + $bit
  set trial = $&trial
  alterparam code = $trial
  alterparam calmode = 1
  reset
  op
  if v(out) > 0.5 * v(vdd)
    set code = $trial
  end
  let next = $bit / 2
  set bit = $&next
end
echo "code = $code"

* trip point in normal mode
alterparam code = $code
alterparam calmode = 0
reset
dc Vsense $lo $hi 0.5m
let half = v(vdd)[0] / 2
meas dc coarse when v(out)=half cross=1
let flo = coarse - 0.6m
let fhi = coarse + 0.6m
dc Vsense $&flo $&fhi 5u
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
    reset
    dc Vsense $lo $hi 0.5m
    let half = v(vdd)[0] / 2
    meas dc coarse when v(out)=half cross=1
    let flo = coarse - 0.6m
    let fhi = coarse + 0.6m
    dc Vsense $&flo $&fhi 5u
    wrdata supply_{$case}_{$point}.dat v(sense) v(out) v(vdd) v(thr)
    let next = $point + 1
    set point = $&next
  end
end
.endc
.end
