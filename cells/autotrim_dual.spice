* megsense-autotrim two-channel top, one bias mirror for both channels
.subckt autotrim_dual vdd vss ibias pair sense_a thr_a sense_b thr_b
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 cal_a hold_a sel_a
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 cal_b hold_b sel_b
+ decision_a decision_b out_a out_b

* shared bias
Xbias vdd vss ibias vbn idac_a idac_b bias_mirror

* channels
Xa vdd vss ibias vbn idac_a sense_a thr_a code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 cal_a hold_a
+ decision_a held_a autotrim_dual_channel
Xb vdd vss ibias vbn idac_b sense_b thr_b code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 cal_b hold_b
+ decision_b held_b autotrim_dual_channel

* output multiplexers
* sel rises with hold, so a port shows the other channel's latch while its own is held.
Xbuf_sel_a sel_a_d sel_a vdd vss sg13g2_buf_1
Xbuf_sel_b sel_b_d sel_b vdd vss sg13g2_buf_1
Xmux_a out_a held_a held_b sel_a_d vdd vss sg13g2_mux2_1
Xmux_b out_b held_b held_a sel_b_d vdd vss sg13g2_mux2_1

* pair switches, closed while pair is high
* Only B's input switches and follower gates hang behind them, so they carry no DC
* current and their resistance only adds a few hundred ps to the settling of B's inputs.
Xbuf_pair pair_d pair vdd vss sg13g2_buf_1
Xinv_pair pair_n pair_d vdd vss sg13g2_inv_1
XNS sense_a pair_d sense_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; under 4 kOhm over 0.17 to 0.33 V at slow_cold, 0.24 ns into B's 60 fF behind the 10 kOhm source
XPS sense_a pair_n sense_b vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nearly off at these levels, kept small so that little of A's edges couples into B through the open switch
XNT thr_a pair_d thr_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as XNS, 4 kOhm beside the 2 kOhm line source still settles B's line within 1 ns
XPT thr_a pair_n thr_b vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as XPS

* wire estimates between the channels
* The channels sit either side of the bias mirror, so vbn, ibias and the links between
* the channels run about one channel wide.
Cw_vbn vbn vss 8f
Cw_ibias ibias vss 8f
Cw_idac_a idac_a vss 5f
Cw_idac_b idac_b vss 5f
Cw_held_a held_a vss 10f
Cw_held_b held_b vss 10f
Cw_sel_a sel_a_d vss 3f
Cw_sel_b sel_b_d vss 3f
Cw_pair_sense sense_b vss 10f
Cw_pair_thr thr_b vss 10f
Cw_pair_d pair_d vss 3f
Cw_pair_n pair_n vss 3f
.ends autotrim_dual

* One channel of the two-channel top, as the one-channel tile without its bias mirror
.subckt autotrim_dual_channel vdd vss ibias vbn idac sense thr code0 code1 code2 code3 code4 code5 cal hold
+ decision held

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
Xmux vdd vss sense thr cal_d inp inn input_mux
Xfront vdd vss inp inn ibias vbn trim_p trim_n gain frontend
Xdac vdd vss idac code0_d code1_d code2_d code3_d code4_d code5_d cal_d trim_p trim_n trim_dac

* decision and output latch, as in the one-channel tile
Xdecide decision gain vdd vss sg13g2_inv_1
Xlatch held decision hold_d vdd vdd vss sg13g2_dllrq_1

* wire estimates between blocks
Cw_inp inp vss 4f
Cw_inn inn vss 4f
Cw_trim_p trim_p vss 6f
Cw_trim_n trim_n vss 6f
Cw_gain gain vss 3f
Cw_decision decision vss 3f
Cw_hold_d hold_d vss 3f
.ends autotrim_dual_channel
