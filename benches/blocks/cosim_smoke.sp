autotrim_cal through d_cosim, with a behavioural comparator

* Logic only. The comparator is a B-source whose trip point sits at thr + offset
* + (code - 32) * step, and half a step lower while cal is high. With a 9 mV
* offset and a 0.7 mV step the search must end at code 19.

.param vdd = 1.2
.param thr = 0.25
.param offset = 9m
.param step = 0.7m
.param half = {vdd / 2}

* Supplies and stimulus
Vdd vdd 0 {vdd}
Vthr thr 0 {thr}
Vsense sense 0 {thr - 10m}
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
Vrst rst_n 0 PWL(0 0 1.001u 0 1.002u {vdd})
Vperiod period 0 0

* Calibration logic, slots off
* The first port of each vector is its MSB, so din is {period[3:0], decision,
* rst_n, clk} and dout is {valid, hold, done, cal, code[5:0]}.
.model autotrim_logic d_cosim simulation="$ROOT/build/cosim/autotrim_cal_cosim.so" delay=10p
Alogic [period3_d period2_d period1_d period0_d decision_d rst_n_d clk_d]
+ [valid_d hold_d done_d cal_d code5_d code4_d code3_d code2_d code1_d code0_d] autotrim_logic

* Bridges
.model to_digital adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Ain [decision clk rst_n period period period period]
+ [decision_d clk_d rst_n_d period3_d period2_d period1_d period0_d] to_digital
Aout [valid_d hold_d done_d cal_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [valid hold done cal code5 code4 code3 code2 code1 code0] to_analog

* Comparator stand-in
* Binp takes the place of input_mux, so inp follows thr while cal is high and
* sense afterwards.
Bcode code 0 V = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / {vdd}
Btrip trip 0 V = {thr + offset} + (v(code) - 32) * {step} - v(cal) / {vdd} * {step / 2}
Binp inp 0 V = v(cal) > {half} ? v(thr) : v(sense)
Bcmp raw 0 V = {half} * (1 + tanh((v(inp) - v(trip)) / 20u))
Rcmp raw decision 10k
Ccmp decision 0 1p

.control
set num_threads=1
save vdd clk rst_n decision cal done hold valid code
tran 1n 6u

meas tran t_release when v(rst_n) = 0.6 rise = 1
meas tran t_cal when v(cal) = 0.6 fall = 1
meas tran t_done when v(done) = 0.6 rise = 1

* Code, decision and valid are read at the first clock after done. Every figure
* hangs on t_done because d_cosim only warns when it cannot load the library,
* and the run then carries on with the outputs stuck low.
let t_check = t_done + 100n
meas tran code_final find v(code) at = $&t_check
meas tran decision_first find v(decision) at = $&t_check
meas tran valid_first find v(valid) at = $&t_check
meas tran vdd_level find v(vdd) at = $&t_check
meas tran hold_peak max v(hold) from = 0 to = 6u

let code_int = floor(code_final + 0.5)
let cal_us = (t_done - t_release) * 1e6
let cal_to_done_ns = (t_done - t_cal) * 1e9
let decision_after_done = floor(decision_first / vdd_level + 0.5)
let valid_after_done = floor(valid_first / vdd_level + 0.5)
let hold_seen = floor(hold_peak / vdd_level + 0.5)
echo "code = $&code_int"
echo "cal_us = $&cal_us"
echo "cal_to_done_ns = $&cal_to_done_ns"
echo "decision_after_done = $&decision_after_done"
echo "valid_after_done = $&valid_after_done"
echo "hold_seen = $&hold_seen"
.endc

.end
