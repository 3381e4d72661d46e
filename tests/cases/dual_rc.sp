two comparators with RC outputs and a 4 kOhm rail load, for the two-channel measurement
* The rail draws 1.2 V over 4002 Ohm, 299.85 uA. Each out is a 100 kOhm, 1 pF low-pass
* behind a comparator with a set offset (A +0.5 mV, B -0.3 mV), so on a 4 mV/us ramp it
* crosses half the rail 100 ns times ln 2 late, 0.277 mV past the offset.
Vsup vsup_src 0 PWL(0 0 0.5u 1.2)
Rrail vsup_src vdd 2
Rload vdd 0 4k

Vrst rst_n 0 PWL(0 0 0.53u 0 0.531u 1.2)
Vdone done 0 PWL(0 0 4.50001u 0 4.50021u 1.2)
Vclk clk 0 PULSE(0 1.2 0 0.1n 0.1n 49.9n 100n)

Vthr_a thr_a 0 0.25
Vthr_b thr_b 0 0.25
Vsense_a sense_a 0 PWL(0 0.24 5.4u 0.24 5.401u 0.247 6.9u 0.253 8.4u 0.247)
Vsense_b sense_b 0 PWL(0 0.26 5.4u 0.26 5.401u 0.253 6.9u 0.247 8.4u 0.253)
Bdrive_a drive_a 0 V = 1.2 / (1 + exp(-(v(sense_a) - v(thr_a) - 0.5m) / 1u))
Bdrive_b drive_b 0 V = 1.2 / (1 + exp(-(v(sense_b) - v(thr_b) + 0.3m) / 1u))
Rout_a drive_a out_a 100k
Cout_a out_a 0 1p
Rout_b drive_b out_b 100k
Cout_b out_b 0 1p

* codes 37 and 26
Va0 code_a0 0 1.2
Va1 code_a1 0 0
Va2 code_a2 0 1.2
Va3 code_a3 0 0
Va4 code_a4 0 0
Va5 code_a5 0 1.2
Vb0 code_b0 0 0
Vb1 code_b1 0 1.2
Vb2 code_b2 0 0
Vb3 code_b3 0 1.2
Vb4 code_b4 0 1.2
Vb5 code_b5 0 0

.control
set wr_singlescale
set wr_vecnames
tran 1n 8.4u 0 1n
wrdata dual.dat v(vdd) v(rst_n) v(done) v(clk) v(out_a) v(out_b) v(sense_a) v(thr_a) v(sense_b) v(thr_b) i(vsup) v(code_a0) v(code_a1) v(code_a2) v(code_a3) v(code_a4) v(code_a5) v(code_b0) v(code_b1) v(code_b2) v(code_b3) v(code_b4) v(code_b5)
.endc
.end
