* megsense-autotrim transient netlist shared by the two-channel benches (dual, pair)
* The deck that includes it includes the two-channel top first, and gives Vsense_a
* (sense_a_src to ground), Vsense_b (sense_b_src to ground) unless pair is 1, and the
* .control block.

* Reset is released at the end of the supply ramp, as a tile's own power-on reset would.
.param ramp=0.5u release=0.53u
.param period=0 pair=0

* rail behind its source impedance
Vsup vsup_src 0 PWL(0 0 {ramp} {vdd})
Rrail vsup_src vdd_l 2
Lrail vdd_l vdd 1n

* bench bias sink, 17 uA for both channels, up with the supply
.param bench_bias=17u
Ibias ibias 0 PWL(0 0 {ramp} {bench_bias})
Rbias_out ibias 0 100meg

* inputs behind their source impedances
* With pair high only the A side is driven, and B's inputs hang on the pair switches.
Vthr_a thr_a_src 0 {vthr}
Rthr_a thr_a_src thr_a 2k
Rsense_a sense_a_src sense_a 10k
.if (pair == 0)
Vthr_b thr_b_src 0 {vthr}
Rthr_b thr_b_src thr_b 2k
Rsense_b sense_b_src sense_b 10k
.endif

* clock and reset, into the logic only
* The measurements read the clock through an unloaded bridge output.
Vclock_control clock_control 0 0
Aclock clock_control clk_d clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p
Vrst rst_n 0 PWL(0 0 {release} 0 {release+1n} {vdd})

* static controls
* Each comes up with the supply, so the bridge sees an event after an operating point.
Vperiod0 period0 0 PWL(0 0 {ramp} {vdd*(period-2*floor(period/2))})
Vperiod1 period1 0 PWL(0 0 {ramp} {vdd*(floor(period/2)-2*floor(period/4))})
Vperiod2 period2 0 PWL(0 0 {ramp} {vdd*(floor(period/4)-2*floor(period/8))})
Vperiod3 period3 0 PWL(0 0 {ramp} {vdd*(floor(period/8)-2*floor(period/16))})
Vpair pair 0 PWL(0 0 {ramp} {vdd*pair})

* logic of both channels, one input vector and one output vector
.model dual_logic d_cosim simulation="$ROOT/build/cosim/autotrim_dual_cal_cosim.so" delay=10p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
Ain [decision_a decision_b rst_n period3 period2 period1 period0 pair]
+ [decision_a_d decision_b_d rst_n_d period3_d period2_d period1_d period0_d pair_d] to_digital
Alogic [pair_d period3_d period2_d period1_d period0_d decision_b_d decision_a_d rst_n_d clk_d]
+ [done_d valid_b_d sel_b_d hold_b_d cal_b_d code_b5_d code_b4_d code_b3_d code_b2_d code_b1_d code_b0_d
+ valid_a_d sel_a_d hold_a_d cal_a_d code_a5_d code_a4_d code_a3_d code_a2_d code_a1_d code_a0_d] dual_logic
Aout_a [valid_a_d sel_a_d hold_a_d cal_a_d code_a5_d code_a4_d code_a3_d code_a2_d code_a1_d code_a0_d]
+ [valid_a sel_a_l hold_a_l cal_a_l code_a5_l code_a4_l code_a3_l code_a2_l code_a1_l code_a0_l] to_analog
Aout_b [valid_b_d sel_b_d hold_b_d cal_b_d code_b5_d code_b4_d code_b3_d code_b2_d code_b1_d code_b0_d]
+ [valid_b sel_b_l hold_b_l cal_b_l code_b5_l code_b4_l code_b3_l code_b2_l code_b1_l code_b0_l] to_analog
Adone [done_d clk_d] [done clk] to_analog

* logic outputs into the channels' drivers
Rcal_a cal_a_l cal_a 200
Rhold_a hold_a_l hold_a 200
Rsel_a sel_a_l sel_a 200
Rca0 code_a0_l code_a0 200
Rca1 code_a1_l code_a1 200
Rca2 code_a2_l code_a2 200
Rca3 code_a3_l code_a3 200
Rca4 code_a4_l code_a4 200
Rca5 code_a5_l code_a5 200
Rcal_b cal_b_l cal_b 200
Rhold_b hold_b_l hold_b 200
Rsel_b sel_b_l sel_b 200
Rcb0 code_b0_l code_b0 200
Rcb1 code_b1_l code_b1 200
Rcb2 code_b2_l code_b2 200
Rcb3 code_b3_l code_b3 200
Rcb4 code_b4_l code_b4 200
Rcb5 code_b5_l code_b5 200

Xdut vdd 0 ibias pair sense_a thr_a sense_b thr_b
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 cal_a hold_a sel_a
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 cal_b hold_b sel_b
+ decision_a decision_b out_a out_b autotrim_dual
Cout_a out_a 0 5f
Cout_b out_b 0 5f
