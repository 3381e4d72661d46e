* megsense-autotrim bench netlist shared by the DC and step benches (trim, delay, supply, ripple, noise)
* The deck that includes it gives the rail source Vsup (vsup_src to ground) and the
* sense source Vsense (sense_src to ground), each as that bench drives them, and
* includes the channel top before this file.

.param code=32 calmode=1 vsense={vthr} vthr_line={vthr} vsup={vdd}
.param bit0={vsup*(code-2*floor(code/2))} bit1={vsup*(floor(code/2)-2*floor(code/4))}
.param bit2={vsup*(floor(code/4)-2*floor(code/8))} bit3={vsup*(floor(code/8)-2*floor(code/16))}
.param bit4={vsup*(floor(code/16)-2*floor(code/32))} bit5={vsup*(floor(code/32)-2*floor(code/64))}

* Bench resistors are noiseless (noisy=0), so the noise bench reads the channel alone;
* the flag changes nothing in the operating point, DC sweeps or transients.

* rail behind its source impedance
Rrail vsup_src vdd_l 2 noisy=0
Lrail vdd_l vdd 1n

* bench bias sink, 17 uA nominal
.param bench_bias=17u
Ibias ibias 0 {bench_bias}
Rbias_out ibias 0 100meg noisy=0

* inputs behind their source impedances
Rsense sense_src sense 10k noisy=0
Vthr thr_src 0 {vthr_line}
Rthr thr_src thr 2k noisy=0

* code and cal, as the logic drives them
Vc0 c0_src 0 {bit0}
Rc0 c0_src code0 200 noisy=0
Vc1 c1_src 0 {bit1}
Rc1 c1_src code1 200 noisy=0
Vc2 c2_src 0 {bit2}
Rc2 c2_src code2 200 noisy=0
Vc3 c3_src 0 {bit3}
Rc3 c3_src code3 200 noisy=0
Vc4 c4_src 0 {bit4}
Rc4 c4_src code4 200 noisy=0
Vc5 c5_src 0 {bit5}
Rc5 c5_src code5 200 noisy=0
Vcal cal_src 0 {vsup*calmode}
Rcal cal_src cal 200 noisy=0
Vhold hold_src 0 0
Rhold hold_src hold 200 noisy=0

Xdut vdd 0 sense thr ibias code0 code1 code2 code3 code4 code5 cal hold decision out autotrim
Cload out 0 50f
