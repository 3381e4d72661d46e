* megsense-autotrim transient netlist shared by the channel benches (channel, large_offset, recal)
* The deck that includes it includes the channel top first, and gives the sense source
* Vsense (sense_src to ground) and the .control block.

* Reset is released at the end of the supply ramp, as a tile's own power-on reset would.
.param ramp=0.5u release=0.53u

* rail behind its source impedance
Vsup vsup_src 0 PWL(0 0 {ramp} {vdd})
Rrail vsup_src vdd_l 2
Lrail vdd_l vdd 1n

* bench bias sink, 17 uA nominal
* It rises over one ramp time and reaches its value bias_late after reset release. The
* default brings it up with the supply, 30 ns before release.
.param bench_bias=17u bias_late={ramp-release}
Ibias ibias 0 PWL(-1n 0 {release+bias_late-ramp} 0 {release+bias_late} {bench_bias})
Rbias_out ibias 0 100meg

* threshold line, and sense behind its source impedance
Vthr thr_src 0 {vthr}
Rthr thr_src thr 2k
Rsense sense_src sense 10k

* clock and reset
* They reach the logic as digital signals. Only the logic sees them, so the channel's
* solver does not step through two buffered edges a cycle: a 20 us run with two slots
* fell from 318 s to 75 s at tt (both with 20 ns steps at most). The measurements read
* the clock through an unloaded bridge output.
Vclock_control clock_control 0 0
Aclock clock_control clk_d clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p
Aclock_view [clk_d] [clk] to_analog
Vrst rst_n 0 PWL(0 0 {release} 0 {release+1n} {vdd})
Ain [decision rst_n period3 period2 period1 period0]
+ [decision_d rst_n_d period3_d period2_d period1_d period0_d] to_digital

* slot period, static, 0 turns the slots off
* Each bit comes up with the supply. With constant sources, a transient run after a DC
* sweep and a reset gave the bridge no event, and the logic read 0.
.param period=0
Vperiod0 period0 0 PWL(0 0 {ramp} {vdd*(period-2*floor(period/2))})
Vperiod1 period1 0 PWL(0 0 {ramp} {vdd*(floor(period/2)-2*floor(period/4))})
Vperiod2 period2 0 PWL(0 0 {ramp} {vdd*(floor(period/4)-2*floor(period/8))})
Vperiod3 period3 0 PWL(0 0 {ramp} {vdd*(floor(period/8)-2*floor(period/16))})

* calibration logic, one input vector and one output vector
.model autotrim_logic d_cosim simulation="$ROOT/build/cosim/autotrim_cal_cosim.so" delay=10p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
Alogic [period3_d period2_d period1_d period0_d decision_d rst_n_d clk_d]
+ [valid_d hold_d done_d cal_d code5_d code4_d code3_d code2_d code1_d code0_d] autotrim_logic
Aout [valid_d hold_d done_d cal_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [valid hold_l done cal_l code5_l code4_l code3_l code2_l code1_l code0_l] to_analog

* logic outputs into the channel's drivers
Rcal cal_l cal 200
Rhold hold_l hold 200
Rc0 code0_l code0 200
Rc1 code1_l code1 200
Rc2 code2_l code2 200
Rc3 code3_l code3 200
Rc4 code4_l code4 200
Rc5 code5_l code5 200

Xdut vdd 0 sense thr ibias code0 code1 code2 code3 code4 code5 cal hold decision out autotrim
Cout_load out 0 5f
