megsense-autotrim crosstalk bench: B's trip point while A's sense toggles 20 mV either side of its line at 1 MHz
.include $ROOT/cells/autotrim_dual.spice

* rail behind its source impedance
Vsup vsup_src 0 {vdd}
Rrail vsup_src vdd_l 2
Lrail vdd_l vdd 1n

* bench bias sink, 17 uA for both channels
.param bench_bias=17u
Ibias ibias 0 {bench_bias}
Rbias_out ibias 0 100meg

* lines and senses behind their source impedances
* A's sense starts 20 mV above its line, which is also its level in every DC analysis.
.param swing=20m toggle=1u edge=1n
Vthr_a thr_a_src 0 {vthr}
Rthr_a thr_a_src thr_a 2k
Vsense_a sense_a_src 0 PULSE({vthr+swing} {vthr-swing} {toggle/4} {edge} {edge} {toggle/2-edge} {toggle})
Rsense_a sense_a_src sense_a 10k
Vthr_b thr_b_src 0 {vthr}
Rthr_b thr_b_src thr_b 2k
Vsense_b sense_b_src 0 {vthr}
Rsense_b sense_b_src sense_b 10k

* codes and cal as the logic drives them, set by the search below
Vca0 ca0_src 0 0
Rca0 ca0_src code_a0 200
Vca1 ca1_src 0 0
Rca1 ca1_src code_a1 200
Vca2 ca2_src 0 0
Rca2 ca2_src code_a2 200
Vca3 ca3_src 0 0
Rca3 ca3_src code_a3 200
Vca4 ca4_src 0 0
Rca4 ca4_src code_a4 200
Vca5 ca5_src 0 0
Rca5 ca5_src code_a5 200
Vcal_a cal_a_src 0 0
Rcal_a cal_a_src cal_a 200
Vcb0 cb0_src 0 0
Rcb0 cb0_src code_b0 200
Vcb1 cb1_src 0 0
Rcb1 cb1_src code_b1 200
Vcb2 cb2_src 0 0
Rcb2 cb2_src code_b2 200
Vcb3 cb3_src 0 0
Rcb3 cb3_src code_b3 200
Vcb4 cb4_src 0 0
Rcb4 cb4_src code_b4 200
Vcb5 cb5_src 0 0
Rcb5 cb5_src code_b5 200
Vcal_b cal_b_src 0 0
Rcal_b cal_b_src cal_b 200

* no slot and no pairing
Vlow low 0 0
Rhold_a low hold_a 200
Rhold_b low hold_b 200
Rsel_a low sel_a 200
Rsel_b low sel_b 200
Rpair low pair 200

Xdut vdd 0 ibias pair sense_a thr_a sense_b thr_b
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 cal_a hold_a sel_a
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 cal_b hold_b sel_b
+ decision_a decision_b out_a out_b autotrim_dual
Cout_a out_a 0 5f
Cout_b out_b 0 5f

.csparam rail={vdd} line={vthr} stop={4*toggle}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set rail = $&rail

* Plain Newton never converges from the initial guess here, so go straight to gmin stepping
option noopiter

* both searches at once, inputs on the line
* Each trial sets both codes and takes one operating point, and each channel keeps its
* bit when its own out is high, as the logic does.
alter vcal_a dc = $rail
alter vcal_b dc = $rail
set found_a = 0
set found_b = 0
foreach bit 32 16 8 4 2 1
  let trial = $found_a + $bit
  set trial_a = $&trial
  let trial = $found_b + $bit
  set trial_b = $&trial
  let rest_a = $trial_a
  let rest_b = $trial_b
  foreach position 0 1 2 3 4 5
    let level = $rail * (rest_a - 2 * floor(rest_a / 2))
    alter vca{$position} dc = $&level
    let level = $rail * (rest_b - 2 * floor(rest_b / 2))
    alter vcb{$position} dc = $&level
    let rest_a = floor(rest_a / 2)
    let rest_b = floor(rest_b / 2)
  end
  op
  if v(out_a) > 0.5 * v(vdd)
    set found_a = $trial_a
  end
  if v(out_b) > 0.5 * v(vdd)
    set found_b = $trial_b
  end
end
echo "code_a = $found_a"
echo "code_b = $found_b"

* found codes in normal mode
let rest_a = $found_a
let rest_b = $found_b
foreach position 0 1 2 3 4 5
  let level = $rail * (rest_a - 2 * floor(rest_a / 2))
  alter vca{$position} dc = $&level
  let level = $rail * (rest_b - 2 * floor(rest_b / 2))
  alter vcb{$position} dc = $&level
  let rest_a = floor(rest_a / 2)
  let rest_b = floor(rest_b / 2)
end
alter vcal_a dc = 0
alter vcal_b dc = 0

* B's trip point and gain-node slope, A 20 mV above its line
* A calibrated part trips within a step of the line, so 2 mV either side holds it.
let low_end = $&line - 0.002
let high_end = $&line + 0.002
dc Vsense_b $&low_end $&high_end 5u
let half = v(vdd)[0] / 2
meas dc trip when v(out_b)=half cross=1
wrdata crosstalk_sweep.dat v(sense_b) v(thr_b) v(xdut.xb.gain) v(out_b) v(vdd)

* A toggling, B held 20 uV below its trip point
* Any deviation dV of B's gain node flips B's decision when sense_b lies within dV over
* the DC slope of the trip point, so that ratio is the trip point's movement while the
* gain node stays on the linear part of the sweep. At the trip point itself B's output
* chattered at fast_hot on every edge of A, which quadrupled the run, so sense_b sits 20 uV
* below it, where the node is about 25 mV from the inverter's threshold and the slope is
* the same within a percent.
let held = trip - 20u
alter vsense_b dc = $&held
set vectors = ( v(xdut.xb.gain) v(out_a) v(out_b) v(sense_a) v(thr_a) v(sense_b) v(sense_b_src) v(vdd) )
save $vectors
tran 0.5n $&stop 0 5n
wrdata crosstalk.dat $vectors
rusage time
.endc
.end
