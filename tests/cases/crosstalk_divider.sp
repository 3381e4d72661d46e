divider gain node with a capacitor from the other channel's sense, for the crosstalk measurement
* B's gain node is a quarter of sense_b through 30 kOhm over 10 kOhm, and out_b rises where
* it passes 0.1 V, at sense_b = 0.4 V. A's 40 mV, 1 ns edges reach the node through 1 pF
* against 3 pF, tau 7.5 kOhm times 4 pF, so each edge moves it by 10 mV times
* (30 ns / 1 ns)(1 - exp(-1 ns / 30 ns)), 9.836 mV.
.subckt channel sense aggressor vdd out
R1 sense gain 30k
R2 gain 0 10k
Cg gain 0 3p
Cc aggressor gain 1p
Bout out 0 V = v(vdd) / (1 + exp(-(v(gain) - 0.1) / 1e-5))
.ends channel

.subckt pair sense_a sense_b vdd out_a out_b
Xb sense_b sense_a vdd out_b channel
Bout_a out_a 0 V = v(vdd) / (1 + exp(-(v(sense_a) - 0.25) / 1e-4))
.ends pair

Vdd vdd 0 1.2
Vthr_b thr_b 0 0.25
Vsense_a sense_a 0 PULSE(0.27 0.23 250n 1n 1n 499n 1u)
Vsense_b sense_b_src 0 0.4
Rsense_b sense_b_src sense_b 1
Xdut sense_a sense_b vdd out_a out_b pair

.control
set wr_singlescale
set wr_vecnames
dc Vsense_b 0.3 0.5 100u
wrdata crosstalk_sweep.dat v(sense_b) v(thr_b) v(xdut.xb.gain) v(out_b) v(vdd)
tran 0.1n 4u 0 0.2n
wrdata crosstalk.dat v(xdut.xb.gain) v(out_a) v(out_b) v(sense_a) v(sense_b_src) v(vdd)
.endc
.end
