* megsense-autotrim channel top
.subckt autotrim vdd vss sense thr ibias code0 code1 code2 code3 code4 code5 cal hold decision out

* control drivers
Xbuf_code0 code0_d code0 vdd vss sg13g2_buf_1
Xbuf_code1 code1_d code1 vdd vss sg13g2_buf_1
Xbuf_code2 code2_d code2 vdd vss sg13g2_buf_1
Xbuf_code3 code3_d code3 vdd vss sg13g2_buf_1
Xbuf_code4 code4_d code4 vdd vss sg13g2_buf_1
Xbuf_code5 code5_d code5 vdd vss sg13g2_buf_1
Xbuf_cal cal_d cal vdd vss sg13g2_buf_1
Xbuf_hold hold_d hold vdd vss sg13g2_buf_1

* analog blocks
* The second DAC reference serves a second channel; here it is left open.
Xbias vdd vss ibias vbn idac idac_open bias_mirror
Xmux vdd vss sense thr cal_d inp inn input_mux
Xfront vdd vss inp inn ibias vbn trim_p trim_n gain frontend
Xdac vdd vss idac code0_d code1_d code2_d code3_d code4_d code5_d cal_d trim_p trim_n trim_dac

* decision and output latch
* The logic's synchroniser reads decision. The latch is transparent while hold is low and
* keeps out during a slot; its reset is tied off, because out needs no reset state.
Xdecide decision gain vdd vss sg13g2_inv_1
Xlatch out decision hold_d vdd vdd vss sg13g2_dllrq_1

* wire estimates between blocks
Cw_inp inp vss 4f
Cw_inn inn vss 4f
Cw_trim_p trim_p vss 6f
Cw_trim_n trim_n vss 6f
Cw_idac idac vss 5f
Cw_vbn vbn vss 5f
Cw_gain gain vss 3f
Cw_decision decision vss 3f
Cw_hold_d hold_d vss 3f
.ends autotrim
