autotrim_dual_cal through d_cosim, with two behavioural comparators

* Logic only. Each comparator is a B-source whose trip point sits at thr + offset
* + (code - 32) * step, and half a step lower while its cal is high. With offsets of
* 9 mV and -6 mV and a 0.7 mV step the searches must end at codes 19 and 41. period
* is 2 and pair is high, so B's first slot starts 32 cycles after done, A's 64 cycles
* after done, and each select follows its channel's hold.

.param vdd = 1.2
.param thr = 0.25
.param offset_a = 9m
.param offset_b = -6m
.param step = 0.7m
.param half = {vdd / 2}

* Supplies and stimulus
* period1 and pair rise before reset release, since the input bridge reads a
* constant source as low.
Vdd vdd 0 {vdd}
Vthr thr 0 {thr}
Vsense sense 0 {thr - 10m}
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
Vrst rst_n 0 PWL(0 0 1.001u 0 1.002u {vdd})
Vlow low 0 0
Vhigh high 0 PWL(0 0 0.5u 0 0.501u {vdd})

* Calibration logic
* The first port of each vector is its MSB.
.model dual_logic d_cosim simulation="$ROOT/build/cosim/autotrim_dual_cal_cosim.so" delay=10p
Alogic [pair_d period3_d period2_d period1_d period0_d decision_b_d decision_a_d rst_n_d clk_d]
+ [done_d valid_b_d sel_b_d hold_b_d cal_b_d code_b5_d code_b4_d code_b3_d code_b2_d code_b1_d code_b0_d
+ valid_a_d sel_a_d hold_a_d cal_a_d code_a5_d code_a4_d code_a3_d code_a2_d code_a1_d code_a0_d] dual_logic

* Bridges
.model to_digital adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Ain [decision_a decision_b clk rst_n high low low high low]
+ [decision_a_d decision_b_d clk_d rst_n_d pair_d period3_d period2_d period1_d period0_d] to_digital
Aout [done_d valid_b_d sel_b_d hold_b_d cal_b_d code_b5_d code_b4_d code_b3_d code_b2_d code_b1_d code_b0_d
+ valid_a_d sel_a_d hold_a_d cal_a_d code_a5_d code_a4_d code_a3_d code_a2_d code_a1_d code_a0_d]
+ [done valid_b sel_b hold_b cal_b code_b5 code_b4 code_b3 code_b2 code_b1 code_b0
+ valid_a sel_a hold_a cal_a code_a5 code_a4 code_a3 code_a2 code_a1 code_a0] to_analog

* Comparator stand-ins
* The inp sources take the place of input_mux, so inp follows thr while cal is high
* and sense afterwards.
Bcode_a code_a 0 V = (v(code_a0) + 2*v(code_a1) + 4*v(code_a2) + 8*v(code_a3) + 16*v(code_a4) + 32*v(code_a5)) / {vdd}
Btrip_a trip_a 0 V = {thr + offset_a} + (v(code_a) - 32) * {step} - v(cal_a) / {vdd} * {step / 2}
Binp_a inp_a 0 V = v(cal_a) > {half} ? v(thr) : v(sense)
Bcmp_a raw_a 0 V = {half} * (1 + tanh((v(inp_a) - v(trip_a)) / 20u))
Rcmp_a raw_a decision_a 10k
Ccmp_a decision_a 0 1p

Bcode_b code_b 0 V = (v(code_b0) + 2*v(code_b1) + 4*v(code_b2) + 8*v(code_b3) + 16*v(code_b4) + 32*v(code_b5)) / {vdd}
Btrip_b trip_b 0 V = {thr + offset_b} + (v(code_b) - 32) * {step} - v(cal_b) / {vdd} * {step / 2}
Binp_b inp_b 0 V = v(cal_b) > {half} ? v(thr) : v(sense)
Bcmp_b raw_b 0 V = {half} * (1 + tanh((v(inp_b) - v(trip_b)) / 20u))
Rcmp_b raw_b decision_b 10k
Ccmp_b decision_b 0 1p

.control
set num_threads=1
save vdd rst_n done code_a code_b hold_a hold_b sel_a sel_b valid_a valid_b
tran 1n 13u

meas tran t_release when v(rst_n) = 0.6 rise = 1
meas tran t_done when v(done) = 0.6 rise = 1
meas tran t_hold_a when v(hold_a) = 0.6 rise = 1
meas tran t_hold_b when v(hold_b) = 0.6 rise = 1

* Codes are read at the first clock after done, the selects in the middle of each
* channel's first slot. Every figure hangs on t_done because d_cosim only warns when
* it cannot load the library, and the run then carries on with the outputs stuck low.
let t_check = t_done + 100n
let t_mid_a = t_hold_a + 700n
let t_mid_b = t_hold_b + 700n
meas tran code_a_final find v(code_a) at = $&t_check
meas tran code_b_final find v(code_b) at = $&t_check
meas tran vdd_level find v(vdd) at = $&t_check
meas tran sel_a_mid_a find v(sel_a) at = $&t_mid_a
meas tran sel_b_mid_a find v(sel_b) at = $&t_mid_a
meas tran sel_a_mid_b find v(sel_a) at = $&t_mid_b
meas tran sel_b_mid_b find v(sel_b) at = $&t_mid_b
meas tran valid_a_low min v(valid_a) from = $&t_check to = 13u
meas tran valid_b_low min v(valid_b) from = $&t_check to = 13u

let code_a_int = floor(code_a_final + 0.5)
let code_b_int = floor(code_b_final + 0.5)
let cal_us = (t_done - t_release) * 1e6
let slot_b_after_done_us = (t_hold_b - t_done) * 1e6
let slot_a_after_done_us = (t_hold_a - t_done) * 1e6
let sel_follows_hold = floor((sel_a_mid_a - sel_b_mid_a - sel_a_mid_b + sel_b_mid_b) / (2 * vdd_level) + 0.5)
let valid_held = floor(min(valid_a_low, valid_b_low) / vdd_level + 0.5)
echo "code_a = $&code_a_int"
echo "code_b = $&code_b_int"
echo "cal_us = $&cal_us"
echo "slot_b_after_done_us = $&slot_b_after_done_us"
echo "slot_a_after_done_us = $&slot_a_after_done_us"
echo "sel_follows_hold = $&sel_follows_hold"
echo "valid_held = $&valid_held"
.endc

.end
